noise: amplifier output noise in the transfer configuration (.noise estimate)
* ============================================================================
* noise.sp   Output noise, transfer phase, 1 kHz to 1 GHz
* ============================================================================
* A .noise estimate around the transfer-phase operating point. It leaves out
* the sampled kT/C of the switches.
.include $ROOT/ip/frontend.spice
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/typical.inc

* ---- supplies and references -----------------------------------------------
VDD VDD 0 {vdd}
VDDOP VDDOP 0 {vdd}
VDDON VDDON 0 {vdd}
VSSO VSSO 0 0
VEXCS VEXCI 0 DC {vexc} AC 1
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
XFE PHR_RAW PHT_RAW PHS_RAW HOLD 0 EN EN 0 0 0 0 0 0 0 0 CMDEC IBIAS VEXC VCM EXC INP INN ADCP ADCN
+ VDD 0 VDDOP VDDON VSSO frontend

* ---- bench-only DC paths (noiseless, above 60 Gohm from 1 kHz up) -------------
* The transfer phase has no DC path: Cf holds VCM less the summing-node
* voltage, and CMC sits on capacitors. Each path below stands for that stored
* charge: across Cf, an ideal 1e7 H choke in series with VCM less the
* replica's trip point; CMC to its bias. A choke rather than a 10 Gohm
* resistor, because the summing node's gate leakage (about 30 pA) would drop
* 0.3 V across the resistor and move the outputs off VCM.
ECFP DCP INP VCM XFE.XCORE.XREF 1
LCFP XFE.OUTP DCP 1e7
ECFN DCN INN VCM XFE.XCORE.XREF 1
LCFN XFE.OUTN DCN 1e7
LCMC XFE.CMC XFE.CMCREF 1e7
* The deadzone trims hold what they sampled in reset: a choke from each held
* input to the node it samples gives the sampled operating point and opens
* above 1 kHz, as the off sampling switches do. 1e12 H keeps the choke's
* resonance with the few fF of each held node below 10 Hz.
LTPGP XFE.XCORE.XTRIMP_GPS XFE.XCORE.GPP 1e12
LTPRP XFE.XCORE.XTRIMP_GPRS XFE.XCORE.VGPREF 1e12
LTPGN XFE.XCORE.XTRIMP_GNS XFE.XCORE.GNP 1e12
LTPRN XFE.XCORE.XTRIMP_GNRS XFE.XCORE.VGNREF 1e12
LTNGP XFE.XCORE.XTRIMN_GPS XFE.XCORE.GPN 1e12
LTNRP XFE.XCORE.XTRIMN_GPRS XFE.XCORE.VGPREF 1e12
LTNGN XFE.XCORE.XTRIMN_GNS XFE.XCORE.GNN 1e12
LTNRN XFE.XCORE.XTRIMN_GNRS XFE.XCORE.VGNREF 1e12
* Their hold switches cut the output devices' sources in the transfer; a choke
* across each gives the trims' DC point as they found it in reset.
LHPP XFE.XCORE.XTRIMP_OBS VDD 1e12
LHPN XFE.XCORE.XTRIMP_SMAC XFE.XCORE.XTRIMP_SMACR 1e12
LHNP XFE.XCORE.XTRIMN_OBS VDD 1e12
LHNN XFE.XCORE.XTRIMN_SMAC XFE.XCORE.XTRIMN_SMACR 1e12

* ---- starting guesses for the operating point --------------------------------
* The extracted core's operating point does not converge without a leak from
* every node; 1 Tohm to ground gives one.
.options rshunt=1e12
.nodeset v(inp)=0.42 v(inn)=0.42 v(xfe.outp)=0.6 v(xfe.outn)=0.6 v(xfe.xcore.xamp_x1p)=0.42 v(xfe.xcore.xamp_x1n)=0.42
.nodeset v(xfe.xcore.vhp)=0.5 v(xfe.xcore.vhn)=0.5 v(xfe.xcore.xreg_vt)={vdd/2} v(xfe.xcore.xreg_qnd)={vdd/2}
.nodeset v(xfe.xcore.vgpref)={vdd-0.45} v(xfe.xcore.vgnref)=0.25 v(xfe.xcore.gpp)={vdd-0.45} v(xfe.xcore.gpn)={vdd-0.45}
.nodeset v(xfe.xcore.gnp)=0.25 v(xfe.xcore.gnn)=0.25 v(xfe.xcore.vctrlp)={vdd-0.5} v(xfe.xcore.vctrln)={vdd-0.5}
.nodeset v(xfe.xcore.xreg_gpr)={vdd-0.45} v(xfe.xcore.xreg_gnr)=0.25 v(xfe.xcore.xref)=0.45
* the phases in the transfer state (AZ, PHR, C open; PHX, PHS closed)
.nodeset v(xfe.az)=0 v(xfe.azb)={vdd} v(xfe.phr)=0 v(xfe.phrb)={vdd} v(xfe.phx)={vdd} v(xfe.phxb)=0
+ v(xfe.phs)={vdd} v(xfe.phsb)=0 v(xfe.phc)=0 v(xfe.phcb)={vdd}

.control
op
let iq_typ_ua = v(iqtyp)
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
* the output is read at the ADC pins, through the closed samplers, as the ADC sees it
noise v(adcp,adcn) VEXCS dec 20 1k 1g
setplot noise2
* onoise_total is the integrated rms voltage
let vout_uv = 1e6*onoise_total
echo "vout_uv = $&vout_uv"
.endc
.end
