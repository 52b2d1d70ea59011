* ============================================================================
* cmcmp.spice   Clocked comparator of the output common mode
* ============================================================================
*
* S carries one 50 fF capacitor from each output, R two to VCM.  Both are tied
* to CMCREF outside the transfer (PHR, HOLD, or EN_BIAS low), so in a transfer
* S - R = k (output common mode - VCM), k = 2 Cc / (2 Cc + gates, junctions),
* about 0.74.  A PMOS-input StrongARM latch compares S with R while CLK is
* high and rests at VSS while CLK is low; a NOR latch holds the decision.
* DEC = 1: the output common mode was above VCM.  S and R are built alike, so
* the latch's kick at the start of a decision moves both by the same amount.
* No current flows once a decision is made or while resting.

.subckt cmcmp OUTP OUTN VCM CMCREF PHRB HOLD EN_BIAS CLK DEC VDD VSS

* ============================================================================
* Common-mode sense
* ============================================================================
XCSP S OUTP cap_cmim w=5.72u l=5.72u ; 50 fF, as the CMFB unit: k about 0.74
XCSN S OUTN cap_cmim w=5.72u l=5.72u ; 50 fF, as the CMFB unit
XCRP R VCM cap_cmim w=5.72u l=5.72u  ; copy of S's, so both take the same kick
XCRN R VCM cap_cmim w=5.72u l=5.72u  ; copy of S's

* RST = PHR | HOLD | !EN_BIAS: S and R on CMCREF outside the transfer
XHBN HOLDB HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; local inverter
XHBP HOLDB HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; local inverter
XRGNA RST PHRB RGM1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND3, series
XRGNB RGM1 HOLDB RGM2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND3, series
XRGNC RGM2 EN_BIAS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND3, series
XRGPA RST PHRB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NAND3
XRGPB RST HOLDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NAND3
XRGPC RST EN_BIAS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NAND3
XRBN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; local inverter
XRBP RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; local inverter
XRSN S RST CMCREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 60 ns of reset for 135 fF, minimum injection
XRSP S RSTB CMCREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries near CMCREF's 0.5-0.8 V
XRRN R RST CMCREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copy of S's
XRRP R RSTB CMCREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copy of S's

* ============================================================================
* Clock
* ============================================================================
XCKN CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the tail and four resets
XCKP CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the tail and four resets

* ============================================================================
* StrongARM latch, PMOS input
* ============================================================================
XTAIL TAIL CLKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; switch, the input pair sets the current
XINS DS S TAIL VDD sg13_lv_pmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 3 um2: 1.3 mV offset sigma a device
XINR DR R TAIL VDD sg13_lv_pmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 3 um2: 1.3 mV offset sigma a device
XXPS OS OR DS VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cross pair
XXPR OR OS DR VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cross pair
XXNS OS OR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cross pair
XXNR OR OS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cross pair
XRDS DS CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; rest
XRDR DR CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; rest
XROS OS CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; rest
XROR OR CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; rest

* ============================================================================
* NOR latch and output
* ============================================================================
* Q = NOR(OS, QB, CLR), QB = NOR(OR, Q): OR high (R below S) sets Q, OS high
* (S below R) clears it; both low hold.  CLR = HOLD | !EN_BIAS clears it in the
* start-up hold and the off state, so that every static state has one solution.
XCLNA CLR HOLDB CLM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND2, series
XCLNB CLM EN_BIAS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND2, series
XCLPA CLR HOLDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NAND2
XCLPB CLR EN_BIAS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NAND2
XQNA Q OS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; latch
XQNB Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; latch
XQNC Q CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clear
XQPA QS OS VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; latch, three in series
XQPB QT QB QS VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; latch, three in series
XQPC Q CLR QT VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; latch, three in series
XBNA QB OR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; latch
XBNB QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; latch
XBPA BS OR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; latch
XBPB QB Q BS VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; latch
XONA DEC QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the route to the sequencer
XOPA DEC QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the route to the sequencer

* ============================================================================
* Wire loads
* ============================================================================
XWTAIL TAIL VSS cparasitic c=1f
XWOS OS VSS cparasitic c=1f
XWOR OR VSS cparasitic c=1f
.ends cmcmp
