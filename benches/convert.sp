convert: readout with its sequencer at 10 MS/s against a 400 ns reference with long resets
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
* EN is sampled at 20 and 40 ns, EN_BIAS rises at 60 ns (cycle 0). The six
* calibration frames run from cycle 40 (860 ns) with the sensor at -FS; READY
* rises at cycle 70 (1460 ns). Frames then: -FS, -FS, +FS, +FS, -FS, held at
* 1563, 1663, 1763, 1863 and 1963 ns; the sensor changes during the third and
* the fifth frame's reset. The first frame follows a calibration frame, whose
* code was not yet final; each later full scale follows both an equal and an
* opposite predecessor at the final code. The clock stops after the edge that
* ends the fifth frame (99 pulses), so the readout rests while the reference
* finishes.
VCLK CLKI 0 PULSE(0 {vdd} 0 0.3n 0.3n 9.7n 20n 99)
RCLK CLKI CLK 100
VRSTN RSTNI 0 PWL(0 0 5n 0 5.1n {vdd})
RRSTN RSTNI RSTN 100
VEN ENI 0 PWL(0 0 15n 0 15.1n {vdd})
REN ENI EN 100
VKP KP 0 PWL(0 0 1680n 0 1681n 2 1890n 2 1891n 0)
XSENS EXC INP INN KP sensor
XADC ADCP ADCN adcload
.ic v(adcp)=0 v(adcn)=0 v(inp)=0 v(inn)=0
XDUT CLK RSTN EN IBIAS VEXC VCM EXC INP INN ADCP ADCN VALID READY
+ CMCODE0 CMCODE1 CMCODE2 CMCODE3 CMCODE4 CMCODE5 CMHALF VDD 0 readout

* ---- reference: front end with long resets and 400 ns transfers ------------
* It takes the readout's code, so its first reset lasts until the code is
* final (cycle 71, 1480 ns). Then -FS for 400 ns, a 200 ns reset, +FS for
* 400 ns. A 200 ns reset leaves no memory of the previous frame, so these two
* frames are the references of the readout's three -FS and two +FS frames.
VDDOP VDDOP 0 {vdd}
VDDON VDDON 0 {vdd}
VSSO VSSO 0 0
VEXCR VEXCRI 0 {vexc}
REXCR VEXCRI VEXCR 20
VHOLDR HOLDRI 0 PWL(0 {vdd} 1460n {vdd} 1460.1n 0)
RHOLDR HOLDRI HOLDR 100
VPRR PRRI 0 PWL(0 {vdd} 1520n {vdd} 1520.1n 0 1920n 0 1920.1n {vdd} 2120n {vdd} 2120.1n 0 2520n 0 2520.1n {vdd})
RPRR PRRI PHRR 100
VPTR PTRI 0 PWL(0 0 1520n 0 1520.1n {vdd} 1920n {vdd} 1920.1n 0 2120n 0 2120.1n {vdd} 2520n {vdd} 2520.1n 0)
RPTR PTRI PHTR 100
RPSR PTRI PHSR 100
VENR ENR 0 {vdd}
VKPR KPR 0 PWL(0 0 2020n 0 2021n 2)
XSENSR EXCR INPR INNR KPR sensor
XADCR ADCPR ADCNR adcload
XREF PHRR PHTR PHSR HOLDR 0 ENR ENR CMCODE0 CMCODE1 CMCODE2 CMCODE3 CMCODE4 CMCODE5
+ CMHALF 0 CMDECR IBIAS2 VEXCR VCM EXCR INPR INNR ADCPR ADCNR VDD 0 VDDOP VDDON VSSO frontend
IBIAS2 VDD IBIAS2 5u
RIBIAS2 VDD IBIAS2 10meg

* ---- time step ----------------------------------------------------------------
* The sequencer's kit cells switch femtofarad charges, which under the default
* charge floor of the truncation-error test (chgtol 1e-14) set most of the time
* points. With a floor of 1e-13 C a charge below 0.1 pC is held to 1e-17 C a
* step instead of 1e-18 C: every device charge, cmbal's 4.1 fF units and the
* 200 fF units of Cf and Cref at low voltage; the ADC's 1 pF and the sensor stay
* under reltol alone. The floor alone took this run at tt from 13482 to 7016
* time points; the windows below add about 2000 back.
* The 1 ns ceiling misreads the ringing of a transfer's first 40 ns at the slow
* corner, so breakpoints every 0.3 ns cover each of the readout's five measured
* transfers; their sources drive a bench resistor and nothing else
* (doc/design-notes.md, section Benches).
.options chgtol=1e-13
* Truncation-error factor 1 (default 7): Newton must not fail inside a clock
* edge. Once it fails at a step, every shorter retry fails too, down to 1e-21 s
* ("timestep too small"), so an edge taken in too long a step ends the run. With
* the default factor the readout with the trims' preset stopped at edges at tt
* and ff (doc/design-notes.md, section Benches).
.options trtol=1
VBK1 BK1 0 PULSE(0 1 1518n 0.3n 0.3n 0.3n 1.2n 40)
RBK1 BK1 0 1k
VBK2 BK2 0 PULSE(0 1 1618n 0.3n 0.3n 0.3n 1.2n 40)
RBK2 BK2 0 1k
VBK3 BK3 0 PULSE(0 1 1718n 0.3n 0.3n 0.3n 1.2n 40)
RBK3 BK3 0 1k
VBK4 BK4 0 PULSE(0 1 1818n 0.3n 0.3n 0.3n 1.2n 40)
RBK4 BK4 0 1k
VBK5 BK5 0 PULSE(0 1 1918n 0.3n 0.3n 0.3n 1.2n 40)
RBK5 BK5 0 1k

.control
save v(adcp) v(adcn) v(adcpr) v(adcnr) v(ready) v(valid) v(xdut.xfe.outp) v(xdut.xfe.outn)
+ v(xdut.phs_raw) v(xdut.xfe.phs) i(vddop) i(vddon) v(vhalf) v(vcmi)
+ v(cmcode0) v(cmcode1) v(cmcode2) v(cmcode3) v(cmcode4) v(cmcode5) v(cmhalf)
tran 1n 2525n uic
let vd = v(adcp)-v(adcn)
let vr = v(adcpr)-v(adcnr)
let cm = 500*(v(adcp)+v(adcn))-1000*v(vcmi)
meas tran tready when v(ready)=v(vhalf) rise=1 from=100n
meas tran h1 find vd at=1563n
meas tran h2 find vd at=1663n
meas tran h3 find vd at=1763n
meas tran h4 find vd at=1863n
meas tran h5 find vd at=1963n
meas tran r1 find vr at=1923n
meas tran r2 find vr at=2523n
meas tran cm1 find cm at=1563n
meas tran cm2 find cm at=1663n
meas tran cm3 find cm at=1763n
meas tran cm4 find cm at=1863n
meas tran cm5 find cm at=1963n
meas tran ipf avg i(vddop) from=2510n to=2520n
meas tran inf avg i(vddon) from=2510n to=2520n
* frames must start where the sensor sequence expects them
let ready_ns = tready*1e9
if abs(ready_ns-1460) > 3
  echo "convert: READY at $&ready_ns ns, not at 1460 ns; frame timing is off"
  quit 1
end
* VALID must rise after the sampler has opened on the held frame
meas tran tvalid when v(valid)=v(vhalf) rise=1 from=1500n
meas tran tsample when v(xdut.xfe.phs)=v(vhalf) fall=1 from=1550n
let valid_after_ns = 1e9*(tvalid-tsample)
echo "valid_after_ns = $&valid_after_ns"
if valid_after_ns < 0
  echo "convert: VALID rose before the sampler opened"
  quit 1
end
* the calibrated code, read on the readout's ports after the search
let cm_code = 0
foreach bit 5 4 3 2 1 0
  meas tran codebit find v(cmcode$bit) at=2500n
  let cm_code = 2*cm_code
  if codebit > v(vhalf)[0]
    let cm_code = cm_code + 1
  end
end
meas tran halfbit find v(cmhalf) at=2500n
let cm_half = 0
if halfbit > v(vhalf)[0]
  let cm_half = 1
end
let e1 = 100*abs(h1-r1)/abs(r1)
let e2 = 100*abs(h2-r1)/abs(r1)
let e3 = 100*abs(h3-r2)/abs(r2)
let e4 = 100*abs(h4-r2)/abs(r2)
let e5 = 100*abs(h5-r1)/abs(r1)
let held_err_pct = e1
if e2 > held_err_pct
  let held_err_pct = e2
end
if e3 > held_err_pct
  let held_err_pct = e3
end
if e4 > held_err_pct
  let held_err_pct = e4
end
if e5 > held_err_pct
  let held_err_pct = e5
end

* frame memory: equal inputs after opposite predecessors
let memory_pos = 100*abs(h3-h4)/abs(h4)
let memory_neg = 100*abs(h5-h2)/abs(h2)
let frame_memory_pct = memory_pos
if memory_neg > frame_memory_pct
  let frame_memory_pct = memory_neg
end

let cm_mv = cm1
if abs(cm2) > abs(cm_mv)
  let cm_mv = cm2
end
if abs(cm3) > abs(cm_mv)
  let cm_mv = cm3
end
if abs(cm4) > abs(cm_mv)
  let cm_mv = cm4
end
if abs(cm5) > abs(cm_mv)
  let cm_mv = cm5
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
let held4_mv = 1000*h4
let held5_mv = 1000*h5
let ref1_mv = 1000*r1
let ref2_mv = 1000*r2
let cm1_mv = cm1
let cm2_mv = cm2
let cm3_mv = cm3
let cm4_mv = cm4
let cm5_mv = cm5
echo "held_err_pct = $&held_err_pct"
echo "frame_memory_pct = $&frame_memory_pct"
echo "cm_mv = $&cm_mv"
echo "cm_code = $&cm_code"
echo "cm_half = $&cm_half"
echo "iq_frame_ua = $&iq_frame_ua"
echo "held1_mv = $&held1_mv"
echo "held2_mv = $&held2_mv"
echo "held3_mv = $&held3_mv"
echo "held4_mv = $&held4_mv"
echo "held5_mv = $&held5_mv"
echo "ref1_mv = $&ref1_mv"
echo "ref2_mv = $&ref2_mv"
echo "cm1_mv = $&cm1_mv"
echo "cm2_mv = $&cm2_mv"
echo "cm3_mv = $&cm3_mv"
echo "cm4_mv = $&cm4_mv"
echo "cm5_mv = $&cm5_mv"
let outd = v(xdut.xfe.outp)-v(xdut.xfe.outn)
wrdata frame.dat vd outd v(xdut.phs_raw)
.endc
.end
