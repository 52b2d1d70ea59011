* ============================================================================
* clkgen.spice   Non-overlap phase generator and switch drivers
* ============================================================================
*
* AZ, PHR follow PHR_RAW; PHX follows PHT_RAW; PHS follows PHS_RAW.
* Break-before-make from the driven outputs, each through a long-L delay:
*   AZ    = PHR_RAW & !PHS'                  opens first, closes after PHS opened
*   PHR   = (PHR_RAW | AZ') & !PHS'          opens after AZ, closes after PHS opened
*   PHS   = PHS_RAW & !AZ' & !PHR' & !C'     opens first, closes after AZ, PHR and C opened
*   C     = !PHR_RAW & PHR_RAW''             clear: a pulse of about 2.5 ns from the fall of
*         PHR_RAW (the end of reset); PHR_RAW'' is PHR_RAW through a long delay line
*   PHX   set by PHT_RAW & !AZ' & !PHR', reset by AZ' & PHR' (latch), or by
*         idle = !PHT_RAW' & !PHR_RAW (hold, off), so that it starts defined
* (X' = X through its delay line.) C only delays the rise of PHS: AZ, PHR,
* PHX and the fall of PHS keep their timing. C is open in every static state
* of the raw inputs and does not pulse on the edges into reset (PHR_RAW
* rising). Each output pair leaves one split node:
* an inverter to the true driver, an always-on TG to the complement driver.

* ============================================================================
* Gates
* ============================================================================
.subckt clkgen_inv A Y VDD VSS wn=0.5 wp=1 l=0.13
XN Y A VSS VSS sg13_lv_nmos w={wn*1u} l={l*1u} ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from instance
XP Y A VDD VDD sg13_lv_pmos w={wp*1u} l={l*1u} ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; width from instance
.ends clkgen_inv

* output driver in ng fingers (even), so that no finger exceeds 10 um
.subckt clkgen_drv A Y VDD VSS wn=2 wp=4 ng=2
XN Y A VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng={ng} as={wn/ng*(0.68+(ng-2)*0.19)*1p} ad={wn*0.19p} ps={2*(wn/ng*(ng+2)/2+0.68+(ng-2)*0.19)*1u} pd={(wn+ng*0.38)*1u} ; width from instance
XP Y A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng={ng} as={wp/ng*(0.68+(ng-2)*0.19)*1p} ad={wp*0.19p} ps={2*(wp/ng*(ng+2)/2+0.68+(ng-2)*0.19)*1u} pd={(wp+ng*0.38)*1u} ; width from instance
.ends clkgen_drv

* always-on transmission gate, matches an inverter's delay
.subckt clkgen_pass A Y VDD VSS wn=0.5 wp=1
XN Y VDD A VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from instance
XP Y VSS A VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; width from instance
.ends clkgen_pass

* Y = !(A & B); wn per series device, wp per parallel device
.subckt clkgen_nand2 A B Y VDD VSS wn=1 wp=1
XNA Y A mid VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; series, width from instance
XNB mid B VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; series, width from instance
XPA Y A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; width from instance
XPB Y B VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; width from instance
.ends clkgen_nand2

* Y = !(A & B & C); A nearest the output; wn per series device, wp per parallel
* device, wpa for A's PMOS (the output's fastest pull-up)
.subckt clkgen_nand3 A B C Y VDD VSS wn=1 wp=1 wpa=1
XNA Y A mid1 VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; series, width from instance
XNB mid1 B mid2 VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; series, width from instance
XNC mid2 C VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; series, width from instance
XPA Y A VDD VDD sg13_lv_pmos w={wpa*1u} l=0.13u ng=1 as={wpa*0.34p} ad={wpa*0.34p} ps={2*(wpa+0.34)*1u} pd={2*(wpa+0.34)*1u} ; width from instance
XPB Y B VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; width from instance
XPC Y C VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; width from instance
.ends clkgen_nand3

* Y = !(A | B); wn per parallel device, wp per series device
.subckt clkgen_nor2 A B Y VDD VSS wn=0.5 wp=2
XNA Y A VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from instance
XNB Y B VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from instance
XPA mid A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; series, width from instance
XPB Y B mid VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; series, width from instance
.ends clkgen_nor2

* Y = !((A1 | A2) & B); wn, wp per device (two in series on each path)
.subckt clkgen_oai21 A1 A2 B Y VDD VSS wn=1 wp=2
XNA1 Y A1 mid VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from instance
XNA2 Y A2 mid VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from instance
XNB mid B VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from instance
XPA1 top A1 VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; width from instance
XPA2 Y A2 top VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; width from instance
XPB Y B VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; width from instance
.ends clkgen_oai21

* Y = !((A1 & A2) | B); wn, wp per device (two in series on each path)
.subckt clkgen_aoi21 A1 A2 B Y VDD VSS wn=1 wp=2
XNA1 Y A1 mid VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from instance
XNA2 mid A2 VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from instance
XNB Y B VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from instance
XPA1 top A1 VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; width from instance
XPA2 top A2 VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; width from instance
XPB Y B top VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; width from instance
.ends clkgen_aoi21

* ============================================================================
* clkgen
* ============================================================================
.subckt clkgen PHR_RAW PHT_RAW PHS_RAW AZ AZB PHR PHRB PHX PHXB PHS PHSB PHC PHCB VDD VSS

* ---- raw input wires ----
XWR PHR_RAW VSS cparasitic c=5f
XWT PHT_RAW VSS cparasitic c=5f
XWS PHS_RAW VSS cparasitic c=5f

* ---- break-before-make delays: 0.48 ns a pair at tt, 0.46-0.57 ns over corners ----
XDA1 AZ az_delay1 VDD VSS clkgen_inv wn=0.4 wp=1 l=0.65                   ; long L: flat over corners; 2 fF on AZ
XDA2 az_delay1 az_delayed VDD VSS clkgen_inv wn=0.4 wp=1 l=0.65           ; sets the AZ to PHR gap
XDR1 PHR phr_delay1 VDD VSS clkgen_inv wn=0.4 wp=1 l=0.65                 ; as AZ
XDR2 phr_delay1 phr_delayed VDD VSS clkgen_inv wn=0.4 wp=1 l=0.65         ; sets the PHR to PHX and PHS gaps
XDS1 PHSB phsb_delay1 VDD VSS clkgen_inv wn=0.4 wp=1 l=0.75               ; longer: AZ, PHR logic is one stage faster
XDS2 phsb_delay1 phsb_delayed VDD VSS clkgen_inv wn=0.4 wp=1 l=0.75       ; sets the PHS to AZ and PHR gaps
XDT1 PHT_RAW pht_delay1 VDD VSS clkgen_inv wn=0.3 wp=0.6 l=0.3            ; 0.13 ns: PHT_RAW may fall before PHR_RAW rises
XDT2 pht_delay1 pht_delayed VDD VSS clkgen_inv wn=0.3 wp=0.6 l=0.3        ; second stage, same polarity
XDC1 PHCB phcb_delay1 VDD VSS clkgen_inv wn=0.4 wp=1 l=0.65               ; as AZ: sets the C to PHS gap
XDC2 phcb_delay1 phcb_delayed VDD VSS clkgen_inv wn=0.4 wp=1 l=0.65       ; !C', into the PHS gate

* ---- clear pulse: PHR_RAW through 2.5 ns of long-L inverters ----
XCI PHR_RAW phr_raw_n VDD VSS clkgen_inv wn=0.5 wp=1                       ; short L: C starts with PHR_RAW's fall
XCL1 phr_raw_n phr_late1 VDD VSS clkgen_inv wn=0.4 wp=1 l=1.05               ; odd count: phr_late follows PHR_RAW
XCL2 phr_late1 phr_late2 VDD VSS clkgen_inv wn=0.4 wp=1 l=1.05               ; long L: flat over corners
XCL3 phr_late2 phr_late3 VDD VSS clkgen_inv wn=0.4 wp=1 l=1.05               ; as XCL2
XCL4 phr_late3 phr_late4 VDD VSS clkgen_inv wn=0.4 wp=1 l=1.05               ; as XCL2
XCL5 phr_late4 phr_late VDD VSS clkgen_inv wn=0.4 wp=1 l=1.05                ; sets the width of C: 2.46 ns at tt, 2.72 ss, 2.43 ff

* ---- phase logic ----
XGA PHR_RAW phsb_delayed az_n VDD VSS clkgen_nand2 wn=1 wp=1                    ; AZ = PHR_RAW & !PHS'; fan-out 3
XGR PHR_RAW az_delayed phsb_delayed phr_n VDD VSS clkgen_oai21 wn=1 wp=1.5      ; PHR = (PHR_RAW | AZ') & !PHS'; fan-out 3
XGO az_delayed phr_delayed open_delayed VDD VSS clkgen_nor2 wn=0.5 wp=1.5       ; both reset switches open; small, delay-line load
XGS PHS_RAW phcb_delayed open_delayed phs_n VDD VSS clkgen_nand3 wn=1.2 wp=1.2 wpa=1.33 ; PHS = PHS_RAW & !C' & open; PHS_RAW nearest the output, its PMOS 1.33 um: PHS's fall as with the NAND2 (0.26 ns raw to PHS off); open_delayed at the bottom, so PHX keeps its timing
XGK phr_raw_n phr_late c_n VDD VSS clkgen_nand2 wn=1 wp=1                      ; c_n = !C, C = !PHR_RAW & PHR_RAW''; C open in every static state
XGI pht_delayed PHR_RAW idle VDD VSS clkgen_nor2 wn=0.3 wp=0.8                   ; hold or off; static, minimum
XGX PHT_RAW open_delayed set_n VDD VSS clkgen_nand2 wn=0.8 wp=0.6                ; transfer request; pulls the latch low
XGC az_delayed phr_delayed idle reset_n VDD VSS clkgen_aoi21 wn=0.8 wp=1.2       ; reset switches closed, or idle

* ---- PHX latch ----
XLQ set_n phx_n phx_q VDD VSS clkgen_nand2 wn=0.8 wp=0.8   ; set side, loaded by XLN only
XLN reset_n phx_q phx_n VDD VSS clkgen_nand2 wn=1 wp=1     ; reset side, drives the split inverter

* ---- AZ, AZB drivers: 50 fF each ----
XAS az_n az_split VDD VSS clkgen_inv wn=0.6 wp=1.4          ; split: drives 2 + 5 fF plus the TG
XAD az_split az_drive VDD VSS clkgen_inv wn=0.5 wp=1.4      ; fan-out 3; PMOS up to match the TG's fall
XAP az_split az_pass VDD VSS clkgen_pass wn=0.5 wp=1        ; one inverter delay; PMOS 2x passes the rise
XAT az_drive AZ VDD VSS clkgen_inv wn=1.5 wp=3.5            ; 50 fF: 0.14 ns 10-90 % at tt
XAC az_pass AZB VDD VSS clkgen_inv wn=1.5 wp=3.5            ; equal to the true driver

* ---- PHR, PHRB drivers: 150 fF each ----
XRS phr_n phr_split VDD VSS clkgen_inv wn=1 wp=2.4          ; split: fan-out 4 over both sides
XRD phr_split phr_drive VDD VSS clkgen_inv wn=1 wp=2.4      ; fan-out 4 into the final gate
XRP phr_split phr_pass VDD VSS clkgen_pass wn=1 wp=2        ; as the inverter beside it; PMOS 2x
XRT phr_drive PHR VDD VSS clkgen_inv wn=3 wp=7              ; 150 fF: 0.18 ns 10-90 % at tt
XRC phr_pass PHRB VDD VSS clkgen_inv wn=3 wp=7              ; equal to the true driver

* ---- PHS, PHSB drivers: 410 fF of sampler gates and dummies + 20 fF wire ----
XSS phs_n phs_split VDD VSS clkgen_inv wn=1.2 wp=2.8        ; split: fan-out 4 over both sides
XSD phs_split phs_drive VDD VSS clkgen_inv wn=1.9 wp=6      ; fan-out 3.5; NMOS trimmed so PHSB falls with the rise of PHS
XSP phs_split phs_pass VDD VSS clkgen_pass wn=2.6 wp=5.8    ; as the inverter beside it; PMOS 2.25x
XST phs_drive PHS VDD VSS clkgen_drv wn=8 wp=20 ng=2        ; 430 fF: 0.24 ns 10-90 % at tt
XSC phs_pass PHSB VDD VSS clkgen_drv wn=8 wp=20 ng=2        ; equal to the true driver

* ---- PHX, PHXB drivers: 122 fF of excitation mux gates + 20 fF wire ----
XXS phx_n phx_split VDD VSS clkgen_inv wn=1.2 wp=2.8        ; split: fan-out 4 over both sides
XXD phx_split phx_drive VDD VSS clkgen_inv wn=1.6 wp=3.8    ; fan-out 2.5 into the final gate
XXP phx_split phx_pass VDD VSS clkgen_pass wn=1.6 wp=3.6    ; as the inverter beside it; PMOS 2.25x
XXT phx_drive PHX VDD VSS clkgen_drv wn=4 wp=10 ng=2        ; 200 fF, room for larger muxes: 0.2 ns 10-90 % at tt
XXC phx_pass PHXB VDD VSS clkgen_drv wn=4 wp=10 ng=2        ; equal to the true driver

* ---- PHC, PHCB drivers: 62-74 fF of clear TG gates + 20 fF wire, as PHX's ----
XCS c_n c_split VDD VSS clkgen_inv wn=1.2 wp=2.8            ; split: fan-out 4 over both sides
XCD c_split c_drive VDD VSS clkgen_inv wn=1.6 wp=3.8        ; fan-out 2.5 into the final gate
XCP c_split c_pass VDD VSS clkgen_pass wn=1.6 wp=3.6        ; as the inverter beside it; PMOS 2.25x
XCT c_drive PHC VDD VSS clkgen_drv wn=4 wp=10 ng=2          ; as PHX
XCC c_pass PHCB VDD VSS clkgen_drv wn=4 wp=10 ng=2          ; equal to the true driver

* ---- phase-net wire loads ----
* Each phase runs about 200 um from here across the block (about 120 um on a
* side) to both halves of the cells it drives: Metal2 over substrate at about
* 0.1 fF/um gives 20 fF a net.
XWAZ AZ VSS cparasitic c=20f
XWAZB AZB VSS cparasitic c=20f
XWPHR PHR VSS cparasitic c=20f
XWPHRB PHRB VSS cparasitic c=20f
XWPHX PHX VSS cparasitic c=20f
XWPHXB PHXB VSS cparasitic c=20f
XWPHS PHS VSS cparasitic c=20f
XWPHSB PHSB VSS cparasitic c=20f
XWPHC PHC VSS cparasitic c=20f
XWPHCB PHCB VSS cparasitic c=20f

.ends clkgen
