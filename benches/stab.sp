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
XCLK PHR_RAW PHT_RAW PHS_RAW AZ AZB PHR PHRB PHX PHXB PHS PHSB PHC PHCB VDD 0 clkgen
XEXC VEXC PHX PHXB EXC EXCB VDD 0 excite
XCAP INP INN EXCB OUTP OUTN caps
XBAL INP INN EXC EXCB 0 0 0 0 0 0 0 VEXC VDD 0 cmbal
XAMP INP INN AP AN CMC CMCREF VCTRLP VCTRLN VHP VHN GPP GNP GPN GNN
+ AZ AZB EN ENB VDD 0 VDDOP VDDON VSSO ringamp
XTRIMP GPP GNP VGPREF VGNREF SAMPLE SAMPLEB 0 VDD VHPRE CMCREF IBIAS THP ENB VDD 0 dztrim
XTRIMN GPN GNN VGPREF VGNREF SAMPLE SAMPLEB 0 VDD VHPRE CMCREF IBIAS THN ENB VDD 0 dztrim
XREG IBIAS EN VDD CMCREF XREF VGPREF VGNREF EAP EAN VCTRLP VCTRLN VHPRE VDD 0 dzreg
XCMFB OUTP OUTN VCM CMC CMCREF PHR PHRB HOLD EN VDD 0 cmfb
XCMP OUTP OUTN VCM CMCREF PHRB HOLD EN 0 CMDEC VDD 0 cmcmp
XRST OUTP OUTN VCM PHR PHRB VDD 0 resetsw
XSMP OUTP OUTN ADCP ADCN PHS PHSB PHC PHCB VDD 0 sampler
XWINP INP 0 cparasitic c=10f
XWINN INN 0 cparasitic c=10f
XWOUTP OUTP 0 cparasitic c=20f
XWOUTN OUTN 0 cparasitic c=20f
XWEXCB EXCB 0 cparasitic c=20f
XWCMC CMC 0 cparasitic c=5f
XWEXC EXC 0 cparasitic c=10f

* ---- wiring of the drawn core ------------------------------------------------
* stab builds the core from its subcircuits, so it can't take the extracted
* netlist. Each net of the core carries instead the total wiring capacitance
* that the extraction gives it, to ground: `python3 tools/net_caps.py
* build/signoff/ra_core/netlists/ra_core.spice NET...` after `signoff run
* signoff/ra_core.toml` on the drawn core of 209.8 x 374.7 um.
XXINP  INP        0 cparasitic c=45f
XXINN  INN        0 cparasitic c=41f
XXOUTP OUTP       0 cparasitic c=6.0f
XXOUTN OUTN       0 cparasitic c=6.9f
XXTAIL XAMP.TAIL  0 cparasitic c=63f
XXX1P  XAMP.X1P   0 cparasitic c=56f
XXX1N  XAMP.X1N   0 cparasitic c=57f
XXGPP  GPP        0 cparasitic c=26f
XXGPN  GPN        0 cparasitic c=29f
XXGNP  GNP        0 cparasitic c=26f
XXGNN  GNN        0 cparasitic c=30f
XXCMC  CMC        0 cparasitic c=3.8f
XXCP   VCTRLP     0 cparasitic c=109f
XXCN   VCTRLN     0 cparasitic c=115f
XXBP   CMCREF     0 cparasitic c=146f
XXGP   VGPREF     0 cparasitic c=99f
XXGN   VGNREF     0 cparasitic c=130f
XXXR   XREF       0 cparasitic c=35f
XXHP   THP        0 cparasitic c=63f
XXHN   THN        0 cparasitic c=62f

* ---- trim sampling: on for the first operating point, then held -------------
VSMP SAMPLE 0 {vdd}
VSMPB SAMPLEB 0 0

* ---- probes: differential and common mode at the outputs, one per regulation loop
VPP AP OUTP DC 0 AC 0
VPN AN OUTN DC 0 AC 0
IPP 0 OUTP DC 0 AC 0
IPN 0 OUTN DC 0 AC 0
VRP EAP VCTRLP DC 0 AC 0
IRP 0 VCTRLP DC 0 AC 0
VRN EAN VCTRLN DC 0 AC 0
IRN 0 VCTRLN DC 0 AC 0
VTP THP VHP DC 0 AC 0
ITP 0 VHP DC 0 AC 0
VTN THN VHN DC 0 AC 0
ITN 0 VHN DC 0 AC 0

* ---- bench-only DC paths (ideal chokes), as in the noise bench ------------------
ECFP DCP INP VCM XREF 1
LCFP OUTP DCP 1e7
ECFN DCN INN VCM XREF 1
LCFN OUTN DCN 1e7
LCMC CMC CMCREF 1e7
* The trims' sampled inputs: open for the first operating point, then tied to
* the values it found, which is what the sampling switches hold in transfer.
RHGPP XTRIMP.GPS HGPP 1e15
RHRPP XTRIMP.GPRS HRPP 1e15
RHGNP XTRIMP.GNS HGNP 1e15
RHRNP XTRIMP.GNRS HRNP 1e15
RHGPN XTRIMN.GPS HGPN 1e15
RHRPN XTRIMN.GPRS HRPN 1e15
RHGNN XTRIMN.GNS HGNN 1e15
RHRNN XTRIMN.GNRS HRNN 1e15
RHTP THP HTP 1e15
RHTN THN HTN 1e15
VHGPP HGPP 0 0
VHRPP HRPP 0 0
VHGNP HGNP 0 0
VHRNP HRNP 0 0
VHGPN HGPN 0 0
VHRPN HRPN 0 0
VHGNN HGNN 0 0
VHRNN HRNN 0 0
VHTP HTP 0 0
VHTN HTN 0 0

* ---- starting guesses for the operating point
* The nested loops (main, CM, coarse, trims, reference) need a 1e12 ohm shunt
* on every node for the operating point to converge at the slow corner.
.options rshunt=1e11
.nodeset v(inp)=0.42 v(inn)=0.42 v(outp)=0.6 v(outn)=0.6 v(xamp.x1p)=0.42 v(xamp.x1n)=0.42
.nodeset v(vhp)=0.5 v(vhn)=0.5 v(thp)=0.5 v(thn)=0.5 v(xreg.vt)={vdd/2} v(xreg.qnd)={vdd/2}
.nodeset v(vgpref)={vdd-0.45} v(vgnref)=0.25 v(gpp)={vdd-0.45} v(gpn)={vdd-0.45} v(gnp)=0.25 v(gnn)=0.25
.nodeset v(vctrlp)={vdd-0.5} v(vctrln)={vdd-0.5} v(xreg.gpr)={vdd-0.45} v(xreg.gnr)=0.25 v(xref)=0.45
.nodeset v(xreg.vga)={vdd-0.4} v(xreg.vgn)=0.4 v(xreg.gs)={vdd-0.05}

.control
* ---- hold configuration: trims sampling, loops closed -------------------------
op
let supply = v(vdd)
set supply = "$&supply"
let trim_p_mv = 1000*(v(vhp)-v(xreg.vhmid))
let trim_n_mv = 1000*(v(vhn)-v(xreg.vhmid))
echo "trim_p_mv = $&trim_p_mv"
echo "trim_n_mv = $&trim_n_mv"
let hold_tp = v(thp)
set hold_tp = "$&hold_tp"
let hold_tn = v(thn)
set hold_tn = "$&hold_tn"
let hold_gpp = v(xtrimp.gps)
set hold_gpp = "$&hold_gpp"
let hold_rpp = v(xtrimp.gprs)
set hold_rpp = "$&hold_rpp"
let hold_gnp = v(xtrimp.gns)
set hold_gnp = "$&hold_gnp"
let hold_rnp = v(xtrimp.gnrs)
set hold_rnp = "$&hold_rnp"
let hold_gpn = v(xtrimn.gps)
set hold_gpn = "$&hold_gpn"
let hold_rpn = v(xtrimn.gprs)
set hold_rpn = "$&hold_rpn"
let hold_gnn = v(xtrimn.gns)
set hold_gnn = "$&hold_gnn"
let hold_rnn = v(xtrimn.gnrs)
set hold_rnn = "$&hold_rnn"

* trim loop of side P, broken at its hold node
alter VTP ac = 1
ac dec 40 1k 10g
let tv = -v(thp)/v(vhp)
alter VTP ac = 0
alter ITP ac = 1
ac dec 40 1k 10g
let ti = -i(vtp)/(i(vtp)+1)
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac tpfu when tdb=0 fall=1
meas ac tpphu find tph when tdb=0 fall=1
let trim_p_pm_deg = 180+tpphu
let trim_p_fu_mhz = tpfu/1e6
echo "trim_p_pm_deg = $&trim_p_pm_deg"
echo "trim_p_fu_mhz = $&trim_p_fu_mhz"
set trimp = "$&trim_p_pm_deg"
alter ITP ac = 0

* trim loop of side N
alter VTN ac = 1
ac dec 40 1k 10g
let tv = -v(thn)/v(vhn)
alter VTN ac = 0
alter ITN ac = 1
ac dec 40 1k 10g
let ti = -i(vtn)/(i(vtn)+1)
let t = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac tnfu when tdb=0 fall=1
meas ac tnphu find tph when tdb=0 fall=1
let trim_n_pm_deg = 180+tnphu
let trim_n_fu_mhz = tnfu/1e6
echo "trim_n_pm_deg = $&trim_n_pm_deg"
echo "trim_n_fu_mhz = $&trim_n_fu_mhz"
set trimn = "$&trim_n_pm_deg"
alter ITN ac = 0

* ---- transfer configuration: trims held at what they sampled -----------------
alter VHGPP dc = $hold_gpp
alter VHRPP dc = $hold_rpp
alter VHGNP dc = $hold_gnp
alter VHRNP dc = $hold_rnp
alter VHGPN dc = $hold_gpn
alter VHRPN dc = $hold_rpn
alter VHGNN dc = $hold_gnn
alter VHRNN dc = $hold_rnn
alter VHTP dc = $hold_tp
alter VHTN dc = $hold_tn
alter RHGPP = 1
alter RHRPP = 1
alter RHGNP = 1
alter RHRNP = 1
alter RHGPN = 1
alter RHRPN = 1
alter RHGNN = 1
alter RHRNN = 1
alter RHTP = 1
alter RHTN = 1
alter VSMP dc = 0
alter VSMPB dc = $supply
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
let a1db = db(v(xamp.x1p)[0]/v(inp)[0])
let a2adb = db(v(gpp)[0]/v(xamp.x1p)[0])
let a2bdb = db(v(gnp)[0]/v(xamp.x1p)[0])
let g3p = @n.xamp.xmp3p.nsg13_lv_pmos[gm]
let g3n = @n.xamp.xmn3p.nsg13_lv_nmos[gm]
echo "a1db = $&a1db"
echo "a2adb = $&a2adb"
echo "a2bdb = $&a2bdb"
alter VPP ac = 0
alter VPN ac = 0
alter IPP ac = 1
alter IPN ac = -1
ac dec 40 10k 10g
let iv = i(vpp)-i(vpn)
let ti = -iv/(iv+2)
let t = (ac5.tv*ti-1)/(ac5.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_hz when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm_deg = 180+phu
let fu_mhz = fu_hz/1e6
echo "pm_deg = $&pm_deg"
echo "fu_mhz = $&fu_mhz"
set fuset = "$&fu_hz"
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
let t = (ac7.tv*ti-1)/(ac7.tv+ti+2)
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
let t = (ac9.tv*ti-1)/(ac9.tv+ti+2)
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
let t = (ac11.tv*ti-1)/(ac11.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac rnfu when tdb=0 fall=1
meas ac rnphu find tph when tdb=0 fall=1
let reg_n_deg = 180+rnphu
let reg_n_fu_mhz = rnfu/1e6
echo "reg_n_pm_deg = $&reg_n_deg"
echo "reg_n_fu_mhz = $&reg_n_fu_mhz"
* the worst of the coarse loops and the trims
let reg_pm_deg = reg_n_deg
if $regp < reg_pm_deg
  let reg_pm_deg = $regp
end
if $trimp < reg_pm_deg
  let reg_pm_deg = $trimp
end
if $trimn < reg_pm_deg
  let reg_pm_deg = $trimn
end
echo "reg_pm_deg = $&reg_pm_deg"
* attribution at the crossover, from the voltage run: the feedback network
* (outputs to inputs), stage 1, each stage-2 path and stages 2-3 together;
* each stage's gain there and its phase lag against 10 kHz
setplot ac5
let betav = (v(inp)-v(inn))/(v(outp)-v(outn))
let a1v = (v(xamp.x1p)-v(xamp.x1n))/(v(inp)-v(inn))
let a2av = v(gpp)/v(xamp.x1p)
let a2bv = v(gnp)/v(xamp.x1p)
let a23v = (v(ap)-v(an))/(v(xamp.x1p)-v(xamp.x1n))
let betadb = db(betav)
let a1dbv = db(a1v)
let a2adbv = db(a2av)
let a2bdbv = db(a2bv)
let a23dbv = db(a23v)
let a1lag = 180/pi*(cph(a1v)[0]-cph(a1v))
let a2alag = 180/pi*(cph(a2av)[0]-cph(a2av))
let a2blag = 180/pi*(cph(a2bv)[0]-cph(a2bv))
let a23lag = 180/pi*(cph(a23v)[0]-cph(a23v))
let betalag = 180/pi*(cph(betav)[0]-cph(betav))
meas ac fu_beta_db find betadb at=$fuset
meas ac fu_beta_lag find betalag at=$fuset
meas ac fu_a1_db find a1dbv at=$fuset
meas ac fu_a1_lag find a1lag at=$fuset
meas ac fu_a2a_db find a2adbv at=$fuset
meas ac fu_a2a_lag find a2alag at=$fuset
meas ac fu_a2b_db find a2bdbv at=$fuset
meas ac fu_a2b_lag find a2blag at=$fuset
meas ac fu_a23_db find a23dbv at=$fuset
meas ac fu_a23_lag find a23lag at=$fuset
let gm3p_us = 1e6*g3p
let gm3n_us = 1e6*g3n
echo "at_fu: beta $&fu_beta_db dB lag $&fu_beta_lag deg; A1 $&fu_a1_db dB lag $&fu_a1_lag; A2 PMOS-gate $&fu_a2a_db dB lag $&fu_a2a_lag; A2 NMOS-gate $&fu_a2b_db dB lag $&fu_a2b_lag; stages 2-3 $&fu_a23_db dB lag $&fu_a23_lag; Gm3 PMOS $&gm3p_us uS NMOS $&gm3n_us uS"
.endc
.end
