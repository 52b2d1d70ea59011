inl: 17-point capacitance sweep, one 10 MS/s frame a point
* ============================================================================
* inl.sp   Seventeen-point capacitance sweep for the linearity fit
* ============================================================================
.include $ROOT/ip/frontend.spice
.include $ROOT/benches/sensor.inc

* ---- supplies and references -----------------------------------------------
VDD VDD 0 {vdd}
VDDOP VDDOP 0 {vdd}
VDDON VDDON 0 {vdd}
VSSO VSSO 0 0
VEXCS VEXCI 0 {vexc}
REXC VEXCI VEXC 20
VCMS VCMI 0 {vcm}
RVCM VCMI VCM 50
IBIAS VDD IBIAS 5u
RIBIAS VDD IBIAS 10meg
VEN EN 0 {vdd}

* ---- one frame: reset 0-60 ns, transfer 60-100 ns ------------------------------
VHOLD HOLDI 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
RHOLD HOLDI HOLD 100
VPR PRI 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
RPR PRI PHR_RAW 100
VPT PTI 0 PWL(0 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0)
RPT PTI PHT_RAW 100
RPS PTI PHS_RAW 100
VKP KP 0 1

* ---- circuit ---------------------------------------------------------------
XSENS EXC INP INN KP sensor
XADC ADCP ADCN adcload
.ic v(adcp)={vcm} v(adcn)={vcm}
XFE PHR_RAW PHT_RAW PHS_RAW HOLD EN EN IBIAS VEXC VCM EXC INP INN ADCP ADCN
+ VDD 0 VDDOP VDDON VSSO frontend

* Delta C runs from -100 to +100 fF in 12.5 fF steps; k = 1 + dc/(100 fF).
.control
save v(adcp) v(adcn)
shell rm -f inl.dat
foreach dcff -100 -87.5 -75 -62.5 -50 -37.5 -25 -12.5 0 12.5 25 37.5 50 62.5 75 87.5 100
  let kval = 1 + $dcff/100
  alter VKP dc = $&kval
  tran 0.1n 104n
  let vd = v(adcp)-v(adcn)
  meas tran vheld find vd at=103n
  echo "$dcff $&vheld" >> inl.dat
  destroy all
end
.endc
.end
