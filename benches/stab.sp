stab: loop gains of the differential, common-mode and regulation loops
* ============================================================================
* stab.sp   Loop gain and phase margin of every feedback loop
* ============================================================================
* Middlebrook's double injection at each loop's break point: a voltage run and
* a current run give T = (Tv*Ti - 1)/(Tv + Ti + 2). The front end is built here
* from its blocks, with the core split into ringamp and dzreg, because every
* break point lies at a boundary between them.
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/typical.inc
* ringamp and dzreg, the two halves of the core
.include $ROOT/ip/ra_core.spice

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
VENB ENB 0 0
VKP KP 0 1

* ---- transfer configuration, static ------------------------------------------
VPR PHR_RAW 0 0
VPT PHT_RAW 0 {vdd}
VPS PHS_RAW 0 {vdd}
VHOLD HOLD 0 0

* ---- front end, as frontend.spice, with probes -------------------------------
XSENS EXC INP INN KP sensor
XADC ADCP ADCN adcload
XCLK PHR_RAW PHT_RAW PHS_RAW AZ AZB PHR PHRB PHX PHXB PHS PHSB VDD 0 clkgen
XEXC VEXC PHX PHXB EXC EXCB VDD 0 excite
XCAP INP INN EXCB OUTP OUTN caps
XBAL INP INN EXC EXCB 0 0 0 0 0 0 0 VEXC VDD 0 cmbal
XAMP INP INN AP AN CMC CMCREF VCTRLP VCTRLN AZ AZB EN ENB VDD 0 VDDOP VDDON VSSO ringamp
XREG IBIAS EN CMCREF EAP EAN VCTRLP VCTRLN VDD 0 dzreg
XCMFB OUTP OUTN VCM CMC CMCREF PHR PHRB HOLD EN VDD 0 cmfb
XCMP OUTP OUTN VCM CMCREF PHRB HOLD EN 0 CMDEC VDD 0 cmcmp
XRST OUTP OUTN VCM PHR PHRB VDD 0 resetsw
XSMP OUTP OUTN ADCP ADCN PHS PHSB VDD 0 sampler
XWINP INP 0 cparasitic c=10f
XWINN INN 0 cparasitic c=10f
XWOUTP OUTP 0 cparasitic c=20f
XWOUTN OUTN 0 cparasitic c=20f
XWEXCB EXCB 0 cparasitic c=20f
XWCP VCTRLP 0 cparasitic c=10f
XWCN VCTRLN 0 cparasitic c=10f
XWBP CMCREF 0 cparasitic c=10f
XWCMC CMC 0 cparasitic c=5f
XWEXC EXC 0 cparasitic c=10f

* ---- probes: differential and common mode at the outputs, one per regulation loop
VPP AP OUTP DC 0 AC 0
VPN AN OUTN DC 0 AC 0
IPP 0 OUTP DC 0 AC 0
IPN 0 OUTN DC 0 AC 0
VRP EAP VCTRLP DC 0 AC 0
IRP 0 VCTRLP DC 0 AC 0
VRN EAN VCTRLN DC 0 AC 0
IRN 0 VCTRLN DC 0 AC 0

* ---- bench-only DC paths (ideal chokes), as in the noise bench ------------------
ECFP DCP INP VCM XREG.XREF 1
LCFP OUTP DCP 1e7
ECFN DCN INN VCM XREG.XREF 1
LCFN OUTN DCN 1e7
LCMC CMC CMCREF 1e7

* ---- starting guesses for the operating point --------------------------------
.nodeset v(inp)=0.42 v(inn)=0.42 v(outp)=0.6 v(outn)=0.6 v(xamp.x1p)=0.42 v(xamp.x1n)=0.42

.control
op
let iq_typ_ua = v(iqtyp)
let outp_mv = 1000*(v(outp)-v(vcmi))
let outn_mv = 1000*(v(outn)-v(vcmi))
let iqp = -1e6*i(vddop)
let iqn = -1e6*i(vddon)
let devp = 100*(iqp-iq_typ_ua)/iq_typ_ua
let devn = 100*(iqn-iq_typ_ua)/iq_typ_ua
echo "op: outputs $&outp_mv $&outn_mv mV from VCM, Iq $&iqp $&iqn uA"
let opfail = 0
if abs(outp_mv) > 30
  let opfail = 1
end
if abs(outn_mv) > 30
  let opfail = 1
end
if abs(devp) > 25
  let opfail = 1
end
if abs(devn) > 25
  let opfail = 1
end
if opfail > 0
  echo "stab: the operating point is not the transfer configuration's; no figure"
  quit 1
end

* differential loop
alter VPP ac = 1
alter VPN ac = -1
ac dec 40 10k 10g
let tv = -(v(ap)-v(an))/(v(outp)-v(outn))
alter VPP ac = 0
alter VPN ac = 0
alter IPP ac = 1
alter IPN ac = -1
ac dec 40 10k 10g
let iv = i(vpp)-i(vpn)
let ti = -iv/(iv+2)
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_hz when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm_deg = 180+phu
let fu_mhz = fu_hz/1e6
echo "pm_deg = $&pm_deg"
echo "fu_mhz = $&fu_mhz"
alter IPP ac = 0
alter IPN ac = 0

* common-mode loop
alter VPP ac = 1
alter VPN ac = 1
ac dec 40 10k 10g
let tv = -(v(ap)+v(an))/(v(outp)+v(outn))
alter VPP ac = 0
alter VPN ac = 0
alter IPP ac = 1
alter IPN ac = 1
ac dec 40 10k 10g
let iv = i(vpp)+i(vpn)
let ti = -iv/(iv+2)
let t = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac cmfu when tdb=0 fall=1
meas ac cmphu find tph when tdb=0 fall=1
let cm_pm_deg = 180+cmphu
let cm_fu_mhz = cmfu/1e6
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_fu_mhz = $&cm_fu_mhz"
alter IPP ac = 0
alter IPN ac = 0

* regulation loop through EA_P
alter VRP ac = 1
ac dec 40 1k 10g
let tv = -v(eap)/v(vctrlp)
alter VRP ac = 0
alter IRP ac = 1
ac dec 40 1k 10g
let ti = -i(vrp)/(i(vrp)+1)
let t = (ac5.tv*ti-1)/(ac5.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac rpfu when tdb=0 fall=1
meas ac rpphu find tph when tdb=0 fall=1
let reg_p_deg = 180+rpphu
let reg_p_fu_mhz = rpfu/1e6
echo "reg_p_pm_deg = $&reg_p_deg"
echo "reg_p_fu_mhz = $&reg_p_fu_mhz"
set regp = "$&reg_p_deg"
alter IRP ac = 0

* regulation loop through EA_N
alter VRN ac = 1
ac dec 40 1k 10g
let tv = -v(ean)/v(vctrln)
alter VRN ac = 0
alter IRN ac = 1
ac dec 40 1k 10g
let ti = -i(vrn)/(i(vrn)+1)
let t = (ac7.tv*ti-1)/(ac7.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac rnfu when tdb=0 fall=1
meas ac rnphu find tph when tdb=0 fall=1
let reg_n_deg = 180+rnphu
let reg_n_fu_mhz = rnfu/1e6
echo "reg_n_pm_deg = $&reg_n_deg"
echo "reg_n_fu_mhz = $&reg_n_fu_mhz"
let reg_pm_deg = reg_n_deg
if $regp < reg_n_deg
  let reg_pm_deg = $regp
end
echo "reg_pm_deg = $&reg_pm_deg"
.endc
.end
