frames: sixteen frames at 10 MS/s, then a 400 ns transfer; drift of the trims and of Iq
* ============================================================================
* frames.sp   Trims and Iq over a run of frames at 10 MS/s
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

* ---- balance code: set by the search in .control
* ---- balance code: successive approximation, one 40 ns frame a bit ----
* A bit stays set when the held common mode of transfer 1 is still above VCM;
* the half step is added once the six bits are found, as the sequencer does.
save v(adcp) v(adcn) v(vcmi)
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  let b5 = floor(trial/32)
  let b4 = floor(trial/16) - 2*floor(trial/32)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b0 = trial - 2*floor(trial/2)
  alterparam code5 = $&b5
  alterparam code4 = $&b4
  alterparam code3 = $&b3
  alterparam code2 = $&b2
  alterparam code1 = $&b1
  alterparam code0 = $&b0
  reset
  tran 1n 104n
  let cmv = (v(adcp)+v(adcn))/2 - v(vcmi)
  meas tran cmheld find cmv at=103n
  let got = 0
  let got = cmheld*0 + 1
  if got < 1
    echo "search: no held value at code $code + $weight"
    quit 1
  end
  if cmheld > 0
    set code = "$&trial"
  end
  destroy all
end
let cm_code = $code
echo "cm_code = $&cm_code"
let b5 = floor(cm_code/32)
let b4 = floor(cm_code/16) - 2*floor(cm_code/32)
let b3 = floor(cm_code/8) - 2*floor(cm_code/16)
let b2 = floor(cm_code/4) - 2*floor(cm_code/8)
let b1 = floor(cm_code/2) - 2*floor(cm_code/4)
let b0 = cm_code - 2*floor(cm_code/2)
alterparam code5 = $&b5
alterparam code4 = $&b4
alterparam code3 = $&b3
alterparam code2 = $&b2
alterparam code1 = $&b1
alterparam code0 = $&b0
alterparam half = 1
reset

* ---- the measured run ----
save v(adcp) v(adcn) v(xfe.phx) v(xfe.phs) v(vhalf) v(xfe.xcore.vhp) v(xfe.xcore.vhn) i(vddop) i(vddon)
tran 1n 2062n
let vd = v(adcp)-v(adcn)
meas tran tx0 when v(xfe.phx)=v(vhalf) rise=1
meas tran ts0 when v(xfe.phs)=v(vhalf) fall=1
let dsample = ts0-tx0

* hold nodes and stage-3 currents at the end of the resets of frames 0 and
* 15, the last 5 ns of each
meas tran vhp0 find v(xfe.xcore.vhp) at=59n
meas tran vhn0 find v(xfe.xcore.vhn) at=59n
meas tran vhp15 find v(xfe.xcore.vhp) at=1559n
meas tran vhn15 find v(xfe.xcore.vhn) at=1559n
meas tran ip0 avg i(vddop) from=54n to=59n
meas tran in0 avg i(vddon) from=54n to=59n
meas tran ip15 avg i(vddop) from=1554n to=1559n
meas tran in15 avg i(vddon) from=1554n to=1559n
let vh_move_p_mv = 1000*(vhp15-vhp0)
let vh_move_n_mv = 1000*(vhn15-vhn0)
let iq_move_p_pct = 100*(ip15-ip0)/ip0
let iq_move_n_pct = 100*(in15-in0)/in0
let vh_move_mv = vh_move_p_mv
if abs(vh_move_n_mv) > abs(vh_move_mv)
  let vh_move_mv = vh_move_n_mv
end
let iq_move_pct = iq_move_p_pct
if abs(iq_move_n_pct) > abs(iq_move_pct)
  let iq_move_pct = iq_move_n_pct
end

* frame 15 at its sampling instant against frame 1, the same input; the
* last transfer at its sampling instant against its value at 400 ns
meas tran txf1 when v(xfe.phx)=v(vhalf) rise=2
meas tran txf15 when v(xfe.phx)=v(vhalf) rise=16
meas tran txf16 when v(xfe.phx)=v(vhalf) rise=17
let tm1 = txf1 + dsample
let tm15 = txf15 + dsample
let tm16 = txf16 + dsample
meas tran v1 find vd at=$&tm1
meas tran v15 find vd at=$&tm15
meas tran v16 find vd at=$&tm16
meas tran v400 find vd at=2058n
let frame_drift_pct = 100*(v15-v1)/abs(v1)
let error_pct = 100*abs(v16-v400)/abs(v400)
echo "vh_move_p_mv = $&vh_move_p_mv"
echo "vh_move_n_mv = $&vh_move_n_mv"
echo "vh_move_mv = $&vh_move_mv"
echo "iq_move_p_pct = $&iq_move_p_pct"
echo "iq_move_n_pct = $&iq_move_n_pct"
echo "iq_move_pct = $&iq_move_pct"
echo "frame_drift_pct = $&frame_drift_pct"
echo "error_pct = $&error_pct"
.endc
.end
