noise: amplifier output noise in the transfer configuration (.noise estimate)
* ============================================================================
* noise.sp   Output noise, transfer phase, 1 kHz to 1 GHz
* ============================================================================
* A .noise estimate around the transfer-phase operating point. It leaves out
* the sampled kT/C of the switches.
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
VKP KP 0 1

* ---- transfer configuration, static ------------------------------------------
VPR PHR_RAW 0 0
VPT PHT_RAW 0 {vdd}
VPS PHS_RAW 0 {vdd}
VHOLD HOLD 0 0

* ---- circuit ---------------------------------------------------------------
XSENS EXC INP INN KP sensor
XADC ADCP ADCN adcload
XFE PHR_RAW PHT_RAW PHS_RAW HOLD EN EN IBIAS VEXC VCM EXC INP INN ADCP ADCN
+ VDD 0 VDDOP VDDON VSSO frontend

* ---- bench-only DC paths (noiseless, 10 Gohm) ----------------------------------
* The transfer phase has no DC path: Cf holds VCM less the summing-node
* voltage, and CMC sits on capacitors. Each path below stands for that stored
* charge: across Cf, 10 Gohm in series with VCM less the replica's trip point;
* CMC to its bias.
ECFP DCP INP VCM XFE.XCORE.XREG.XREF 1
RCFP XFE.OUTP DCP 10g noisy=0
ECFN DCN INN VCM XFE.XCORE.XREG.XREF 1
RCFN XFE.OUTN DCN 10g noisy=0
RCMC XFE.CMC XFE.CMCREF 10g noisy=0

.control
let iq_typ_ua = 3.0
op
let outp_mv = 1000*(v(xfe.outp)-v(vcmi))
let outn_mv = 1000*(v(xfe.outn)-v(vcmi))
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
  echo "noise: the operating point is not the transfer configuration's; no figure"
  quit 1
end
echo "op_outp_mv = $&outp_mv"
echo "op_outn_mv = $&outn_mv"
noise v(adcp,adcn) VEXCS dec 20 1k 1g
setplot noise2
let vout_uv = 1e6*sqrt(onoise_total)
echo "vout_uv = $&vout_uv"
.endc
.end
