* ============================================================================
* readout.spice   Diaphragm readout: front end and sequencer
* ============================================================================
.subckt readout CLK RSTN EN IBIAS VEXC VCM EXC INP INN ADCP ADCN VALID READY
+ CMCODE0 CMCODE1 CMCODE2 CMCODE3 CMCODE4 CMCODE5 CMHALF VDD VSS
XSEQ CLK RSTN EN CMDEC PHR_RAW PHT_RAW PHS_RAW HOLD PRESET EN_BIAS EN_AMP READY VALID
+ CMCLK CMCODE0 CMCODE1 CMCODE2 CMCODE3 CMCODE4 CMCODE5 CMHALF VDD VSS seq  ; synthesised onto kit cells
XFE PHR_RAW PHT_RAW PHS_RAW HOLD PRESET EN_BIAS EN_AMP
+ CMCODE0 CMCODE1 CMCODE2 CMCODE3 CMCODE4 CMCODE5 CMHALF CMCLK CMDEC IBIAS VEXC VCM
+ EXC INP INN ADCP ADCN VDD VSS VDD VDD VSS frontend  ; stage 3 supplied from VDD and VSS here
.ends readout
