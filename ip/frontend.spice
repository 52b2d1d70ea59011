* ============================================================================
* frontend.spice   Analog front end: every block but the sequencer
* ============================================================================
.subckt frontend PHR_RAW PHT_RAW PHS_RAW HOLD PRESET EN_BIAS EN_AMP
+ CMCODE0 CMCODE1 CMCODE2 CMCODE3 CMCODE4 CMCODE5 CMHALF CMCLK CMDEC IBIAS VEXC VCM
+ EXC INP INN ADCP ADCN VDD VSS VDDOP VDDON VSSO

* ---- phases ----------------------------------------------------------------
XCLK PHR_RAW PHT_RAW PHS_RAW AZ AZB PHR PHRB PHX PHXB PHS PHSB PHC PHCB VDD VSS clkgen

* ---- excitation and capacitors ---------------------------------------------
XEXC VEXC PHX PHXB EXC EXCB VDD VSS excite
XCAP INP INN EXCB OUTP OUTN caps
XBAL INP INN EXC EXCB CMCODE0 CMCODE1 CMCODE2 CMCODE3 CMCODE4 CMCODE5 CMHALF VEXC VDD VSS cmbal

* ---- amplifier and common mode ---------------------------------------------
XCORE INP INN OUTP OUTN CMC CMCREF IBIAS EN_BIAS EN_AMP AZ AZB HOLD PRESET VDD VSS VDDOP VDDON VSSO ra_core
XCMFB OUTP OUTN VCM CMC CMCREF PHR PHRB HOLD EN_BIAS VDD VSS cmfb
XCMP OUTP OUTN VCM CMCREF PHRB HOLD EN_BIAS CMCLK CMDEC VDD VSS cmcmp
XRST OUTP OUTN VCM PHR PHRB VDD VSS resetsw

* ---- output sampler --------------------------------------------------------
XSMP OUTP OUTN ADCP ADCN PHS PHSB PHC PHCB VDD VSS sampler

* ---- wire loads ------------------------------------------------------------
XWINP INP VSS cparasitic c=10f  ; summing-node route to the pad, about 100 um
XWINN INN VSS cparasitic c=10f  ; as INP
XWOUTP OUTP VSS cparasitic c=20f  ; output net across Cf, CMFB, reset and sampler
XWOUTN OUTN VSS cparasitic c=20f  ; as OUTP
XWEXCB EXCB VSS cparasitic c=20f  ; bottom plates of both Cref arrays
XWADCP ADCP VSS cparasitic c=15f  ; route to the ADC input
XWADCN ADCN VSS cparasitic c=15f  ; as ADCP
XWCMC CMC VSS cparasitic c=5f  ; CMFB to the stage-1 tail, about 50 um
XWEXC EXC VSS cparasitic c=10f  ; pad net to the balance array
XWCODE0 CMCODE0 VSS cparasitic c=20f  ; code route from the sequencer, about 200 um
XWCODE1 CMCODE1 VSS cparasitic c=20f  ; as CMCODE0
XWCODE2 CMCODE2 VSS cparasitic c=20f  ; as CMCODE0
XWCODE3 CMCODE3 VSS cparasitic c=20f  ; as CMCODE0
XWCODE4 CMCODE4 VSS cparasitic c=20f  ; as CMCODE0
XWCODE5 CMCODE5 VSS cparasitic c=20f  ; as CMCODE0
XWHALF CMHALF VSS cparasitic c=20f  ; as CMCODE0
XWCMCLK CMCLK VSS cparasitic c=20f  ; as CMCODE0
XWCMDEC CMDEC VSS cparasitic c=20f  ; as CMCODE0
.ends frontend
