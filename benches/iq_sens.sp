iq_sens: side P's Iq against each device's mismatch, in the static hold
* ============================================================================
* iq_sens.sp   Sensitivity of side P's Iq to each device, one sigma at a time
* ============================================================================
* The hold configuration of stab.sp (trims sampling, every loop closed), at DC.
* `make iq-sensitivity` runs it through tools/iq_sens.py, which adds the model
* header and, before .endc, one block a device: move it by one sigma, find the
* operating point, print Iq, move it back.
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/typical.inc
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

* ---- transfer configuration, static; the trims sample --------------------------
VPR PHR_RAW 0 0
VPT PHT_RAW 0 {vdd}
VPS PHS_RAW 0 {vdd}
VHOLD HOLD 0 0
VSMP SAMPLE 0 {vdd}
VSMPB SAMPLEB 0 0

* ---- front end, as stab.sp; wiring loads left out (DC only) -------------------
XSENS EXC INP INN KP sensor
XADC ADCP ADCN adcload
XCLK PHR_RAW PHT_RAW PHS_RAW AZ AZB PHR PHRB PHX PHXB PHS PHSB PHC PHCB VDD 0 clkgen
XEXC VEXC PHX PHXB EXC EXCB VDD 0 excite
XCAP INP INN EXCB OUTP OUTN caps
XBAL INP INN EXC EXCB 0 0 0 0 0 0 0 VEXC VDD 0 cmbal
XAMP INP INN OUTP OUTN CMC CMCREF VCTRLP VCTRLN VHP VHN GPP GNP GPN GNN
+ AZ AZB EN ENB VDD 0 VDDOP VDDON VSSO ringamp
XTRIMP GPP GNP VGPREF VGNREF SAMPLE SAMPLEB 0 VDD VHPRE CMCREF IBIAS VHP ENB VDD 0 dztrim
XTRIMN GPN GNN VGPREF VGNREF SAMPLE SAMPLEB 0 VDD VHPRE CMCREF IBIAS VHN ENB VDD 0 dztrim
XREG IBIAS EN VDD CMCREF XREF VGPREF VGNREF VCTRLP VCTRLN VCTRLP VCTRLN VHPRE VDD 0 dzreg
XCMFB OUTP OUTN VCM CMC CMCREF PHR PHRB HOLD EN VDD 0 cmfb
XCMP OUTP OUTN VCM CMCREF PHRB HOLD EN 0 CMDEC VDD 0 cmcmp
XRST OUTP OUTN VCM PHR PHRB VDD 0 resetsw
XSMP OUTP OUTN ADCP ADCN PHS PHSB PHC PHCB VDD 0 sampler

* ---- bench-only DC paths (ideal chokes), as in stab.sp ------------------------
ECFP DCP INP VCM XREF 1
LCFP OUTP DCP 1e7
ECFN DCN INN VCM XREF 1
LCFN OUTN DCN 1e7
LCMC CMC CMCREF 1e7

* ---- starting guesses for the operating point, as stab.sp ---------------------
.options rshunt=1e11
.nodeset v(inp)=0.42 v(inn)=0.42 v(outp)=0.6 v(outn)=0.6 v(xamp.x1p)=0.42 v(xamp.x1n)=0.42
.nodeset v(vhp)=0.5 v(vhn)=0.5 v(xreg.vt)={vdd/2} v(xreg.qnd)={vdd/2}
.nodeset v(vgpref)={vdd-0.45} v(vgnref)=0.25 v(gpp)={vdd-0.45} v(gpn)={vdd-0.45} v(gnp)=0.25 v(gnn)=0.25
.nodeset v(vctrlp)={vdd-0.5} v(vctrln)={vdd-0.5} v(xreg.gpr)={vdd-0.45} v(xreg.gnr)=0.25 v(xref)=0.45
.nodeset v(xreg.vga)={vdd-0.4} v(xreg.vgn)=0.4 v(xreg.gs)={vdd-0.05}

.control
* ---- every device at its nominal value --------------------------------------
op
let iq0 = -1e6*i(vddop)
let outp_mv = 1000*(v(outp)-v(vcmi))
let trim_mv = 1000*(v(vhp)-v(xreg.vhmid))
echo "nominal: iq_ua $&iq0 outp_mv $&outp_mv trim_p_mv $&trim_mv"

* ---- one device at a time --------------------------------------------------
* DEVICES
.endc
.end
