* ============================================================================
* readout.spice   Diaphragm readout: front end and sequencer
* ============================================================================
.subckt readout CLK RSTN EN IBIAS VEXC VCM EXC INP INN ADCP ADCN VALID READY
+ VDD VSS
XSEQ CLK RSTN EN PHR_RAW PHT_RAW PHS_RAW HOLD EN_BIAS EN_AMP READY VALID VDD VSS seq  ; synthesised onto kit cells
XFE PHR_RAW PHT_RAW PHS_RAW HOLD EN_BIAS EN_AMP IBIAS VEXC VCM EXC INP INN ADCP ADCN
+ VDD VSS VDD VDD VSS frontend  ; stage 3 supplied from VDD and VSS here
.ends readout
