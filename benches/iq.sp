iq: output-stage quiescent current of each half, held static
* ============================================================================
* iq.sp   Output-stage quiescent current in the static hold
* ============================================================================
.include $ROOT/ip/frontend.spice
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/typical.inc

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
VKP KP 0 1

* ---- phases: start-up reset, then the static hold ---------------------------
VPR PRI 0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
RPR PRI PHR_RAW 100
VPS PSI 0 PWL(0 0 40n 0 40.1n {vdd})
RPS PSI PHS_RAW 100
VPT PHT_RAW 0 0
VHOLD HOLD 0 {vdd}

* ---- circuit ---------------------------------------------------------------
XSENS EXC INP INN KP sensor
XADC ADCP ADCN adcload
.ic v(adcp)={vcm} v(adcn)={vcm}
XFE PHR_RAW PHT_RAW PHS_RAW HOLD 0 EN EN 0 0 0 0 0 0 0 0 CMDEC IBIAS VEXC VCM EXC INP INN ADCP ADCN
+ VDD 0 VDDOP VDDON VSSO frontend

* ---- starting guesses for the operating point --------------------------------
* The trims' hold nodes near where the static hold settles them (0.60 V at tt):
* without them the operating point failed at ss on the core with the preset switches.
.nodeset v(inp)=0.45 v(inn)=0.45 v(xfe.outp)=0.6 v(xfe.outn)=0.6 v(xfe.xcore.xamp_x1p)=0.45 v(xfe.xcore.xamp_x1n)=0.45
+ v(xfe.xcore.vhp)=0.62 v(xfe.xcore.vhn)=0.62

.control
save i(vddop) i(vddon) v(adcp) v(adcn) v(iqtyp) v(xfe.xcore.vhp) v(xfe.xcore.vhn) v(xfe.xcore.xreg_vhmid) i(vdd)
tran 0.1n 600n
let iq_typ_ua = v(iqtyp)[0]
meas tran ip avg i(vddop) from=500n to=600n
meas tran in avg i(vddon) from=500n to=600n
let iqp = -1e6*ip
let iqn = -1e6*in
let devp = 100*(iqp-iq_typ_ua)/iq_typ_ua
let devn = 100*(iqn-iq_typ_ua)/iq_typ_ua
let iq_dev_pct = devp
if abs(devn) > abs(devp)
  let iq_dev_pct = devn
end
let iq_ua = iqp
if abs(devn) > abs(devp)
  let iq_ua = iqn
end
echo "iq_dev_pct = $&iq_dev_pct"
echo "iq_ua = $&iq_ua"
echo "iq_p_ua = $&iqp"
echo "iq_n_ua = $&iqn"
* where each side's deadzone trim sits against the replica's mid-range, and the
* current the bench draws from VDD (the whole front end)
meas tran vhp avg v(xfe.xcore.vhp) from=500n to=600n
meas tran vhn avg v(xfe.xcore.vhn) from=500n to=600n
meas tran vhmid avg v(xfe.xcore.xreg_vhmid) from=500n to=600n
meas tran idd avg i(vdd) from=500n to=600n
let trim_p_mv = 1000*(vhp-vhmid)
let trim_n_mv = 1000*(vhn-vhmid)
let idd_ua = -1e6*idd
echo "trim_p_mv = $&trim_p_mv"
echo "trim_n_mv = $&trim_n_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
