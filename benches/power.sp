power: readout with its sequencer at 10 MS/s
* ============================================================================
* power.sp   Supply power in frames at 10 MS/s
* ============================================================================
.include $ROOT/build/logic/seq.spice
.include $ROOT/ip/frontend.spice
.include $ROOT/ip/readout.spice
.include $ROOT/benches/sensor.inc

* ---- supplies and references -----------------------------------------------
VDD VDD 0 {vdd}
VEXCS VEXCI 0 {vexc}
REXC VEXCI VEXC 20
VCMS VCMI 0 {vcm}
RVCM VCMI VCM 50
IBIAS VDD IBIAS 5u
RIBIAS VDD IBIAS 10meg
VHALF VHALF 0 {vdd/2}

* ---- readout: 50 MHz clock, reset, enable ------------------------------------
* EN is sampled at 20 and 40 ns, EN_BIAS rises at 60 ns (cycle 0), READY at
* cycle 70 (1460 ns), after the calibration frames. Three frames are measured:
* -FS, +FS, +FS. IBIAS is fed from VDD, so its power is counted; the VEXC
* driver and VCM are not. The power drawn at the VEXC pin is printed apart.
VCLK CLKI 0 PULSE(0 {vdd} 0 0.3n 0.3n 9.7n 20n)
RCLK CLKI CLK 100
VRSTN RSTNI 0 PWL(0 0 5n 0 5.1n {vdd})
RRSTN RSTNI RSTN 100
VEN ENI 0 PWL(0 0 15n 0 15.1n {vdd})
REN ENI EN 100
VKP KP 0 PWL(0 0 1580n 0 1581n 2)
XSENS EXC INP INN KP sensor
XADC ADCP ADCN adcload
.ic v(adcp)=0 v(adcn)=0 v(inp)=0 v(inn)=0
XDUT CLK RSTN EN IBIAS VEXC VCM EXC INP INN ADCP ADCN VALID READY
+ CMCODE0 CMCODE1 CMCODE2 CMCODE3 CMCODE4 CMCODE5 CMHALF VDD 0 readout

* ---- time step ----------------------------------------------------------------
* The sequencer's kit cells switch femtofarad charges, which under the default
* charge floor of the truncation-error test (chgtol 1e-14) set most of the time
* points. With a floor of 1e-13 C a charge below 0.1 pC is held to 1e-17 C a
* step instead of 1e-18 C (every device charge, cmbal's units, Cf's and Cref's
* 200 fF units at low voltage). It halved the time points of convert at tt;
* this run read 463.1 uW with it, 465.6 uW without, the two runs' calibration
* codes not printed (doc/design-notes.md, section Benches).
.options chgtol=1e-13
* Truncation-error factor 1 (default 7): Newton must not fail inside a clock
* edge. Once it fails at a step, every shorter retry fails too, down to 1e-21 s
* ("timestep too small"), so an edge taken in too long a step ends the run. With
* the default factor the readout with the trims' preset stopped at edges at tt
* and ff (doc/design-notes.md, section Benches).
.options trtol=1

.control
save i(vdd) i(vexcs) v(ready) v(vhalf) v(vdd) v(vexc)
tran 1n 1765n uic
meas tran tready when v(ready)=v(vhalf) rise=1 from=100n
let ready_ns = tready*1e9
if abs(ready_ns-1460) > 3
  echo "power: READY at $&ready_ns ns, not at 1460 ns; frame timing is off"
  quit 1
end
meas tran idd avg i(vdd) from=1460n to=1760n
meas tran vdds find v(vdd) at=1500n
let p_uw = -1e6*idd*vdds
let pexc = -v(vexc)*i(vexcs)
meas tran pvexc avg pexc from=1460n to=1760n
let p_vexc_uw = 1e6*pvexc
echo "p_uw = $&p_uw"
echo "p_vexc_uw = $&p_vexc_uw"
.endc
.end
