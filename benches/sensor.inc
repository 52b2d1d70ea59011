* ============================================================================
* sensor.inc   Bench sensor: ideal arms, pads, ADC input
* ============================================================================
* Each arm is C0 - 100 fF fixed plus a 100 fF unit whose far plate follows
* k*EXC, so the arm holds C0 + (k-1)*100 fF whenever EXC moves. k (node KP, in
* volts) may change only while EXC is low, when the unit's far plate sits at
* 0 V whatever k is. The baseline C0 is 1 pF; sensor_c0 moves it (0.9 to
* 1.1 pF over real sensors).
.param sensor_c0 = 1p
.subckt sensor EXC INP INN KP
C0P EXC INP {sensor_c0-100f}
C0N EXC INN {sensor_c0-100f}
BFP FARP 0 V=v(EXC)*v(KP)
BFN FARN 0 V=v(EXC)*(2-v(KP))
CUP FARP INP 100f
CUN FARN INN 100f
* the units' own load on EXC, and the pads
CUX EXC 0 200f
CPADX EXC 0 200f
CPADP INP 0 200f
CPADN INN 0 200f
.ends sensor

* ADC sampling capacitors, 1 pF a side
.subckt adcload ADCP ADCN
CADCP ADCP 0 1p
CADCN ADCN 0 1p
.ends adcload
