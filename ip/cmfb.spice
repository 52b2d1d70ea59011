* ============================================================================
* cmfb.spice   Switched-capacitor common-mode feedback
* ============================================================================
*
* Cs from each output to CMC stays connected.  While PHR or HOLD is high each
* Cr is charged to VCM - CMCREF; otherwise it sits in parallel with its Cs, so
* the charge on Cs converges to VCM - CMCREF and CMC equals CMCREF with the
* outputs at VCM.  HOLD also ties CMC to CMCREF.  Cs = Cr = 50 fF, one unit
* each: 100 fF on each output.  With 80 fF of amplifier gates on CMC and about
* 20 fF of junctions, CMC follows 0.64-0.69 of the output common mode, and a
* Cs error shrinks to 0.6 of itself each frame.  Top plates face CMC/CMCREF.

.subckt cmfb OUTP OUTN VCM CMC CMCREF PHR PHRB HOLD EN_BIAS VDD VSS

* ============================================================================
* Phase logic
* ============================================================================
XHOLDP HOLDB HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; HOLD changes once at start-up, a small inverter
XHOLDN HOLDB HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; HOLD changes once at start-up, a small inverter

* REFRESH = PHR | HOLD from the complements, TRANSFER = its inverse; one gate
* each, so both edges leave together
XNREFRESHA REFRESH PHRB REFRESH_STACK VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, falls with the NOR rise
XNREFRESHB REFRESH_STACK HOLDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, falls with the NOR rise
XPREFRESHA REFRESH PHRB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 40 fF of TG gates in about 0.1 ns
XPREFRESHB REFRESH HOLDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 40 fF of TG gates in about 0.1 ns
XNTRANSFERA TRANSFER PHR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 40 fF of TG gates in about 0.1 ns
XNTRANSFERB TRANSFER HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 40 fF of TG gates in about 0.1 ns
XPTRANSFERA TRANSFER PHR TRANSFER_STACK VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair, rises with the NAND fall
XPTRANSFERB TRANSFER_STACK HOLD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair, rises with the NAND fall

* ============================================================================
* Capacitors
* ============================================================================
XCSP CMC OUTP cap_cmim w=5.72u l=5.72u ; Cs 50 fF, sets the coupling with Cr
XCSN CMC OUTN cap_cmim w=5.72u l=5.72u ; Cs 50 fF, sets the coupling with Cr
XCRP CRP_TOP CRP_BOTTOM cap_cmim w=5.72u l=5.72u ; Cr = Cs, half the error per refresh
XCRN CRN_TOP CRN_BOTTOM cap_cmim w=5.72u l=5.72u ; Cr = Cs, half the error per refresh

* ============================================================================
* Refresh capacitor switches, P side
* ============================================================================
* to VCM and CMCREF in refresh
XNRPVCM CRP_BOTTOM REFRESH VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 33 kohm worst at ss, tau 1.6 ns on Cr
XPRPVCM CRP_BOTTOM TRANSFER VCM VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; carries near 0.6 V at ss
XNRPREF CRP_TOP REFRESH CMCREF VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half size, its junctions join CMC in transfer
XPRPREF CRP_TOP TRANSFER CMCREF VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; refresh has 55 ns, carries near 0.6-0.8 V
* to OUTP and CMC in transfer
XNRPOUT CRP_BOTTOM TRANSFER OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Cr joins Cs within 2 ns at ss
XPRPOUT CRP_BOTTOM REFRESH OUTP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; carries above 0.6 V
XNRPCMC CRP_TOP TRANSFER CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half size, its junctions load CMC
XPRPCMC CRP_TOP REFRESH CMC VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half size, its junctions load CMC

* ============================================================================
* Refresh capacitor switches, N side
* ============================================================================
* to VCM and CMCREF in refresh
XNRNVCM CRN_BOTTOM REFRESH VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the P side
XPRNVCM CRN_BOTTOM TRANSFER VCM VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of the P side
XNRNREF CRN_TOP REFRESH CMCREF VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the P side
XPRNREF CRN_TOP TRANSFER CMCREF VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the P side
* to OUTN and CMC in transfer
XNRNOUT CRN_BOTTOM TRANSFER OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the P side
XPRNOUT CRN_BOTTOM REFRESH OUTN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of the P side
XNRNCMC CRN_TOP TRANSFER CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the P side
XPRNCMC CRN_TOP REFRESH CMC VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the P side

* ============================================================================
* Start-up hold
* ============================================================================
XNHOLD CMC HOLD CMCREF VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; hold lasts microseconds, minimum load on CMC
XPHOLD CMC HOLDB CMCREF VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; carries at CMCREF near 0.6-0.8 V

* ============================================================================
* Off state
* ============================================================================
* With EN_BIAS low nothing else holds CMC (HOLD and PHR are low, the outputs
* float), so it is parked at VDD, where the tail device it drives is off.
XPARK CMC EN_BIAS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum load on CMC

.ends cmfb
