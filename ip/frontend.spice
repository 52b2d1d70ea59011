* ============================================================================
* frontend.spice   Analog front end: every block but the sequencer
* ============================================================================
.subckt frontend PHR_RAW PHT_RAW PHS_RAW HOLD EN_BIAS EN_AMP IBIAS VEXC VCM
+ EXC INP INN ADCP ADCN VDD VSS VDDOP VDDON VSSO

* ---- phases ----------------------------------------------------------------
XCLK PHR_RAW PHT_RAW PHS_RAW AZ AZB PHR PHRB PHX PHXB PHS PHSB VDD VSS clkgen

* ---- excitation and capacitors ---------------------------------------------
XEXC VEXC PHX PHXB EXC EXCB VDD VSS excite
XCAP INP INN EXCB OUTP OUTN caps

* ---- amplifier and common mode ---------------------------------------------
XCORE INP INN OUTP OUTN CMC CMCREF IBIAS EN_BIAS EN_AMP AZ AZB VDD VSS VDDOP VDDON VSSO ra_core
XCMFB OUTP OUTN VCM CMC CMCREF PHR PHRB HOLD HOLDB VDD VSS cmfb
XHOLDP HOLDB HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; HOLD inverter
XHOLDN HOLDB HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; HOLD inverter
XRST OUTP OUTN VCM PHR PHRB VDD VSS resetsw

* ---- output sampler --------------------------------------------------------
XSMP OUTP OUTN ADCP ADCN PHS PHSB VDD VSS sampler

* ---- wire loads ------------------------------------------------------------
XWINP INP VSS cparasitic c=10f
XWINN INN VSS cparasitic c=10f
XWOUTP OUTP VSS cparasitic c=20f
XWOUTN OUTN VSS cparasitic c=20f
XWEXCB EXCB VSS cparasitic c=20f
XWADCP ADCP VSS cparasitic c=15f
XWADCN ADCN VSS cparasitic c=15f
.ends frontend
