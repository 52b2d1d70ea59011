* ============================================================================
* excite.spice   Matched excitation muxes for EXC and EXCB
* ============================================================================
*
* PHX = 1 (transfer): EXC = VEXC, EXCB = VSS.  PHX = 0 (reset): EXC = VSS,
* EXCB = VEXC.  Both muxes are identical, and the 200 fF dummy on EXCB matches
* the EXC pad, so each edge sees about 2.2 pF.
*
* The rise is PMOS-driven at |VGS| = VEXC while the fall is NMOS-driven at
* VGS = VDD, so their ratio moves by about 30 % from tt to ss on transistors
* alone.  The rppd resistor in each output sets most of the edge, leaving the
* transistors a share small enough to track.  Every PMOS well sits on VEXC,
* because both outputs reach VEXC while VDD may be 1.08 V.

.subckt excite VEXC PHX PHXB EXC EXCB VDD VSS

* ============================================================================
* EXC mux
* ============================================================================
* pull-up
XPUPEXC VEXC PHXB EXC_MUX VEXC sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; rise equal to fall at ss and ff, 5 um fingers
XNUPEXC VEXC PHX EXC_MUX VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; completes the TG, edge set by the PMOS
* pull-down
XNDNEXC EXC_MUX PHXB VSS VSS sg13_lv_nmos w=13u l=0.13u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u ; fall equal to rise at ss and ff
XPDNEXC EXC_MUX PHX VSS VEXC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; completes the TG, edge set by the NMOS
* edge resistor
XREXC EXC_MUX EXC VSS rppd w=8u l=9u ; about 300 ohm sets the edge, 8 um for 4 mA peaks

* ============================================================================
* EXCB mux
* ============================================================================
* pull-up
XPUPEXCB VEXC PHX EXCB_MUX VEXC sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; copy of the EXC pull-up
XNUPEXCB VEXC PHXB EXCB_MUX VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the EXC pull-up
* pull-down
XNDNEXCB EXCB_MUX PHX VSS VSS sg13_lv_nmos w=13u l=0.13u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u ; copy of the EXC pull-down
XPDNEXCB EXCB_MUX PHXB VSS VEXC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the EXC pull-down
* edge resistor
XREXCB EXCB_MUX EXCB VSS rppd w=8u l=9u ; copy of the EXC resistor

* ============================================================================
* Load dummy
* ============================================================================
XCDUMMY EXCB VSS cap_cmim w=11.495u l=11.495u ; 200 fF unit of caps, matches the EXC pad

.ends excite
