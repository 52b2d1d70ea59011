convert: readout with its sequencer at 10 MS/s against a 400 ns reference
* ============================================================================
* convert.sp   Full-scale frames at 10 MS/s, logic in the loop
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
* cycle 128 (2620 ns). Frames: -FS, +FS, +FS; the sensor changes during the
* second frame's reset.
VCLK CLKI 0 PULSE(0 {vdd} 0 0.3n 0.3n 9.7n 20n)
RCLK CLKI CLK 100
VRSTN RSTNI 0 PWL(0 0 5n 0 5.1n {vdd})
RRSTN RSTNI RSTN 100
VEN ENI 0 PWL(0 0 15n 0 15.1n {vdd})
REN ENI EN 100
VKP KP 0 PWL(0 0 2740n 0 2741n 2)
XSENS EXC INP INN KP sensor
XADC ADCP ADCN adcload
.ic v(adcp)=0 v(adcn)=0 v(inp)=0 v(inn)=0 v(xdut.xfe.cmc)=0
XDUT CLK RSTN EN IBIAS VEXC VCM EXC INP INN ADCP ADCN VALID READY VDD 0 readout

* ---- reference: front end with 400 ns transfers, same sensor sequence -----
* The run starts from power-up (uic), as the readout does: the reference is
* held in its start-up reset until 1 us, then runs its frames.
VDDOP VDDOP 0 {vdd}
VDDON VDDON 0 {vdd}
VSSO VSSO 0 0
VEXCR VEXCRI 0 {vexc}
REXCR VEXCRI VEXCR 20
VHOLDR HOLDRI 0 PWL(0 {vdd} 1000n {vdd} 1000.1n 0)
RHOLDR HOLDRI HOLDR 100
VPRR PRRI 0 PWL(0 {vdd} 1060n {vdd} 1060.1n 0 1460n 0 1460.1n {vdd} 1520n {vdd} 1520.1n 0
+ 1920n 0 1920.1n {vdd} 1980n {vdd} 1980.1n 0 2380n 0 2380.1n {vdd})
RPRR PRRI PHRR 100
VPTR PTRI 0 PWL(0 0 1060n 0 1060.1n {vdd} 1460n {vdd} 1460.1n 0 1520n 0 1520.1n {vdd}
+ 1920n {vdd} 1920.1n 0 1980n 0 1980.1n {vdd} 2380n {vdd} 2380.1n 0)
RPTR PTRI PHTR 100
RPSR PTRI PHSR 100
VENR ENR 0 {vdd}
VKPR KPR 0 PWL(0 0 1490n 0 1491n 2)
XSENSR EXCR INPR INNR KPR sensor
XADCR ADCPR ADCNR adcload
XREF PHRR PHTR PHSR HOLDR ENR ENR IBIAS2 VEXCR VCM EXCR INPR INNR ADCPR ADCNR
+ VDD 0 VDDOP VDDON VSSO frontend
IBIAS2 VDD IBIAS2 5u
RIBIAS2 VDD IBIAS2 10meg


.control
save v(adcp) v(adcn) v(adcpr) v(adcnr) v(ready) v(xdut.xfe.outp) v(xdut.xfe.outn)
+ v(xdut.phs_raw) i(vddop) i(vddon) v(vhalf) v(vcmi)
tran 0.2n 2935n uic
let vd = v(adcp)-v(adcn)
let vr = v(adcpr)-v(adcnr)
let cm = 500*(v(adcp)+v(adcn))-1000*v(vcmi)
meas tran tready when v(ready)=v(vhalf) rise=1
meas tran h1 find vd at=2723n
meas tran h2 find vd at=2823n
meas tran h3 find vd at=2923n
meas tran r1 find vr at=1463n
meas tran r2 find vr at=1923n
meas tran r3 find vr at=2383n
meas tran cm1 find cm at=2723n
meas tran cm2 find cm at=2823n
meas tran cm3 find cm at=2923n
meas tran ipf avg i(vddop) from=2370n to=2380n
meas tran inf avg i(vddon) from=2370n to=2380n
* frames must start where the sensor sequence expects them
let ready_ns = tready*1e9
if abs(ready_ns-2620) > 3
  echo "convert: READY at $&ready_ns ns, not at 2620 ns; frame timing is off"
  quit 1
end
let e1 = 100*abs(h1-r1)/abs(r1)
let e2 = 100*abs(h2-r2)/abs(r2)
let e3 = 100*abs(h3-r3)/abs(r3)
let held_err_pct = e1
if e2 > held_err_pct
  let held_err_pct = e2
end
if e3 > held_err_pct
  let held_err_pct = e3
end
let cm_mv = cm1
if abs(cm2) > abs(cm_mv)
  let cm_mv = cm2
end
if abs(cm3) > abs(cm_mv)
  let cm_mv = cm3
end
let iqp = -1e6*ipf
let iqn = -1e6*inf
let iq_frame_ua = iqp
if iqn > iqp
  let iq_frame_ua = iqn
end
let held1_mv = 1000*h1
let held2_mv = 1000*h2
let held3_mv = 1000*h3
echo "held_err_pct = $&held_err_pct"
echo "cm_mv = $&cm_mv"
echo "iq_frame_ua = $&iq_frame_ua"
echo "held1_mv = $&held1_mv"
echo "held2_mv = $&held2_mv"
echo "held3_mv = $&held3_mv"
let outd = v(xdut.xfe.outp)-v(xdut.xfe.outn)
wrdata frame.dat vd outd v(xdut.phs_raw)
.endc
.end
