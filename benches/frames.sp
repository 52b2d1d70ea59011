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

* ---- balance code: set by the search in .control ----------------------------
.param code5=1 code4=0 code3=0 code2=0 code1=0 code0=0 half=0
VC5 C5I 0 {code5*vdd}
VC4 C4I 0 {code4*vdd}
VC3 C3I 0 {code3*vdd}
VC2 C2I 0 {code2*vdd}
VC1 C1I 0 {code1*vdd}
VC0 C0I 0 {code0*vdd}
VCH CHI 0 {half*vdd}
RC5 C5I CMCODE5 1k
RC4 C4I CMCODE4 1k
RC3 C3I CMCODE3 1k
RC2 C2I CMCODE2 1k
RC1 C1I CMCODE1 1k
RC0 C0I CMCODE0 1k
RCH CHI CMHALF 1k
VCMCLK CMCLK 0 0

* ---- phases ----------------------------------------------------------------
* frames 0-15: 60 ns reset, 40 ns transfer, -FS and +FS in turn (the search
* runs frame 0 alone); frame 16: -FS, a 400 ns transfer from 1660 ns
VHOLD HOLDI 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
RHOLD HOLDI HOLD 100
VPR PRI 0 PWL(0n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd} 160n {vdd} 160.1n 0 200n 0 200.1n
+ {vdd} 260n {vdd} 260.1n 0 300n 0 300.1n {vdd} 360n {vdd} 360.1n 0 400n 0 400.1n {vdd} 460n {vdd}
+ 460.1n 0 500n 0 500.1n {vdd} 560n {vdd} 560.1n 0 600n 0 600.1n {vdd} 660n {vdd} 660.1n 0 700n 0
+ 700.1n {vdd} 760n {vdd} 760.1n 0 800n 0 800.1n {vdd} 860n {vdd} 860.1n 0 900n 0 900.1n {vdd}
+ 960n {vdd} 960.1n 0 1000n 0 1000.1n {vdd} 1060n {vdd} 1060.1n 0 1100n 0 1100.1n {vdd} 1160n
+ {vdd} 1160.1n 0 1200n 0 1200.1n {vdd} 1260n {vdd} 1260.1n 0 1300n 0 1300.1n {vdd} 1360n {vdd}
+ 1360.1n 0 1400n 0 1400.1n {vdd} 1460n {vdd} 1460.1n 0 1500n 0 1500.1n {vdd} 1560n {vdd} 1560.1n
+ 0 1600n 0 1600.1n {vdd} 1660n {vdd} 1660.1n 0)
RPR PRI PHR_RAW 100
VPT PTI 0 PWL(0n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0
+ 260n 0 260.1n {vdd} 300n {vdd} 300.1n 0 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0 460n 0 460.1n
+ {vdd} 500n {vdd} 500.1n 0 560n 0 560.1n {vdd} 600n {vdd} 600.1n 0 660n 0 660.1n {vdd} 700n {vdd}
+ 700.1n 0 760n 0 760.1n {vdd} 800n {vdd} 800.1n 0 860n 0 860.1n {vdd} 900n {vdd} 900.1n 0 960n 0
+ 960.1n {vdd} 1000n {vdd} 1000.1n 0 1060n 0 1060.1n {vdd} 1100n {vdd} 1100.1n 0 1160n 0 1160.1n
+ {vdd} 1200n {vdd} 1200.1n 0 1260n 0 1260.1n {vdd} 1300n {vdd} 1300.1n 0 1360n 0 1360.1n {vdd}
+ 1400n {vdd} 1400.1n 0 1460n 0 1460.1n {vdd} 1500n {vdd} 1500.1n 0 1560n 0 1560.1n {vdd} 1600n
+ {vdd} 1600.1n 0 1660n 0 1660.1n {vdd})
RPT PTI PHT_RAW 100
RPS PTI PHS_RAW 100
VKP KP 0 PWL(0n 0 120n 0 121n 2 220n 2 221n 0 320n 0 321n 2 420n 2 421n 0 520n 0 521n 2 620n 2
+ 621n 0 720n 0 721n 2 820n 2 821n 0 920n 0 921n 2 1020n 2 1021n 0 1120n 0 1121n 2 1220n 2 1221n 0
+ 1320n 0 1321n 2 1420n 2 1421n 0 1520n 0 1521n 2 1620n 2 1621n 0)

* ---- starting guesses for the operating point, as in iq ----------------------
* Without them some codes find no operating point at ss_1p08V_m20C.
.nodeset v(inp)=0.45 v(inn)=0.45 v(xfe.outp)=0.6 v(xfe.outn)=0.6 v(xfe.xcore.xamp_x1p)=0.45 v(xfe.xcore.xamp_x1n)=0.45
* the phases as the start-up reset leaves them (AZ, PHR closed, PHX, PHS, C
* open): without them the operating point at ss_1p08V_m20C can fail
.nodeset v(xfe.az)={vdd} v(xfe.azb)=0 v(xfe.phr)={vdd} v(xfe.phrb)=0 v(xfe.phx)=0 v(xfe.phxb)={vdd}
+ v(xfe.phs)=0 v(xfe.phsb)={vdd} v(xfe.phc)=0 v(xfe.phcb)={vdd}

* ---- circuit ---------------------------------------------------------------
XSENS EXC INP INN KP sensor
XADC ADCP ADCN adcload
.ic v(adcp)={vcm} v(adcn)={vcm}
XFE PHR_RAW PHT_RAW PHS_RAW HOLD 0 EN EN CMCODE0 CMCODE1 CMCODE2 CMCODE3 CMCODE4 CMCODE5
+ CMHALF CMCLK CMDEC IBIAS VEXC VCM EXC INP INN ADCP ADCN VDD 0 VDDOP VDDON VSSO frontend

* ---- time step ----------------------------------------------------------------
* As in settle: a 1 ns ceiling, the charge floor, and breakpoints every 0.3 ns
* over the first 45 ns of the last transfer, where its sampled value is read.
.options chgtol=1e-13
VBK1 BK1 0 PULSE(0 1 1660n 0.3n 0.3n 0.3n 1.2n 38)
RBK1 BK1 0 1k

.control
* ---- balance code: successive approximation, one 40 ns frame a bit ----
* A bit stays set when the held common mode of frame 0 is still above VCM;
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
