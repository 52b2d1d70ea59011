* ============================================================================
* resetsw.spice   Output reset transmission gates to VCM
* ============================================================================
*
* On while PHR = 1.  Sized at ss, 1.08 V, -20 C, where both devices are near
* threshold around 0.57 V: worst 1.8 kohm, so 1.7 pF settles from 0.25 V to
* 0.1 mV in about 20 ns.  NMOS fingers are 10 um because the kit's narrow-width
* effect makes them twice as strong there as 5 um fingers.

.subckt resetsw OUTP OUTN VCM PHR PHRB VDD VSS

* ============================================================================
* OUTP
* ============================================================================
XNOUTP OUTP PHR VCM VSS sg13_lv_nmos w=30u l=0.13u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u ; 1.8 kohm TG worst at ss, 10 um fingers
XPOUTP OUTP PHRB VCM VDD sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; equal width carries above 0.6 V, 5 um fingers

* ============================================================================
* OUTN
* ============================================================================
XNOUTN OUTN PHR VCM VSS sg13_lv_nmos w=30u l=0.13u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u ; copy of the OUTP gate
XPOUTN OUTN PHRB VCM VDD sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; copy of the OUTP gate

.ends resetsw
