settle: full-scale steps after opposite and same-sign frames, 40 ns sample against a 400 ns transfer
* ============================================================================
* settle.sp   Settling of a full-scale step after either predecessor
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
* transfer 1: -FS, 40 ns (also the search's frame)
* transfer 2: +FS, 400 ns, after -FS (measured)   transfer 3: +FS, 400 ns, after +FS (measured)
* transfer 4: -FS, 400 ns, after +FS (measured)   transfer 5: -FS, 400 ns, after -FS (measured)
VHOLD HOLDI 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
RHOLD HOLDI HOLD 100
VPR PRI 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd} 160n {vdd} 160.1n 0
+ 560n 0 560.1n {vdd} 620n {vdd} 620.1n 0 1020n 0 1020.1n {vdd} 1080n {vdd} 1080.1n 0
+ 1480n 0 1480.1n {vdd} 1540n {vdd} 1540.1n 0 1940n 0 1940.1n {vdd})
RPR PRI PHR_RAW 100
VPT PTI 0 PWL(0 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0 160n 0 160.1n {vdd}
+ 560n {vdd} 560.1n 0 620n 0 620.1n {vdd} 1020n {vdd} 1020.1n 0 1080n 0 1080.1n {vdd}
+ 1480n {vdd} 1480.1n 0 1540n 0 1540.1n {vdd} 1940n {vdd} 1940.1n 0)
RPT PTI PHT_RAW 100
RPS PTI PHS_RAW 100
VKP KP 0 PWL(0 0 130n 0 131n 2 1050n 2 1051n 0)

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
* A 1 ns step ceiling, with breakpoints every 0.3 ns over the first 45 ns of
* each measured transfer, where the sampled value is read. The breakpoint
* sources drive a bench resistor and nothing else. A charge floor of 1e-13 C in
* the truncation-error test holds charges below 0.1 pC (device charges, the
* small capacitor units) to 1e-17 C a step instead of 1e-18 C. At ss_1p08V_m20C
* this reads the converged sampled values
* (a 0.05 ns ceiling throughout) within 34 uV, where a 1 ns ceiling alone
* misses by 0.6 mV (doc/design-notes.md, section Benches).
.options chgtol=1e-13
VBK1 BK1 0 PULSE(0 1 160n 0.3n 0.3n 0.3n 1.2n 38)
RBK1 BK1 0 1k
VBK2 BK2 0 PULSE(0 1 620n 0.3n 0.3n 0.3n 1.2n 38)
RBK2 BK2 0 1k
VBK3 BK3 0 PULSE(0 1 1080n 0.3n 0.3n 0.3n 1.2n 38)
RBK3 BK3 0 1k
VBK4 BK4 0 PULSE(0 1 1540n 0.3n 0.3n 0.3n 1.2n 38)
RBK4 BK4 0 1k

.control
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
save v(adcp) v(adcn) v(xfe.phx) v(xfe.phs) v(inp) v(inn) v(vhalf) v(vcmi) v(xfe.xcore.vhp) v(xfe.xcore.vhn)
tran 1n 1945n
let vd = v(adcp)-v(adcn)
let cmv = (v(adcp)+v(adcn))/2 - v(vcmi)
let vcmin = (v(inp)+v(inn))/2
* sampling instant of a normal frame, from transfer 1
meas tran tx0 when v(xfe.phx)=v(vhalf) rise=1
meas tran ts0 when v(xfe.phs)=v(vhalf) fall=1
let dsample = ts0-tx0
* each measured frame: value at the sampling instant against the value 2 ns
* before its 400 ns transfer ends, while the sampler is still closed.
* Overshoot is the furthest excursion past that value once the sampler has
* closed, so the connection's own edge is not counted. Slewing ends when the
* output first comes within 2 % of that value. The trims' hold nodes take a
* step while stage 2 slews, and must not move from the sampling instant on.
let error_pct = 0
let overshoot_pct = 0
let slew_max_ns = 0
let hold_move_mv = 0
let hold_drift_mv = 0
let cm_mv = 0
let v400s = vector(4)
let k = 0
foreach rise 2 3 4 5
  meas tran txf when v(xfe.phx)=v(vhalf) rise=$rise
  let tlook = txf - 5e-9
  meas tran tcl when v(xfe.phs)=v(vhalf) rise=1 td=$&tlook
  let tm = txf + dsample
  let tend = 460e-9*($rise - 1) + 98e-9
  meas tran v40 find vd at=$&tm
  meas tran v400 find vd at=$&tend
  meas tran vmax max vd from=$&tcl to=$&tend
  meas tran vmin min vd from=$&tcl to=$&tend
  meas tran cm40 find cmv at=$&tm
  let near = 0.98*v400
  if v400 > 0
    meas tran tslew when vd=$&near rise=1 td=$&txf
  else
    meas tran tslew when vd=$&near fall=1 td=$&txf
  end
  meas tran vhp0 find v(xfe.xcore.vhp) at=$&txf
  meas tran vhpm find v(xfe.xcore.vhp) at=$&tm
  meas tran vhp1 find v(xfe.xcore.vhp) at=$&tend
  meas tran vhn0 find v(xfe.xcore.vhn) at=$&txf
  meas tran vhnm find v(xfe.xcore.vhn) at=$&tm
  meas tran vhn1 find v(xfe.xcore.vhn) at=$&tend
  let err = 100*abs(v40-v400)/abs(v400)
  let os = 100*(vmax-v400)/abs(v400)
  if v400 < 0
    let os = 100*(v400-vmin)/abs(v400)
  end
  let slew_ns = 1e9*(tslew-txf)
  let dvhp_mv = 1000*(vhp1-vhp0)
  let dvhn_mv = 1000*(vhn1-vhn0)
  let drift_p_mv = 1000*(vhp1-vhpm)
  let drift_n_mv = 1000*(vhn1-vhnm)
  let v40_mv = 1000*v40
  let v400_mv = 1000*v400
  let cm40_mv = 1000*cm40
  let v400s[k] = v400_mv
  let k = k + 1
  echo "transfer $rise: $&v40_mv mV at the sampling instant, $&v400_mv mV at 400 ns, error $&err %, overshoot $&os %, slewing $&slew_ns ns, hold nodes $&dvhp_mv / $&dvhn_mv mV over the transfer and $&drift_p_mv / $&drift_n_mv mV after the sampling instant, common mode $&cm40_mv mV"
  if err > error_pct
    let error_pct = err
  end
  if os > overshoot_pct
    let overshoot_pct = os
  end
  if slew_ns > slew_max_ns
    let slew_max_ns = slew_ns
  end
  if abs(dvhp_mv) > abs(hold_move_mv)
    let hold_move_mv = dvhp_mv
  end
  if abs(dvhn_mv) > abs(hold_move_mv)
    let hold_move_mv = dvhn_mv
  end
  if abs(drift_p_mv) > abs(hold_drift_mv)
    let hold_drift_mv = drift_p_mv
  end
  if abs(drift_n_mv) > abs(hold_drift_mv)
    let hold_drift_mv = drift_n_mv
  end
  if abs(cm40_mv) > abs(cm_mv)
    let cm_mv = cm40_mv
  end
end

* transfers 2 and 3 (equal input) end at the same value when nothing drifts
* through a long transfer, as do transfers 4 and 5
let settled2_mv = v400s[0]
let settled3_mv = v400s[1]
let settled4_mv = v400s[2]
let settled5_mv = v400s[3]
let ref_drift_uv = 1000*abs(v400s[0]-v400s[1])
if 1000*abs(v400s[2]-v400s[3]) > ref_drift_uv
  let ref_drift_uv = 1000*abs(v400s[2]-v400s[3])
end
* summing-node common mode around the first measured transfer edge
meas tran cmpk1 max vcmin from=155n to=200n
meas tran cmlo1 min vcmin from=155n to=200n
let sample_ns = dsample*1e9
let cm_swing_mv = 1000*(cmpk1-cmlo1)
echo "error_pct = $&error_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "slew_max_ns = $&slew_max_ns"
echo "hold_move_mv = $&hold_move_mv"
echo "hold_drift_mv = $&hold_drift_mv"
echo "settled2_mv = $&settled2_mv"
echo "settled3_mv = $&settled3_mv"
echo "settled4_mv = $&settled4_mv"
echo "settled5_mv = $&settled5_mv"
echo "ref_drift_uv = $&ref_drift_uv"
echo "cm_mv = $&cm_mv"
echo "sample_ns = $&sample_ns"
echo "sum_cm_swing_mv = $&cm_swing_mv"
.endc
.end
