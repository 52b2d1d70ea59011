* ============================================================================
* clkgen.spice   Non-overlap phase generator and switch drivers
* ============================================================================
*
* AZ, PHR follow PHR_RAW; PHX follows PHT_RAW; PHS follows PHS_RAW.
* Break-before-make from the driven outputs, each through a long-L delay:
*   AZ    = PHR_RAW & !PHS'                  opens first, closes after PHS opened
*   PHR   = (PHR_RAW | AZ') & !PHS'          opens after AZ, closes after PHS opened
*   PHS   = PHS_RAW & !AZ' & !PHR'           opens first, closes after AZ and PHR opened
*   PHX   set by PHT_RAW & !AZ' & !PHR', reset by AZ' & PHR' (latch), or by
*         !PHT_RAW & !PHR_RAW (hold, off) so that it starts defined
* (X' = X through its delay line.) Each output pair leaves one split node:
* an inverter to the true driver, an always-on TG to the complement driver.

* ============================================================================
* Gates
* ============================================================================
.subckt clkgen_inv A Y VDD VSS wn=0.5 wp=1 l=0.13
XN Y A VSS VSS sg13_lv_nmos w={wn*1u} l={l*1u} ng=1 as={wn*0.34p} ad={wn*0.34p} ps={2*(wn+0.34)*1u} pd={2*(wn+0.34)*1u} ; width from instance
XP Y A VDD VDD sg13_lv_pmos w={wp*1u} l={l*1u} ng=1 as={wp*0.34p} ad={wp*0.34p} ps={2*(wp+0.34)*1u} pd={2*(wp+0.34)*1u} ; width from instance
.ends clkgen_inv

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
.subckt clkgen PHR_RAW PHT_RAW PHS_RAW AZ AZB PHR PHRB PHX PHXB PHS PHSB VDD VSS

* ---- raw input wires ----
XWR PHR_RAW VSS cparasitic c=5f
XWT PHT_RAW VSS cparasitic c=5f
XWS PHS_RAW VSS cparasitic c=5f

* ---- break-before-make delays (long L: flat over corners) ----
XDA1 AZ az_delay1 VDD VSS clkgen_inv wn=0.4 wp=1 l=0.65        ; 0.3 ns, light load on AZ
XDA2 az_delay1 az_delayed VDD VSS clkgen_inv wn=0.4 wp=1 l=0.65; 0.3 ns
XDR1 PHR phr_delay1 VDD VSS clkgen_inv wn=0.4 wp=1 l=0.65        ; 0.3 ns
XDR2 phr_delay1 phr_delayed VDD VSS clkgen_inv wn=0.4 wp=1 l=0.65; 0.3 ns
XDS1 PHSB phsb_delay1 VDD VSS clkgen_inv wn=0.4 wp=1 l=0.75          ; 0.3 ns
XDS2 phsb_delay1 phsb_delayed VDD VSS clkgen_inv wn=0.4 wp=1 l=0.75  ; 0.3 ns
XDT1 PHT_RAW pht_delay1 VDD VSS clkgen_inv wn=0.3 wp=0.6 l=0.3         ; 0.1 ns, covers PHT/PHR skew
XDT2 pht_delay1 pht_delayed VDD VSS clkgen_inv wn=0.3 wp=0.6 l=0.3     ; 0.1 ns

* ---- phase logic ----
XGA PHR_RAW phsb_delayed az_n VDD VSS clkgen_nand2 wn=1 wp=1                    ; AZ = PHR_RAW & !PHS'
XGR PHR_RAW az_delayed phsb_delayed phr_n VDD VSS clkgen_oai21 wn=1 wp=1.5      ; PHR = (PHR_RAW | AZ') & !PHS'
XGO az_delayed phr_delayed open_delayed VDD VSS clkgen_nor2 wn=0.5 wp=1.5       ; both reset switches open
XGS PHS_RAW open_delayed phs_n VDD VSS clkgen_nand2 wn=1.2 wp=1.2               ; PHS = PHS_RAW & open
XGI pht_delayed PHR_RAW idle VDD VSS clkgen_nor2 wn=0.3 wp=0.8                   ; hold or off
XGX PHT_RAW open_delayed set_n VDD VSS clkgen_nand2 wn=0.8 wp=0.6                ; transfer request
XGC az_delayed phr_delayed idle reset_n VDD VSS clkgen_aoi21 wn=0.8 wp=1.2       ; reset switches closed

* ---- PHX latch ----
XLQ set_n phx_n phx_q VDD VSS clkgen_nand2 wn=0.8 wp=0.8   ; set side
XLN reset_n phx_q phx_n VDD VSS clkgen_nand2 wn=1 wp=1     ; reset side, drives the PHX chain

* ---- AZ, AZB drivers: 50 fF each ----
XAS az_n az_split VDD VSS clkgen_inv wn=0.6 wp=1.4          ; split node
XAD az_split az_drive VDD VSS clkgen_inv wn=0.5 wp=1.4      ; true side
XAP az_split az_pass VDD VSS clkgen_pass wn=0.5 wp=1        ; complement side, one inverter delay
XAT az_drive AZ VDD VSS clkgen_inv wn=1.5 wp=3.5            ; 50 fF in 0.2 ns
XAC az_pass AZB VDD VSS clkgen_inv wn=1.5 wp=3.5            ; 50 fF in 0.2 ns

* ---- PHR, PHRB drivers: 150 fF each ----
XRS phr_n phr_split VDD VSS clkgen_inv wn=1 wp=2.4          ; split node
XRD phr_split phr_drive VDD VSS clkgen_inv wn=1 wp=2.4      ; true side
XRP phr_split phr_pass VDD VSS clkgen_pass wn=1 wp=2        ; complement side
XRT phr_drive PHR VDD VSS clkgen_inv wn=3 wp=7              ; 150 fF in 0.2 ns
XRC phr_pass PHRB VDD VSS clkgen_inv wn=3 wp=7              ; 150 fF in 0.2 ns

* ---- PHS, PHSB drivers: 120 fF each ----
XSS phs_n phs_split VDD VSS clkgen_inv wn=1 wp=2.4          ; split node
XSD phs_split phs_drive VDD VSS clkgen_inv wn=0.8 wp=2      ; true side
XSP phs_split phs_pass VDD VSS clkgen_pass wn=0.8 wp=1.6    ; complement side
XST phs_drive PHS VDD VSS clkgen_inv wn=2.5 wp=6            ; 120 fF in 0.2 ns
XSC phs_pass PHSB VDD VSS clkgen_inv wn=2.5 wp=6            ; 120 fF in 0.2 ns

* ---- PHX, PHXB drivers: 300 fF each ----
XXS phx_n phx_split VDD VSS clkgen_inv wn=1.2 wp=2.8        ; split node
XXD phx_split phx_drive VDD VSS clkgen_inv wn=1.6 wp=3.8    ; true side
XXP phx_split phx_pass VDD VSS clkgen_pass wn=1.6 wp=3.6    ; complement side
XXT phx_drive PHX VDD VSS clkgen_inv wn=5 wp=12             ; 300 fF in 0.25 ns
XXC phx_pass PHXB VDD VSS clkgen_inv wn=5 wp=12             ; 300 fF in 0.25 ns

.ends clkgen
