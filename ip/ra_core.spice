* ============================================================================
* ra_core.spice   Ring amplifier with replica deadzone regulation
* ============================================================================
*
* Junction areas: single-finger devices as = ad = w*0.34u, ps = pd = 2*(w+0.34u);
* multi-finger devices (even ng) share drains, as = ad = w*0.19u, ps = pd = w+2*ng*0.19u.
*
* Both stage-2 drivers take stage 1's output on an NMOS of stage 1's length,
* degenerated, so their currents follow stage 1's, which IBIAS fixes.
* The replica trims each driver with one PMOS current (VCTRLP, VCTRLN) so that
* the stage-3 gates sit at the voltages of stage-3 copies carrying Iq.

* ============================================================================
* ringamp   one pseudo-differential three-stage ring amplifier
* ============================================================================
.subckt ringamp INP INN OUTP OUTN CMC VBP VCTRLP VCTRLN AZ AZB EN_AMP EN_AMPB
+ VDD VSS VDDOP VDDON VSSO

* ---- stage 1 shared tail ---------------------------------------------------
XMT1 TAIL VBP VDD VDD sg13_lv_pmos w=48u l=0.5u ng=8 as=9.12p ad=9.12p ps=51.0u pd=51.0u  ; 24 units of 5 uA
XMT2 TAIL CMC VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; 4 units at CMC, the CM control

* ---- half P ----------------------------------------------------------------
XMP1P X1P INP TAIL TAIL sg13_lv_pmos w=96u l=0.13u ng=16 as=18.2p ad=18.2p ps=102u pd=102u  ; gm/ID 20 by the tables at 70 uA (1.8 mS at the 86 uA simulated), bulk on the tail for headroom
XMN1P X1P INP VSS VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=9.12p ad=9.12p ps=51.0u pd=51.0u  ; gm/ID 20 by the tables at 70 uA (1.8 mS simulated), A1 about 17
XAZNP INP AZ X1P VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; auto-zero, tau 1.4 ns set by gm1
XAZPP INP AZB X1P VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; auto-zero, p side

XMNAP GPP X1P SNAP VSS sg13_lv_nmos w=14u l=0.13u ng=2 as=2.66p ad=2.66p ps=14.8u pd=14.8u  ; input, about 12 uA at tt: 0.55 V across the load before the trim
XRSNAP SNAP VSS VSS rhigh w=0.5u l=0.9u  ; 3 kohm degeneration: A2 near 5, less DIBL spread
XRLAP VDD GPP VSS rhigh w=0.5u l=14u  ; 46 kohm: covers the stage-3 PMOS gate drive at every corner
XMKAP GPP VCTRLP VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; trim, off at the top of EA_P's range
XMNBP GNP X1P SNBP VSS sg13_lv_nmos w=14u l=0.13u ng=2 as=2.66p ad=2.66p ps=14.8u pd=14.8u  ; input, about 9 uA at tt, which the source carries on top of the load current
XRSNBP SNBP VSS VSS rhigh w=0.5u l=1.2u  ; 4 kohm degeneration
XRLBP GNP VSS VSS rhigh w=0.5u l=10.7u  ; 35 kohm: the NMOS gate rises to about 0.6 V at tt when the input lets go
XMKBP GNP VCTRLN VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; source, about 17 uA at tt

XMP3P OUTP GPP VDDOP VDDOP sg13_lv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; gm/ID about 20 at Iq, 210 uA at full drive
XMN3P OUTP GNP VSSO VSS sg13_lv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; gm/ID about 20 at Iq, 70 uA with its gate at 0.6 V

XOFPP GPP AZB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; stage 3 off in reset
XOEPP GPP EN_AMP VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; stage 3 off when disabled
XOFNP GNP AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; stage 3 off in reset
XOENP GNP EN_AMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; stage 3 off when disabled

* ---- half N ----------------------------------------------------------------
XMP1N X1N INN TAIL TAIL sg13_lv_pmos w=96u l=0.13u ng=16 as=18.2p ad=18.2p ps=102u pd=102u  ; as half P
XMN1N X1N INN VSS VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=9.12p ad=9.12p ps=51.0u pd=51.0u  ; as half P
XAZNN INN AZ X1N VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as half P
XAZPN INN AZB X1N VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as half P

XMNAN GPN X1N SNAN VSS sg13_lv_nmos w=14u l=0.13u ng=2 as=2.66p ad=2.66p ps=14.8u pd=14.8u  ; as half P
XRSNAN SNAN VSS VSS rhigh w=0.5u l=0.9u  ; as half P
XRLAN VDD GPN VSS rhigh w=0.5u l=14u  ; as half P
XMKAN GPN VCTRLP VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as half P
XMNBN GNN X1N SNBN VSS sg13_lv_nmos w=14u l=0.13u ng=2 as=2.66p ad=2.66p ps=14.8u pd=14.8u  ; as half P
XRSNBN SNBN VSS VSS rhigh w=0.5u l=1.2u  ; as half P
XRLBN GNN VSS VSS rhigh w=0.5u l=10.7u  ; as half P
XMKBN GNN VCTRLN VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as half P

XMP3N OUTN GPN VDDON VDDON sg13_lv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as half P
XMN3N OUTN GNN VSSO VSS sg13_lv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as half P

XOFPN GPN AZB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as half P
XOEPN GPN EN_AMP VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as half P
XOFNN GNN AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as half P
XOENN GNN EN_AMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as half P

* ---- wire loads ------------------------------------------------------------
XWTL TAIL VSS cparasitic c=10f
XWX1P X1P VSS cparasitic c=5f
XWX1N X1N VSS cparasitic c=5f
XWGPP GPP VSS cparasitic c=3f
XWGPN GPN VSS cparasitic c=3f
XWGNP GNP VSS cparasitic c=3f
XWGNN GNN VSS cparasitic c=3f
.ends ringamp

* ============================================================================
* dzreg   bias mirrors, stage 1-2 replica, two error amplifiers
* ============================================================================
.subckt dzreg IBIAS EN_BIAS VBP EAPOUT EANOUT VCTRLP VCTRLN VDD VSS

* ---- enable ----------------------------------------------------------------
XENP ENB EN_BIAS VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; local inverter
XENN ENB EN_BIAS VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; local inverter

* ---- IBIAS mirrors ---------------------------------------------------------
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 5 uA reference diode
XMB1 VBP IBIAS VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 uA into the PMOS diode
XMB2 VBP VBP VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 tail units, sets VBP and CMCREF
XMB3 NREF IBIAS VSS VSS sg13_lv_nmos w=0.4u l=1u as=0.14p ad=0.14p ps=1.48u pd=1.48u  ; 1 uA by ratio, the PMOS Iq reference; 1.15 uA simulated at tt, narrow-width and VDS errors move it over the corners
XMB4 VGNREF VBP VDD VDD sg13_lv_pmos w=0.4u l=0.5u as=0.14p ad=0.14p ps=1.48u pd=1.48u  ; 1 uA by ratio, the NMOS Iq reference; 1.55 uA simulated at tt, as XMB3
XMB5 EAPT IBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 5 uA tail, EA_P
XMB6 EANT IBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 5 uA tail, EA_N

XOFB0 IBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; mirrors off
XOFB1 VBP EN_BIAS VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; tails off

* ---- Iq references: stage-3 copies at Iq ------------------------------------
XMQP NREF NREF VDD VDD sg13_lv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; stage-3 PMOS copy, VGP reference
XMQN VGNREF VGNREF VSS VSS sg13_lv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stage-3 NMOS copy, VGN reference

* ---- stage-1 replica, never switched --------------------------------------
XRT1 RTAIL VBP VDD VDD sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.7u pd=12.7u  ; 3 units: an eighth of the shared tail, a quarter of one half
XRT2 RTAIL VBP VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half a unit: the CMC device's share at its bias
XRP1 XREF XREF RTAIL RTAIL sg13_lv_pmos w=24u l=0.13u ng=4 as=4.56p ad=4.56p ps=25.5u pd=25.5u  ; a quarter of one stage-1 half
XRN1 XREF XREF VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=2.28p ad=2.28p ps=12.8u pd=12.8u  ; a quarter of one stage-1 half

* ---- stage-2 replica, K = 1 ------------------------------------------------
XRNA GPR XREF SNA VSS sg13_lv_nmos w=14u l=0.13u ng=2 as=2.66p ad=2.66p ps=14.8u pd=14.8u  ; copy of the core
XRSNA SNA VSS VSS rhigh w=0.5u l=0.9u  ; copy of the core
XRRA VDD GPR VSS rhigh w=0.5u l=14u  ; copy of the core
XRKA GPR VCTRLP VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; copy of the core
XRNB GNR XREF SNB VSS sg13_lv_nmos w=14u l=0.13u ng=2 as=2.66p ad=2.66p ps=14.8u pd=14.8u  ; copy of the core
XRSNB SNB VSS VSS rhigh w=0.5u l=1.2u  ; copy of the core
XRRB GNR VSS VSS rhigh w=0.5u l=10.7u  ; copy of the core
XRKB GNR VCTRLN VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; copy of the core

* ---- EA_P: EAPOUT = A (GPR - VGP reference), drives VCTRLP -----------------
XEP1 EPD GPR EAPT VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input pair, low offset
XEP2 EAPOUT NREF EAPT VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input pair, low offset
XEP3 EPD EPD VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror load
XEP4 EAPOUT EPD VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror load

* ---- EA_N: EANOUT = A (GNR - VGN reference), drives VCTRLN -----------------
* Both inputs sit near 0.3 V; PMOS followers move them up for an NMOS pair.
XENF1 VSS GNR ENS1 VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=3.04p ad=3.04p ps=16.8u pd=16.8u  ; level shift in weak inversion, room at 1.08 V
XENF2 VSS VGNREF ENS2 VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=3.04p ad=3.04p ps=16.8u pd=16.8u  ; level shift in weak inversion, room at 1.08 V
XENB1 ENS1 VBP VDD VDD sg13_lv_pmos w=0.4u l=0.5u as=0.14p ad=0.14p ps=1.48u pd=1.48u  ; follower bias, 1 uA by ratio
XENB2 ENS2 VBP VDD VDD sg13_lv_pmos w=0.4u l=0.5u as=0.14p ad=0.14p ps=1.48u pd=1.48u  ; follower bias, 1 uA by ratio
XEN1 END ENS1 EANT VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input pair, low offset
XEN2 EANOUT ENS2 EANT VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input pair, low offset
XEN3 END END VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror load
XEN4 EANOUT END VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror load

* ---- VCTRL decoupling and park-off ----------------------------------------
XCDP VDD VCTRLP VDD VDD sg13_lv_pmos w=20u l=10u as=6.8p ad=6.8p ps=40.7u pd=40.7u  ; MOS cap, 2.2 pF simulated at 0.6-0.7 V, dominant pole
XCDN VDD VCTRLN VDD VDD sg13_lv_pmos w=20u l=10u as=6.8p ad=6.8p ps=40.7u pd=40.7u  ; MOS cap, as XCDP
XPKP VCTRLP EN_BIAS VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; park: trims off
XPKN VCTRLN EN_BIAS VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; park: NMOS-gate source off
.ends dzreg

* ============================================================================
* ra_core   ring amplifier and its regulation
* ============================================================================
.subckt ra_core INP INN OUTP OUTN CMC CMCREF IBIAS EN_BIAS EN_AMP AZ AZB
+ VDD VSS VDDOP VDDON VSSO
XAMPEN EN_AMPB EN_AMP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; local inverter
XAMPEN2 EN_AMPB EN_AMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; local inverter
XAMP INP INN OUTP OUTN CMC CMCREF VCTRLP VCTRLN AZ AZB EN_AMP EN_AMPB VDD VSS VDDOP VDDON VSSO ringamp
XREG IBIAS EN_BIAS CMCREF VCTRLP VCTRLN VCTRLP VCTRLN VDD VSS dzreg
XWCP VCTRLP VSS cparasitic c=10f
XWCN VCTRLN VSS cparasitic c=10f
XWBP CMCREF VSS cparasitic c=10f
.ends ra_core
