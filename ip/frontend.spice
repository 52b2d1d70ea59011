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
XCORE INP INN OUTP OUTN CMC CMCREF IBIAS EN_BIAS EN_AMP AZ AZB HOLD VDD VSS VDDOP VDDON VSSO ra_core
XCMFB OUTP OUTN VCM CMC CMCREF PHR PHRB HOLD VDD VSS cmfb
XRST OUTP OUTN VCM PHR PHRB VDD VSS resetsw

* ---- output sampler --------------------------------------------------------
XSMP OUTP OUTN ADCP ADCN PHS PHSB VDD VSS sampler

* ---- wire loads ------------------------------------------------------------
XWINP INP VSS cparasitic c=10f  ; summing-node route to the pad, about 100 um
XWINN INN VSS cparasitic c=10f  ; as INP
XWOUTP OUTP VSS cparasitic c=20f  ; output net across Cf, CMFB, reset and sampler
XWOUTN OUTN VSS cparasitic c=20f  ; as OUTP
XWEXCB EXCB VSS cparasitic c=20f  ; bottom plates of both Cref arrays
XWADCP ADCP VSS cparasitic c=15f  ; route to the ADC input
XWADCN ADCN VSS cparasitic c=15f  ; as ADCP
.ends frontend
