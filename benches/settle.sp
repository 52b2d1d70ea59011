settle: full-scale step, 40 ns sample against a 400 ns transfer, both polarities
* ============================================================================
* settle.sp   Settling of a full-scale step, both polarities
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
VHALF VHALF 0 {vdd/2}

* ---- phases ----------------------------------------------------------------
* frame 0: -FS, 40 ns   frame 1: +FS, 400 ns (measured)
* frame 2: +FS, 40 ns   frame 3: -FS, 400 ns (measured)
VHOLD HOLDI 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
RHOLD HOLDI HOLD 100
VPR PRI 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd} 160n {vdd} 160.1n 0
+ 560n 0 560.1n {vdd} 620n {vdd} 620.1n 0 660n 0 660.1n {vdd} 720n {vdd} 720.1n 0 1120n 0 1120.1n {vdd})
RPR PRI PHR_RAW 100
VPT PTI 0 PWL(0 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0 160n 0 160.1n {vdd}
+ 560n {vdd} 560.1n 0 620n 0 620.1n {vdd} 660n {vdd} 660.1n 0 720n 0 720.1n {vdd} 1120n {vdd} 1120.1n 0)
RPT PTI PHT_RAW 100
RPS PTI PHS_RAW 100
VKP KP 0 PWL(0 0 130n 0 131n 2 690n 2 691n 0)

* ---- circuit ---------------------------------------------------------------
XSENS EXC INP INN KP sensor
XADC ADCP ADCN adcload
.ic v(adcp)={vcm} v(adcn)={vcm}
XFE PHR_RAW PHT_RAW PHS_RAW HOLD EN EN IBIAS VEXC VCM EXC INP INN ADCP ADCN
+ VDD 0 VDDOP VDDON VSSO frontend

.control
save v(adcp) v(adcn) v(xfe.phx) v(xfe.phs) v(inp) v(inn) v(vhalf)
tran 0.1n 1125n
let vd = v(adcp)-v(adcn)
let vcmin = (v(inp)+v(inn))/2
* sampling instant of a normal frame, from frame 0
meas tran tx0 when v(xfe.phx)=v(vhalf) rise=1
meas tran ts0 when v(xfe.phs)=v(vhalf) fall=1
let dsample = ts0-tx0
* frame 1, rising
meas tran tx1 when v(xfe.phx)=v(vhalf) rise=2
let tm1 = tx1+dsample
meas tran v40a find vd at=$&tm1
meas tran v400a find vd at=558n
meas tran vmaxa max vd from=$&tx1 to=558n
meas tran vmina min vd from=$&tx1 to=558n
* frame 3, falling
meas tran tx3 when v(xfe.phx)=v(vhalf) rise=4
let tm3 = tx3+dsample
meas tran v40b find vd at=$&tm3
meas tran v400b find vd at=1118n
meas tran vminb min vd from=$&tx3 to=1118n
meas tran vmaxb max vd from=$&tx3 to=1118n
* summing-node common mode around the transfer edges
meas tran cmpk1 max vcmin from=155n to=200n
meas tran cmlo1 min vcmin from=155n to=200n
let erra = 100*abs(v40a-v400a)/abs(v400a)
let errb = 100*abs(v40b-v400b)/abs(v400b)
let error_pct = erra
if errb > erra
  let error_pct = errb
end
* overshoot: the furthest excursion past the final value, in the step's direction
let osa = 100*(vmaxa-v400a)/abs(v400a)
if v400a < 0
  let osa = 100*(v400a-vmina)/abs(v400a)
end
let osb = 100*(vmaxb-v400b)/abs(v400b)
if v400b < 0
  let osb = 100*(v400b-vminb)/abs(v400b)
end
let overshoot_pct = osa
if osb > osa
  let overshoot_pct = osb
end
if overshoot_pct < 0
  let overshoot_pct = 0
end
let sample_ns = dsample*1e9
let step_mv = 1000*v400a
let cm_swing_mv = 1000*(cmpk1-cmlo1)
echo "error_pct = $&error_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "sample_ns = $&sample_ns"
echo "step_mv = $&step_mv"
echo "sum_cm_swing_mv = $&cm_swing_mv"
.endc
.end
