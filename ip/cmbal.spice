* ============================================================================
* cmbal.spice   Common-mode charge balance on the summing nodes
* ============================================================================
*
* Each summing node carries 63 binary-weighted cap_cmim units (top plates on
* INP/INN) and one half-step unit.  Bit k moves the bottom plates of its 2^k
* units on both nodes: on EXC when D<k> = 1, on EXCB when D<k> = 0, so a
* transfer puts (2D - 63) Cu VEXC on each node and every unit stays on a driven
* plate, whatever the code.  The half-step unit sits on EXCB while the code is
* searched (HALF = 0) and on VSS after it (HALF = 1), which lifts the charge by
* Cu VEXC and centres the search's one-sided residual.
*
* Cu = 1.6 x 1.6 um: 1.5 fF/um2 x 2.56 um2 + 40 aF/um x 6.4 um = 4.10 fF at
* typical, so a code step is 2 Cu VEXC = 9.8 fC (16 mV of output common mode
* on 600 fF) and the range is +/-63 Cu VEXC = +/-310 fC (+/-279 fC at bcs).
* Every PMOS well is on VEXC, since the plates reach VEXC at a 1.08 V supply.

* ============================================================================
* Bottom-plate mux of one bit: BOT to EXC when D = 1, to EXCB when D = 0
* ============================================================================
.subckt cmbal_mux D EXC EXCB BOT VEXC VDD VSS wn=0.5 wp=1 ngp=1
XINVN DB D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static code, small
XINVP DB D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static code, small
XNE BOT D EXC VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from instance
XPE BOT DB EXC VEXC sg13_lv_pmos w={wp*1u} l=0.13u ng={ngp} as={ngp>1 ? wp*0.19p : wp*0.34p} ad={ngp>1 ? wp*0.19p : wp*0.34p} ps={ngp>1 ? (wp+2*ngp*0.19)*1u : 2*(wp+0.34)*1u} pd={ngp>1 ? (wp+2*ngp*0.19)*1u : 2*(wp+0.34)*1u} ; width from instance
XNB BOT DB EXCB VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from instance
XPB BOT D EXCB VEXC sg13_lv_pmos w={wp*1u} l=0.13u ng={ngp} as={ngp>1 ? wp*0.19p : wp*0.34p} ad={ngp>1 ? wp*0.19p : wp*0.34p} ps={ngp>1 ? (wp+2*ngp*0.19)*1u : 2*(wp+0.34)*1u} pd={ngp>1 ? (wp+2*ngp*0.19)*1u : 2*(wp+0.34)*1u} ; width from instance
.ends cmbal_mux

.subckt cmbal INP INN EXC EXCB D0 D1 D2 D3 D4 D5 HALF VEXC VDD VSS

* ============================================================================
* Bit muxes, shared by both nodes
* ============================================================================
* Each bit's switches scale with its load, so every plate follows its driver
* with the same lag: tau = R C about 0.25 ns at ss (0.1 ns at tt), against
* edges of 1.7-2 ns.  PMOS fingers of 4 um.
XM5 D5 EXC EXCB BOT5 VEXC VDD VSS cmbal_mux wn=8 wp=16 ngp=4  ; 262 fF of units
XM4 D4 EXC EXCB BOT4 VEXC VDD VSS cmbal_mux wn=4 wp=8 ngp=2   ; 131 fF
XM3 D3 EXC EXCB BOT3 VEXC VDD VSS cmbal_mux wn=2 wp=4 ngp=1   ; 66 fF
XM2 D2 EXC EXCB BOT2 VEXC VDD VSS cmbal_mux wn=1 wp=2 ngp=1   ; 33 fF
XM1 D1 EXC EXCB BOT1 VEXC VDD VSS cmbal_mux wn=0.5 wp=1 ngp=1 ; 16 fF, minimum devices
XM0 D0 EXC EXCB BOT0 VEXC VDD VSS cmbal_mux wn=0.5 wp=1 ngp=1 ; 8 fF, minimum devices

* half-step plate: EXCB in the search, VSS after it
XHINVN HALFB HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, small
XHINVP HALFB HALF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, small
XHNB BOTH HALFB EXCB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 8 fF of units
XHPB BOTH HALF EXCB VEXC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 8 fF of units
XHNS BOTH HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; passes 0 V alone

* ============================================================================
* Units on INP
* ============================================================================
* m copies of one unit; a bit's copies share one mismatch draw in simulation
XC5P INP BOT5 cap_cmim w=1.6u l=1.6u m=32 ; 32 Cu
XC4P INP BOT4 cap_cmim w=1.6u l=1.6u m=16 ; 16 Cu
XC3P INP BOT3 cap_cmim w=1.6u l=1.6u m=8  ; 8 Cu
XC2P INP BOT2 cap_cmim w=1.6u l=1.6u m=4  ; 4 Cu
XC1P INP BOT1 cap_cmim w=1.6u l=1.6u m=2  ; 2 Cu
XC0P INP BOT0 cap_cmim w=1.6u l=1.6u m=1  ; Cu
XCHP INP BOTH cap_cmim w=1.6u l=1.6u m=1  ; half-step unit

* ============================================================================
* Units on INN
* ============================================================================
XC5N INN BOT5 cap_cmim w=1.6u l=1.6u m=32 ; as INP
XC4N INN BOT4 cap_cmim w=1.6u l=1.6u m=16 ; as INP
XC3N INN BOT3 cap_cmim w=1.6u l=1.6u m=8  ; as INP
XC2N INN BOT2 cap_cmim w=1.6u l=1.6u m=4  ; as INP
XC1N INN BOT1 cap_cmim w=1.6u l=1.6u m=2  ; as INP
XC0N INN BOT0 cap_cmim w=1.6u l=1.6u m=1  ; as INP
XCHN INN BOTH cap_cmim w=1.6u l=1.6u m=1  ; as INP

* ============================================================================
* Wire loads
* ============================================================================
XWB5 BOT5 VSS cparasitic c=6f ; plate net across 64 units, about 60 um
XWB4 BOT4 VSS cparasitic c=4f ; 32 units
XWB3 BOT3 VSS cparasitic c=3f ; 16 units
.ends cmbal
