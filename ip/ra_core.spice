* ============================================================================
* ra_core.spice   Ring amplifier with replica and per-side deadzone regulation
* ============================================================================
*
* Junction areas: single-finger devices as = ad = w*0.34u, ps = pd = 2*(w+0.34u);
* multi-finger devices (even ng) share drains, as = ad = w*0.19u, ps = pd = w+2*ng*0.19u.
*
* The core is drawn (layout/ra_core.py); its extraction brings the wiring,
* so these subcircuits carry no wire loads.
*
* The replica loop (dzreg) sets the stage-2 drivers of both sides through
* VCTRLP and VCTRLN. Each side's trim (dztrim) then sets its own deadzone
* width while the side is in reset or hold, and holds it through the transfer.

* ============================================================================
* ringamp   both sides: stages 1 to 3 and the trim steering
* ============================================================================
.subckt ringamp INP INN OUTP OUTN CMC VBP VCTRLP VCTRLN VHP VHN GPP GNP GPN GNN
+ AZ AZB EN_AMP EN_AMPB VDD VSS VDDOP VDDON VSSO

* ---- stage 1 shared tail ---------------------------------------------------
XMT1   TAIL VBP VDD VDD     sg13_lv_pmos w=48u l=0.5u ng=8   as=9.12p ad=9.12p ps=51.04u pd=51.04u      ; 24 units of 5 uA
XMT2   TAIL CMC VDD VDD     sg13_lv_pmos w=8u l=0.5u ng=2    as=1.52p ad=1.52p ps=8.76u pd=8.76u        ; 4 units at CMC, the CM control

* ---- side P ------------------------------------------------------------------
XMP1P  X1P INP TAIL TAIL    sg13_lv_pmos w=96u l=0.13u ng=16 as=18.24p ad=18.24p ps=102.08u pd=102.08u  ; gm/ID 20 at 70 uA by the tables (21.9 simulated), bulk on the tail for headroom
XMN1P  X1P INP VSS VSS      sg13_lv_nmos w=48u l=0.13u ng=8  as=9.12p ad=9.12p ps=51.04u pd=51.04u      ; gm/ID 20 at 70 uA by the tables (21.6 simulated), A1 about 17
XAZNP  INP AZ X1P VSS       sg13_lv_nmos w=8u l=0.13u        as=2.72p ad=2.72p ps=16.68u pd=16.68u      ; auto-zero, NMOS: 7 uV left after a 60 ns reset at ss, where the PMOS barely conducts
XAZPP  INP AZB X1P VDD      sg13_lv_pmos w=4u l=0.13u        as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; auto-zero, PMOS: conducts at tt and ff

XDRVAP GPP X1P SDRVAP VSS   sg13_lv_nmos w=14u l=0.13u ng=2  as=2.66p ad=2.66p ps=14.76u pd=14.76u      ; stage 1's length: its current follows stage 1
XRDGAP SDRVAP VSS VSS       rhigh        w=1u l=2.1u                                                    ; 3.3 kohm degeneration
XCDGAP VDD SDRVAP VDD VDD   sg13_lv_pmos w=16u l=4u ng=2 as=3.04p ad=3.04p ps=16.76u pd=16.76u      ; 0.78 pF bypass: a zero near 62 MHz, phase lead at the crossover (twice 0.39 pF; three times lost margin cold)
XRLDAP VDD GPP VSS          rppd         w=0.5u l=9.35u b=9                                             ; 51 kohm in ten stripes: rppd (+-10 %, not rhigh's 2.1x over the corners), as the reference's rising quarter; high enough that the coarse source conducts at ss
XKAP   GPP VCTRLP VDD VDD   sg13_lv_pmos w=4u l=0.5u ng=2    as=0.76p ad=0.76p ps=4.76u pd=4.76u        ; coarse source from the replica loop
XDRVBP GNP X1P SDRVBP VSS   sg13_lv_nmos w=28u l=0.13u ng=4  as=5.32p ad=5.32p ps=29.52u pd=29.52u      ; twice driver A on half its load: the NMOS-gate pole doubles, the drive and A2 stay
XRDGBP SDRVBP VSS VSS       rhigh        w=2u l=2.1u                                                    ; 1.6 kohm, driver A's ratio
XCDGBP VDD SDRVBP VDD VDD   sg13_lv_pmos w=32u l=4u ng=4 as=6.08p ad=6.08p ps=33.52u pd=33.52u      ; 1.56 pF bypass: the same zero
XRLDBP GNP VSS VSS          rppd         w=0.5u l=8.31u b=3                                             ; 18 kohm in four stripes, half driver A's old load: with the doubled driver the gain stays, the pole doubles
XKBP   GNP VCTRLN VDD VDD   sg13_lv_pmos w=32u l=0.5u ng=4   as=6.08p ad=6.08p ps=33.52u pd=33.52u      ; coarse source: the driver's current plus the load's

XTAP   GPP VHP STAP VSS     sg13_lv_nmos w=2u l=4u ng=2      as=0.38p ad=0.38p ps=2.76u pd=2.76u        ; trim, four units in two 1 um fingers: sinks from the PMOS gate as VH rises
XRTAP  STAP VSS VSS         rhigh        w=0.5u l=10.125u                                               ; 33 kohm: sets the trim's gain; rhigh against rppd loads, so the trim's range at the gates moves as R(rppd)/R(rhigh), about -21 % at ss and +40 % at ff by the sheet values
XTBP   TBP VHP STBP VSS     sg13_lv_nmos w=2u l=4u ng=2      as=0.38p ad=0.38p ps=2.76u pd=2.76u        ; trim: the same current, mirrored
XRTBP  STBP VSS VSS         rhigh        w=0.5u l=10.125u
XTBDP  TBP TBP VDD VDD      sg13_lv_pmos w=4u l=2u           as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTBOP  GNP TBP VDD VDD      sg13_lv_pmos w=4u l=2u           as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; into the NMOS gate as VH rises

XMP3P  OUTP GPP VDDOP VDDOP sg13_lv_pmos w=1u l=0.45u        as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; gm/ID 13 at Iq: narrow, for the stage-2 pole
XMN3P  OUTP GNP VSSO VSS    sg13_lv_nmos w=6u l=0.4u         as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; 4/0.6 um's gate area, shorter: more pull-down at the NMOS-gate ceiling
XOEPP  GPP EN_AMP VDD VDD   sg13_lv_pmos w=0.5u l=0.13u      as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; stage 3 off when disabled
XOENP  GNP EN_AMPB VSS VSS  sg13_lv_nmos w=0.5u l=0.13u      as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; stage 3 off when disabled

* ---- side N ------------------------------------------------------------------
XMP1N  X1N INN TAIL TAIL    sg13_lv_pmos w=96u l=0.13u ng=16 as=18.24p ad=18.24p ps=102.08u pd=102.08u  ; as side P
XMN1N  X1N INN VSS VSS      sg13_lv_nmos w=48u l=0.13u ng=8  as=9.12p ad=9.12p ps=51.04u pd=51.04u      ; as side P
XAZNN  INN AZ X1N VSS       sg13_lv_nmos w=8u l=0.13u        as=2.72p ad=2.72p ps=16.68u pd=16.68u      ; as side P
XAZPN  INN AZB X1N VDD      sg13_lv_pmos w=4u l=0.13u        as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; as side P

XDRVAN GPN X1N SDRVAN VSS   sg13_lv_nmos w=14u l=0.13u ng=2  as=2.66p ad=2.66p ps=14.76u pd=14.76u      ; as side P
XRDGAN SDRVAN VSS VSS       rhigh        w=1u l=2.1u                                                    ; as side P
XCDGAN VDD SDRVAN VDD VDD   sg13_lv_pmos w=16u l=4u ng=2 as=3.04p ad=3.04p ps=16.76u pd=16.76u      ; as side P
XRLDAN VDD GPN VSS          rppd         w=0.5u l=9.35u b=9                                             ; as side P
XKAN   GPN VCTRLP VDD VDD   sg13_lv_pmos w=4u l=0.5u ng=2    as=0.76p ad=0.76p ps=4.76u pd=4.76u        ; as side P
XDRVBN GNN X1N SDRVBN VSS   sg13_lv_nmos w=28u l=0.13u ng=4  as=5.32p ad=5.32p ps=29.52u pd=29.52u      ; as side P
XRDGBN SDRVBN VSS VSS       rhigh        w=2u l=2.1u                                                    ; as side P
XCDGBN VDD SDRVBN VDD VDD   sg13_lv_pmos w=32u l=4u ng=4 as=6.08p ad=6.08p ps=33.52u pd=33.52u      ; as side P
XRLDBN GNN VSS VSS          rppd         w=0.5u l=8.31u b=3                                             ; as side P
XKBN   GNN VCTRLN VDD VDD   sg13_lv_pmos w=32u l=0.5u ng=4   as=6.08p ad=6.08p ps=33.52u pd=33.52u      ; as side P

XTAN   GPN VHN STAN VSS     sg13_lv_nmos w=2u l=4u ng=2      as=0.38p ad=0.38p ps=2.76u pd=2.76u        ; as side P
XRTAN  STAN VSS VSS         rhigh        w=0.5u l=10.125u                                               ; as side P
XTBN   TBN VHN STBN VSS     sg13_lv_nmos w=2u l=4u ng=2      as=0.38p ad=0.38p ps=2.76u pd=2.76u        ; as side P
XRTBN  STBN VSS VSS         rhigh        w=0.5u l=10.125u                                               ; as side P
XTBDN  TBN TBN VDD VDD      sg13_lv_pmos w=4u l=2u           as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; as side P
XTBON  GNN TBN VDD VDD      sg13_lv_pmos w=4u l=2u           as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; as side P

XMP3N  OUTN GPN VDDON VDDON sg13_lv_pmos w=1u l=0.45u        as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; as side P
XMN3N  OUTN GNN VSSO VSS    sg13_lv_nmos w=6u l=0.4u         as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; as side P
XOEPN  GPN EN_AMP VDD VDD   sg13_lv_pmos w=0.5u l=0.13u      as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; as side P
XOENN  GNN EN_AMPB VSS VSS  sg13_lv_nmos w=0.5u l=0.13u      as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; as side P

.ends ringamp

* ============================================================================
* dztrim   deadzone trim of one side: sampled sensing and integrator
* ============================================================================
* VH falls while (VGN - VGNREF) - (VGP - VGPREF) is positive, which widens
* the deadzone through the steering pair in ringamp.
.subckt dztrim GP GN VGPREF VGNREF SAMPLE SAMPLEB PRS PRSB VHPRE VBP VBN VH EN_AMPB VDD VSS

* ---- sampling switches, equal on both inputs of each pair -------------------
XSGPN GPS SAMPLE GP VSS       sg13_lv_nmos w=0.5u l=0.13u    as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; PMOS gate
XSGPP GPS SAMPLEB GP VDD      sg13_lv_pmos w=0.5u l=0.13u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSRPN GPRS SAMPLE VGPREF VSS  sg13_lv_nmos w=0.5u l=0.13u    as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; its reference, same charge
XSRPP GPRS SAMPLEB VGPREF VDD sg13_lv_pmos w=0.5u l=0.13u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSGN  GNS SAMPLE GN VSS       sg13_lv_nmos w=0.5u l=0.13u    as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; NMOS gate
XSRN  GNRS SAMPLE VGNREF VSS  sg13_lv_nmos w=0.5u l=0.13u    as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; its reference, same charge

* ---- PMOS-gate pair, NMOS inputs --------------------------------------------
XPG   SUMB GPS TAILP VSS      sg13_lv_nmos w=8u l=2u         as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; offset 1 mV
XPR   SUMA GPRS TAILP VSS     sg13_lv_nmos w=8u l=2u         as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; offset 1 mV
XPT   TAILP VBN VSS VSS       sg13_lv_nmos w=1u l=8u         as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 0.8 uA tail

* ---- NMOS-gate pair, PMOS inputs --------------------------------------------
XNG   FOLDB GNS TAILN TAILN   sg13_lv_pmos w=8u l=2u         as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; offset 0.5 mV
XNR   FOLDA GNRS TAILN TAILN  sg13_lv_pmos w=8u l=2u         as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; offset 0.5 mV
XNT   TAILN VBP VDD VDD       sg13_lv_pmos w=1u l=1.6u       as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 1.1 uA tail

* ---- current summing: B raises VH, A lowers it ------------------------------
XFA   FOLDA FOLDA VSS VSS     sg13_lv_nmos w=1u l=2u         as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; fold diode
XFB   FOLDB FOLDB VSS VSS     sg13_lv_nmos w=1u l=2u         as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; fold diode
XFAC  SUMA FOLDA VSS VSS      sg13_lv_nmos w=1u l=2u         as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; fold copy into A
XFBC  SUMB FOLDB VSS VSS      sg13_lv_nmos w=1u l=2u         as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; fold copy into B
XLA   SUMA SUMA VDD VDD       sg13_lv_pmos w=2u l=1u         as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; sum diode A, weak inversion for the pair below
XLB   SUMB SUMB LBS VDD       sg13_lv_pmos w=2u l=1u         as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; sum diode B
XHRP  LBS VSS VDD VDD         sg13_lv_pmos w=0.5u l=0.13u    as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; always on, as XHSP: B's mirror stays 1:1
XOA   MIRA SUMA VDD VDD       sg13_lv_pmos w=2u l=1u         as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; A into the return mirror
XMA   MIRA MIRA SMA VSS       sg13_lv_nmos w=0.5u l=4u       as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; return mirror: one trim unit, so VH sits at MIRA mid-range
XHRN  SMA VDD SMAR VSS        sg13_lv_nmos w=0.5u l=0.13u    as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; always on, as XHSN
XRMA  SMAR VSS VSS            rhigh        w=0.5u l=40.5u                                           ; a trim unit's degeneration

* ---- output into the hold capacitor, only while sampling -------------------
* Each hold switch sits at its output device's source, so outside sampling
* only that source's few fF, and no switched node, meet VH; the mirrors'
* diodes keep their operating points.
XOB   VH SUMB OBS VDD         sg13_lv_pmos w=2u l=1u         as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; B sources into VH
XHSP  OBS SAMPLEB VDD VDD     sg13_lv_pmos w=0.5u l=0.13u    as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; hold switch: small, for a small source node
XMAC  VH MIRA SMAC VSS        sg13_lv_nmos w=0.5u l=4u       as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; A sinks from VH
XHSN  SMAC SAMPLE SMACR VSS   sg13_lv_nmos w=0.5u l=0.13u    as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; hold switch, above the degeneration
XRMAC SMACR VSS VSS           rhigh        w=0.5u l=40.5u
XCH   VDD VH VDD VDD          sg13_lv_pmos w=20u l=6.5u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u    ; hold, 1.5 pF: trim loops cross at 0.5-2.3 MHz

* ---- off state: wide deadzone ----------------------------------------------
XOFH  VH EN_AMPB VSS VSS      sg13_lv_nmos w=0.5u l=0.13u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- preset: VH to mid-range through the start-up reset -------------------
* The trims do not sample then; they start from mid-range at the hold instead
* of climbing from VSS at their slew rate.
XPSN  VH PRS VHPRE VSS        sg13_lv_nmos w=1u l=0.5u       as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; preset switch; L 0.5 um for low leakage onto VH while open (settle: the hold nodes move 0.6/1.1/1.0 mV at tt/ss/ff from the sampling instant to 400 ns)
XPSP  VH PRSB VHPRE VDD       sg13_lv_pmos w=2u l=0.5u       as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; PMOS half: mid-range reaches 0.7 V at ss, above the NMOS's reach
.ends dztrim

* ============================================================================
* dzreg   bias, references, replica and the two error amplifiers
* ============================================================================
.subckt dzreg IBIAS EN_BIAS PRSB VBP XREF VGPREF VGNREF EAPOUT EANOUT VCTRLP VCTRLN VHPRE VDD VSS

* ---- enable ----------------------------------------------------------------
XENP  ENB EN_BIAS VDD VDD    sg13_lv_pmos w=1u l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; local inverter
XENN  ENB EN_BIAS VSS VSS    sg13_lv_nmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; local inverter

* ---- VT = VDD/2, the reference drains and the cascode gates -----------------
XVTS  VTTOP ENB VDD VDD      sg13_lv_pmos w=1u l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRVT1 VTTOP VTM1 VSS         rhigh        w=0.5u l=12u b=15                                            ; 2.6 Mohm in all, 0.46 uA: VT feeds gates only; sixteen stripes each
XRVT2 VTM1 VT VSS            rhigh        w=0.5u l=12u b=15
XRVT3 VT VTM2 VSS            rhigh        w=0.5u l=12u b=15
XRVT4 VTM2 VSS VSS           rhigh        w=0.5u l=12u b=15
XVTO  VT ENB VSS VSS         sg13_lv_nmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u
XVTC  VSS VT VSS VSS         sg13_lv_nmos w=4u l=4u          as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; 0.19 pF

* ---- IBIAS mirror: unit 2/8 um at 1.67 uA, cascodes on VT -------------------
XB0A  NB0 IBIAS VSS VSS      sg13_lv_nmos w=2u l=8u          as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; three units take IBIAS
XB0B  NB0 IBIAS VSS VSS      sg13_lv_nmos w=2u l=8u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB0C  NB0 IBIAS VSS VSS      sg13_lv_nmos w=2u l=8u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB0CA IBIAS VT NB0 VSS       sg13_lv_nmos w=4u l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; cascodes, as at every output
XB0CB IBIAS VT NB0 VSS       sg13_lv_nmos w=4u l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB0CC IBIAS VT NB0 VSS       sg13_lv_nmos w=4u l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1A  VBP IBIAS VSS VSS      sg13_lv_nmos w=2u l=8u          as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; three units into the tail diode
XB1B  VBP IBIAS VSS VSS      sg13_lv_nmos w=2u l=8u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB1C  VBP IBIAS VSS VSS      sg13_lv_nmos w=2u l=8u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB2   VBP VBP VDD VDD        sg13_lv_pmos w=2u l=0.5u        as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; one tail unit, 5 uA by ratio (5.4 uA simulated)
XIRP  NIRP IBIAS VSS VSS     sg13_lv_nmos w=2u l=11.7u       as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; 1.46 units' length: 1.23 uA at tt (stab's operating point), the flat three quarters (Iq within 10 % at ss and ff)
XIRPC VGPREF VT NIRP VSS     sg13_lv_nmos w=4u l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIRD  NIRD IBIAS VSS VSS     sg13_lv_nmos w=2u l=11.7u       as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; the flat part into the PMOS mirror
XIRDC VPREF VT NIRD VSS      sg13_lv_nmos w=4u l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPRD  VPREF VPREF VDD VDD    sg13_lv_pmos w=4u l=4u          as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; PMOS unit diode
XIRN  QND VPREF VDD VDD      sg13_lv_pmos w=4u l=4u          as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; unit, the NMOS reference current
XOFB0 IBIAS ENB VSS VSS      sg13_lv_nmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; mirrors off
XOFB1 VBP EN_BIAS VDD VDD    sg13_lv_pmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; tails off
XOFB2 VPREF EN_BIAS VDD VDD  sg13_lv_pmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- rising part of both references: UT*ln(8)/R on rppd ------------------
XGPD  VGA VGA VDD VDD        sg13_lv_pmos w=16u l=1u ng=2    as=3.04p ad=3.04p ps=16.76u pd=16.76u        ; weak inversion at 0.44 uA; 16 um2: 0.6 mV of pair offset, 1 % of V(R)
XGPK  VGN VGA GS VDD         sg13_lv_pmos w=128u l=1u ng=16  as=24.32p ad=24.32p ps=134.08u pd=134.08u    ; K = 8 in 8 um fingers; bulk on VDD: V(R) near UT*ln(K), free of n
XGR   VDD GS VSS             rppd         w=0.5u l=10.12u b=23                                            ; 132 kohm, 0.44 uA at tt (a quarter of Iq); rppd, the stage-2 loads' material
XGNM  GMS VGN VSS VSS        sg13_lv_nmos w=2u l=16u         as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; the loop's 1:1 mirror, 2/16 like the rising part's copies XIRPT, XIRDT: 1 % sigma
XGNMC VGA VT GMS VSS         sg13_lv_nmos w=2u l=0.5u        as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; cascodes at the units' density: drains where NIRP's sit
XGND  GDS VGN VSS VSS        sg13_lv_nmos w=2u l=16u         as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; diode through its cascode: drain where the copies' sit
XGNDC VGN VT GDS VSS         sg13_lv_nmos w=2u l=0.5u        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIRPT NIRP VGN VSS VSS       sg13_lv_nmos w=2u l=16u         as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; the rising part of the PMOS reference, 0.44 uA at tt
XIRDT NIRD VGN VSS VSS       sg13_lv_nmos w=2u l=16u         as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; the rising part into the PMOS mirror
XGOFP VGA EN_BIAS VDD VDD    sg13_lv_pmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; generator off
XGOFN VGN ENB VSS VSS        sg13_lv_nmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGSPC GSK EN_BIAS VDD VDD    sg13_lv_pmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; start-up: GSK charged while off
XGST  VGA GSK GSE VSS        sg13_lv_nmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; pulls VGA down once enabled, until VGN rises
XGSTE GSE EN_BIAS VSS VSS    sg13_lv_nmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; no path from XGOFP while off
XGSK  GSK VGN VSS VSS        sg13_lv_nmos w=0.5u l=1u        as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; once running, holds GSK at VSS: no static current; long, for low leakage

* ---- references: stage-3 copies at 1.70 uA, drains where stage 3's sit -----
XQP   VGPREF VGPREF VDD VDD  sg13_lv_pmos w=1u l=0.45u       as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; stage-3 PMOS copy, diode
XQN   QND VGNREF VSS VSS     sg13_lv_nmos w=6u l=0.4u        as=2.04p ad=2.04p ps=12.68u pd=12.68u        ; stage-3 NMOS copy, drain held at VT
XQA1  QNM QND QNT VSS        sg13_lv_nmos w=4u l=1u          as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; pair holding QND at VT
XQA2  VDD VT QNT VSS         sg13_lv_nmos w=4u l=1u          as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQAT  QNT IBIAS VSS VSS      sg13_lv_nmos w=2u l=8u          as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; unit tail
XQM1  QNM QNM VDD VDD        sg13_lv_pmos w=2u l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQM2  VGNREF QNM VDD VDD     sg13_lv_pmos w=2u l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQD   VGNREF VGNREF VSS VSS  sg13_lv_nmos w=4u l=0.4u        as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; two thirds of a copy: half the tail at VT
XQC   VSS QND VSS VSS        sg13_lv_nmos w=10u l=6.5u       as=3.4p ad=3.4p ps=20.68u pd=20.68u          ; 0.76 pF, the loop's dominant pole
XOFQ1 VGNREF ENB VSS VSS     sg13_lv_nmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOFQ2 QND ENB VSS VSS        sg13_lv_nmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOFQ3 VGPREF EN_BIAS VDD VDD sg13_lv_pmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- stage-1 replica, never switched --------------------------------------
XRT1  RTAIL VBP VDD VDD      sg13_lv_pmos w=6u l=0.5u        as=2.04p ad=2.04p ps=12.68u pd=12.68u        ; 3 units: an eighth of the shared tail
XRT2  RTAIL VBP VDD VDD      sg13_lv_pmos w=1u l=0.5u        as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; half a unit: the CMC device's share
XRP1  XREF XREF RTAIL RTAIL  sg13_lv_pmos w=24u l=0.13u ng=4 as=4.56p ad=4.56p ps=25.52u pd=25.52u        ; a quarter of one stage-1 side
XRN1  XREF XREF VSS VSS      sg13_lv_nmos w=12u l=0.13u ng=2 as=2.28p ad=2.28p ps=12.76u pd=12.76u        ; a quarter of one stage-1 side

* ---- stage-2 replica at half scale: half the fingers, twice the resistors ---
XRDA  GPR XREF SRA VSS       sg13_lv_nmos w=7u l=0.13u       as=2.38p ad=2.38p ps=14.68u pd=14.68u        ; half of driver A
XRSA1 SRA SRA1 VSS           rhigh        w=1u l=2.1u                                                     ; two degeneration units
XRSA2 SRA1 VSS VSS           rhigh        w=1u l=2.1u
XRLA1 VDD GRA1 VSS           rppd         w=0.5u l=9.35u b=9                                             ; two load units
XRLA2 GRA1 GPR VSS           rppd         w=0.5u l=9.35u b=9
XRKA  GPR VCTRLP VDD VDD     sg13_lv_pmos w=2u l=0.5u        as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; one of the two coarse units
XRTA  GPR VHMID SRTA VSS     sg13_lv_nmos w=1u l=4u          as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; half the trim units, one 1 um finger, at mid-range
XRRTA SRTA VSS VSS           rhigh        w=0.5u l=20.25u
XRDB  GNR XREF SRB VSS       sg13_lv_nmos w=14u l=0.13u ng=2 as=2.66p ad=2.66p ps=14.76u pd=14.76u        ; half of driver B
XRSB1 SRB SRB1 VSS           rhigh        w=2u l=2.1u
XRSB2 SRB1 VSS VSS           rhigh        w=2u l=2.1u
XRLB1 GNR GRB1 VSS           rppd         w=0.5u l=8.31u b=3                                             ; two load units
XRLB2 GRB1 VSS VSS           rppd         w=0.5u l=8.31u b=3
XRKB  GNR VCTRLN VDD VDD     sg13_lv_pmos w=16u l=0.5u ng=2  as=3.04p ad=3.04p ps=16.76u pd=16.76u        ; one of the two coarse units
XRTB  RTB VHMID SRTB VSS     sg13_lv_nmos w=1u l=4u          as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRRTB SRTB VSS VSS           rhigh        w=0.5u l=20.25u
XRTBD RTB RTB VDD VDD        sg13_lv_pmos w=2u l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRTBO GNR RTB VDD VDD        sg13_lv_pmos w=2u l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- trim mid-range: a trim unit at the return mirror's current ------------
XHMS  VHMID VBP VDD VDD      sg13_lv_pmos w=1u l=1.6u        as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; 1.1 uA, as the trims' NMOS-gate tail
XHMD  VHMID VHMID SHMD VSS   sg13_lv_nmos w=0.5u l=4u        as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRHMD SHMD VSS VSS           rhigh        w=0.5u l=40.5u

* ---- preset level for the trims' hold nodes: mid-range at eight times the current ---
* A copy and not VHMID itself: XHMS's 1.1 uA would take about 1.6 us to charge the two
* 1.5 pF hold nodes, and VHMID also biases the replica's trim units XRTA and XRTB.
XPGS  PGS PRSB VDD VDD       sg13_lv_pmos w=2u l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; on only in the start-up reset; 2 um, so that it drops little of XPGC's 8.8 uA
XPGC  VHPRE VBP PGS VDD      sg13_lv_pmos w=8u l=1.6u        as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; eight XHMS (1.1 uA each), 8.8 uA: VH follows VHPRE as VBP comes up, 0.54/0.69/0.43 V at the reset's end at tt/ss/ff
XPGD  VHPRE VHPRE SPGD VSS   sg13_lv_nmos w=4u l=4u          as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; eight XHMD: the same density, so VHPRE sits at mid-range
XRPGD SPGD VSS VSS           rhigh        w=0.5u l=5.06u                                                 ; an eighth of XRHMD (5.0625 um is off the 5 nm grid)
XPGOF VHPRE PRSB VSS VSS     sg13_lv_nmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; at VSS outside the preset

* ---- EA_P: VCTRLP rises while GPR is above VGPREF ----------------------------
XEP1  EPM GPR EPT VSS        sg13_lv_nmos w=8u l=2u          as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; offset 1 mV
XEP2  EAPOUT VGPREF EPT VSS  sg13_lv_nmos w=8u l=2u          as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; offset 1 mV
XEPT  EPT IBIAS VSS VSS      sg13_lv_nmos w=1u l=8u          as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; 0.8 uA tail
XEP3  EPM EPM VDD VDD        sg13_lv_pmos w=1u l=2u          as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEP4  EAPOUT EPM VDD VDD     sg13_lv_pmos w=1u l=2u          as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- EA_N: VCTRLN rises while GNR is above VGNREF ----------------------------
XENF1 VSS GNR ENS1 VDD       sg13_lv_pmos w=8u l=2u          as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; level shift up
XENF2 VSS VGNREF ENS2 VDD    sg13_lv_pmos w=8u l=2u          as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; level shift up
XENB1 ENS1 VBP VDD VDD       sg13_lv_pmos w=0.6u l=1.5u      as=0.204p ad=0.204p ps=1.88u pd=1.88u        ; 0.7 uA
XENB2 ENS2 VBP VDD VDD       sg13_lv_pmos w=0.6u l=1.5u      as=0.204p ad=0.204p ps=1.88u pd=1.88u        ; 0.7 uA
XEN1  ENM ENS1 ENT VSS       sg13_lv_nmos w=8u l=2u          as=2.72p ad=2.72p ps=16.68u pd=16.68u
XEN2  EANOUT ENS2 ENT VSS    sg13_lv_nmos w=8u l=2u          as=2.72p ad=2.72p ps=16.68u pd=16.68u
XENT  ENT IBIAS VSS VSS      sg13_lv_nmos w=1u l=8u          as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; 0.8 uA tail
XEN3  ENM ENM VDD VDD        sg13_lv_pmos w=1u l=2u          as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEN4  EANOUT ENM VDD VDD     sg13_lv_pmos w=1u l=2u          as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- VCTRL decoupling: the dominant poles; park on the wide-deadzone side ---
XCDP  VSS VCTRLP VSS VSS     sg13_lv_nmos w=20u l=3.25u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u          ; 0.79 pF
XCDN  VSS VCTRLN VSS VSS     sg13_lv_nmos w=20u l=3.25u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u          ; 0.79 pF
XPKP  VCTRLP EN_BIAS VDD VDD sg13_lv_pmos w=1u l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; coarse sources off
XPKN  VCTRLN EN_BIAS VDD VDD sg13_lv_pmos w=1u l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; coarse sources off
XPKH  VHMID ENB VSS VSS      sg13_lv_nmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends dzreg

* ============================================================================
* ra_core   ring amplifier, its trims and its regulation
* ============================================================================
.subckt ra_core INP INN OUTP OUTN CMC CMCREF IBIAS EN_BIAS EN_AMP AZ AZB HOLD PRESET
+ VDD VSS VDDOP VDDON VSSO
* ---- enable and trim sampling (reset or hold) -------------------------------
XAMPENP EN_AMPB EN_AMP VDD VDD sg13_lv_pmos w=1u l=0.13u   as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; local inverter
XAMPENN EN_AMPB EN_AMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; local inverter
XSMPP1  SMPM AZ VDD VDD        sg13_lv_pmos w=2u l=0.13u   as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; NOR of AZ, HOLD and disable:
XSMPP2  SMPM2 HOLD SMPM VDD    sg13_lv_pmos w=2u l=0.13u   as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; disabled, the trims track their
XSMPP0  SMP0B EN_AMPB SMPM2 VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inputs, which sit at the rails
XSMPN1  SMP0B AZ VSS VSS       sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; NOR pull-down, AZ
XSMPN2  SMP0B HOLD VSS VSS     sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; NOR pull-down, HOLD
XSMPN0  SMP0B EN_AMPB VSS VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; NOR pull-down, disable
XSMPIP  SMP0 SMP0B VDD VDD     sg13_lv_pmos w=1u l=0.13u   as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; its inverter
XSMPIN  SMP0 SMP0B VSS VSS     sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; its inverter
XSMQN1  SAMPLEB SMP0 SMQ VSS   sg13_lv_nmos w=1u l=0.13u   as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND with PRSB, no sampling in the start-up reset while the hold nodes are preset: two 1 um NMOS in series pull down as one 0.5 um
XSMQN2  SMQ PRSB VSS VSS       sg13_lv_nmos w=1u l=0.13u   as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; the NAND's series NMOS, as XSMQN1
XSMQP1  SAMPLEB SMP0 VDD VDD   sg13_lv_pmos w=1u l=0.13u   as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; the NAND's PMOS, 1 um as the inverters' PMOS
XSMQP2  SAMPLEB PRSB VDD VDD   sg13_lv_pmos w=1u l=0.13u   as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XSMQP1
XSMRP   SAMPLE SAMPLEB VDD VDD sg13_lv_pmos w=1u l=0.13u   as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; SAMPLE inverter
XSMRN   SAMPLE SAMPLEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; SAMPLE inverter
* ---- preset: the sequencer's start-up reset -----------------------------------
XPRIP   PRSB PRESET VDD VDD    sg13_lv_pmos w=1u l=0.13u   as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; local inverter
XPRIN   PRSB PRESET VSS VSS    sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; local inverter
XPRJP   PRS PRSB VDD VDD       sg13_lv_pmos w=1u l=0.13u   as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; PRS for the preset switches' NMOS
XPRJN   PRS PRSB VSS VSS       sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum, as the local inverters
* ---- blocks ----------------------------------------------------------------
XAMP INP INN OUTP OUTN CMC CMCREF VCTRLP VCTRLN VHP VHN GPP GNP GPN GNN
+ AZ AZB EN_AMP EN_AMPB VDD VSS VDDOP VDDON VSSO ringamp
XTRIMP GPP GNP VGPREF VGNREF SAMPLE SAMPLEB PRS PRSB VHPRE CMCREF IBIAS VHP EN_AMPB VDD VSS dztrim
XTRIMN GPN GNN VGPREF VGNREF SAMPLE SAMPLEB PRS PRSB VHPRE CMCREF IBIAS VHN EN_AMPB VDD VSS dztrim
XREG IBIAS EN_BIAS PRSB CMCREF XREF VGPREF VGNREF VCTRLP VCTRLN VCTRLP VCTRLN VHPRE VDD VSS dzreg

.ends ra_core
