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

* ---- one frame: reset 0-60 ns, transfer 60-100 ns ------------------------------
VHOLD HOLDI 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
RHOLD HOLDI HOLD 100
VPR PRI 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
RPR PRI PHR_RAW 100
VPT PTI 0 PWL(0 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0)
RPT PTI PHT_RAW 100
RPS PTI PHS_RAW 100
VKP KP 0 1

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

* Delta C runs from -100 to +100 fF in 12.5 fF steps; k = 1 + dc/(100 fF).
.control
save v(adcp) v(adcn) v(vcmi)

* ---- balance code: successive approximation, one frame a bit, at dC = 0 ----
* A bit stays set when the held common mode is still above VCM; the half
* step is added once the six bits are found, as the sequencer does.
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
  tran 0.1n 104n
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

* ---- the sweep ----
shell rm -f inl.dat
set cmworst = 0
foreach dcff -100 -87.5 -75 -62.5 -50 -37.5 -25 -12.5 0 12.5 25 37.5 50 62.5 75 87.5 100
  let kval = 1 + $dcff/100
  alter VKP dc = $&kval
  tran 0.1n 104n
  let vd = v(adcp)-v(adcn)
  let cmv = (v(adcp)+v(adcn))/2 - v(vcmi)
  meas tran vheld find vd at=103n
  meas tran cmheld find cmv at=103n
  echo "$dcff $&vheld" >> inl.dat
  let cmheld_mv = 1000*cmheld
  if abs(cmheld_mv) > abs($cmworst)
    set cmworst = "$&cmheld_mv"
  end
  destroy all
end
let cm_mv = $cmworst
echo "cm_mv = $&cm_mv"
.endc
.end
