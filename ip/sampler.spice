* ============================================================================
* sampler.spice   Output sampler transmission gates
* ============================================================================
*
* On while PHS = 1, into the ADC's 1 pF a side.  At most 400 ohm from 0.3 to
* 0.9 V at ss, 1.08 V, -20 C (tau 0.4 ns); the worst point is near 0.57 V,
* where both devices are close to threshold.  Equal N and P gate area keeps the
* clock feedthrough of the two devices roughly cancelled.

.subckt sampler OUTP OUTN ADCP ADCN PHS PHSB VDD VSS

* ============================================================================
* OUTP to ADCP
* ============================================================================
XNP ADCP PHS OUTP VSS sg13_lv_nmos w=130u l=0.13u ng=13 as=26.2p ad=26.2p ps=145.24u pd=145.24u ; 400 ohm TG worst at ss, 10 um fingers
XPP ADCP PHSB OUTP VDD sg13_lv_pmos w=140u l=0.13u ng=28 as=28.1p ad=26.6p ps=161.24u pd=150.64u ; carries above 0.6 V, 5 um fingers

* ============================================================================
* OUTN to ADCN
* ============================================================================
XNN ADCN PHS OUTN VSS sg13_lv_nmos w=130u l=0.13u ng=13 as=26.2p ad=26.2p ps=145.24u pd=145.24u ; copy of the ADCP gate
XPN ADCN PHSB OUTN VDD sg13_lv_pmos w=140u l=0.13u ng=28 as=28.1p ad=26.6p ps=161.24u pd=150.64u ; copy of the ADCP gate

.ends sampler
