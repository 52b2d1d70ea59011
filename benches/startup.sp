startup: regulation loop from enable, static hold, 10 us
* ============================================================================
* startup.sp   Start-up of the bias and regulation loop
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
VKP KP 0 1

* ---- enable and the start-up sequence ----------------------------------------
* EN_BIAS and EN_AMP rise together at 10 ns; the start-up reset lasts 32
* cycles (640 ns), with the trims' hold nodes preset, then the static hold
* follows, as the sequencer runs it.
VEN ENI 0 PWL(0 0 10n 0 10.1n {vdd})
REN ENI EN 100
VPR PRI 0 PWL(0 0 10n 0 10.1n {vdd} 650n {vdd} 650.1n 0)
RPR PRI PHR_RAW 100
RPRE PRI PRESET 100
VPS PSI 0 PWL(0 0 650n 0 650.1n {vdd})
RPS PSI PHS_RAW 100
VHI HOLDI 0 PWL(0 0 10n 0 10.1n {vdd})
RHOLD HOLDI HOLD 100
VPT PHT_RAW 0 0

* ---- circuit ---------------------------------------------------------------
XSENS EXC INP INN KP sensor
XADC ADCP ADCN adcload
* floating nodes of the off state start discharged
.ic v(inp)=0 v(inn)=0 v(adcp)=0 v(adcn)=0 v(xfe.cmc)=0
* the core's nodes that only leakage defines while it is off: cascode sources
* below the off mirrors and the reference amplifier's tail
.nodeset v(xfe.xcore.xreg_nb0)=0 v(xfe.xcore.xreg_nirp)=0 v(xfe.xcore.xreg_nird)=0 v(xfe.xcore.xreg_qnt)=0
XFE PHR_RAW PHT_RAW PHS_RAW HOLD PRESET EN EN 0 0 0 0 0 0 0 0 CMDEC IBIAS VEXC VCM EXC INP INN ADCP ADCN
+ VDD 0 VDDOP VDDON VSSO frontend

.control
save i(vddop) i(vddon) v(iqtyp)
tran 1n 10010n
let iq_typ_ua = v(iqtyp)[0]
let iqp = -1e6*i(vddop)
let iqn = -1e6*i(vddon)
* 2 us after EN rises at 10 ns
meas tran p2u avg iqp from=2000n to=2020n
meas tran n2u avg iqn from=2000n to=2020n
meas tran pfin avg iqp from=9000n to=10000n
meas tran nfin avg iqn from=9000n to=10000n
meas tran pmax max iqp from=7500n to=10000n
meas tran pmin min iqp from=7500n to=10000n
meas tran nmax max iqn from=7500n to=10000n
meas tran nmin min iqn from=7500n to=10000n
let errp = 100*abs(p2u-pfin)/pfin
let errn = 100*abs(n2u-nfin)/nfin
let iq_err_pct = errp
if errn > errp
  let iq_err_pct = errn
end
let oscp = 100*(pmax-pmin)/pfin
let oscn = 100*(nmax-nmin)/nfin
let osc_pp_pct = oscp
if oscn > oscp
  let osc_pp_pct = oscn
end
let finp = 100*(pfin-iq_typ_ua)/iq_typ_ua
let finn = 100*(nfin-iq_typ_ua)/iq_typ_ua
let iq_final_dev_pct = finp
if abs(finn) > abs(finp)
  let iq_final_dev_pct = finn
end
echo "iq_err_pct = $&iq_err_pct"
echo "osc_pp_pct = $&osc_pp_pct"
echo "iq_final_dev_pct = $&iq_final_dev_pct"
echo "iq_final_p_ua = $&pfin"
echo "iq_final_n_ua = $&nfin"
.endc
.end
