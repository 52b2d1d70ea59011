core: ring-amplifier core alone, held static on bench loads
* ============================================================================
* core.sp   Output-stage quiescent current of the core alone
* ============================================================================
.include $ROOT/ip/ra_core.spice
.include $ROOT/ip/resetsw.spice
.include $ROOT/benches/typical.inc

* ---- supplies and references -----------------------------------------------
VDD VDD 0 {vdd}
VDDOP VDDOP 0 {vdd}
VDDON VDDON 0 {vdd}
VSSO VSSO 0 0
VCMS VCMI 0 {vcm}
RVCM VCMI VCM 50
IBIAS VDD IBIAS 5u
RIBIAS VDD IBIAS 10meg
VEN ENI 0 {vdd}
REN ENI EN 100

* ---- auto-zero and output reset, then the static hold ------------------------
* HOLD stays high: the deadzone trims sample through the reset and the hold.
VAZ AZI 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)
RAZ AZI AZ 100
VAZB AZBI 0 PWL(0 0 100n 0 100.2n {vdd})
RAZB AZBI AZB 100
VHOLD HOLDI 0 {vdd}
RHOLD HOLDI HOLD 100

* ---- bench loads -------------------------------------------------------------
* Summing node: sensor arm, Cref and pad (EXC and EXCB static). Output: the
* ADC's 1 pF through the closed sampler, CMFB and wiring. CMC sits at its bias
* through the resistance of the CMFB's hold switch.
CINP INP 0 2.2p
CINN INN 0 2.2p
CFP INP OUTP 0.6p
CFN INN OUTN 0.6p
COUTP OUTP 0 1.15p
COUTN OUTN 0 1.15p
RCMC CMC CMCREF 20k
XRST OUTP OUTN VCM AZ AZB VDD 0 resetsw

* ---- device under test -------------------------------------------------------
XDUT INP INN OUTP OUTN CMC CMCREF IBIAS EN EN AZ AZB HOLD 0 VDD 0 VDDOP VDDON VSSO ra_core

.ic v(inp)=0.45 v(inn)=0.45 v(outp)={vcm} v(outn)={vcm}

.control
save i(vddop) i(vddon) v(outp) v(outn) v(vcmi) v(iqcore)
tran 0.1n 700n
let iq_typ_ua = v(iqcore)[0]
meas tran ip avg i(vddop) from=600n to=700n
meas tran in avg i(vddon) from=600n to=700n
meas tran op avg v(outp) from=600n to=700n
meas tran on avg v(outn) from=600n to=700n
meas tran vcmv avg v(vcmi) from=600n to=700n

let iqp = -1e6*ip
let iqn = -1e6*in
let devp = 100*(iqp-iq_typ_ua)/iq_typ_ua
let devn = 100*(iqn-iq_typ_ua)/iq_typ_ua
let iq_dev_pct = devp
if abs(devn) > abs(devp)
  let iq_dev_pct = devn
end
let outp_mv = 1000*(op-vcmv)
let outn_mv = 1000*(on-vcmv)

echo "iq_dev_pct = $&iq_dev_pct"
echo "iq_p_ua = $&iqp"
echo "iq_n_ua = $&iqn"
echo "outp_mv = $&outp_mv"
echo "outn_mv = $&outn_mv"
.endc
.end
