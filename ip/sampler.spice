* ============================================================================
* sampler.spice   Output sampler transmission gates with charge dummies
* ============================================================================
*
* On while PHS = 1, into the ADC's 1 pF a side.  At most 400 ohm from 0.3 to
* 0.9 V at ss, 1.08 V, -20 C; the worst point is near 0.57 V, where both
* devices are close to threshold.
*
* When PHS falls the channel charge of each TG device splits between OUTx and
* ADCx.  The ring amplifier sits in its deadzone at that instant, so its
* output is a capacitor at the edge's time scale, and the ADC side takes its
* capacitive share, about 0.57 of the charge, not half.  Each side therefore
* carries dummies of 0.57 of the switch width, same fingers, source and drain
* on ADCx, clocked in opposite phase: they take up the charge the switch
* leaves on the ADC side, so the held value no longer moves with the signal.
*
* A clear TG between ADCP and ADCN, on phase C (about 2.5 ns from the end of
* reset, before PHS closes), discards the differential charge of the last
* sample, so that the transfer starts from zero on the ADC side and no held
* value depends on its predecessor.

.subckt sampler OUTP OUTN ADCP ADCN PHS PHSB PHC PHCB VDD VSS

* ============================================================================
* OUTP to ADCP
* ============================================================================
XNP  ADCP PHS  OUTP VSS sg13_lv_nmos w=140u l=0.13u ng=14 as=29.6p ad=26.6p ps=165.92u pd=145.32u ; 400 ohm TG worst at ss, 10 um fingers
XPP  ADCP PHSB OUTP VDD sg13_lv_pmos w=140u l=0.13u ng=28 as=28.1p ad=26.6p ps=161.24u pd=150.64u ; carries above 0.6 V, 5 um fingers
XDNP ADCP PHSB ADCP VSS sg13_lv_nmos w=80u  l=0.13u ng=8  as=18.2p ad=15.2p ps=103.64u pd=83.04u  ; 0.57 of XNP: the ADC side's share
XDPP ADCP PHS  ADCP VDD sg13_lv_pmos w=80u  l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u  pd=86.08u  ; 0.57 of XPP: the ADC side's share

* ============================================================================
* OUTN to ADCN
* ============================================================================
XNN  ADCN PHS  OUTN VSS sg13_lv_nmos w=140u l=0.13u ng=14 as=29.6p ad=26.6p ps=165.92u pd=145.32u ; copy of the ADCP gate
XPN  ADCN PHSB OUTN VDD sg13_lv_pmos w=140u l=0.13u ng=28 as=28.1p ad=26.6p ps=161.24u pd=150.64u ; copy of the ADCP gate
XDNN ADCN PHSB ADCN VSS sg13_lv_nmos w=80u  l=0.13u ng=8  as=18.2p ad=15.2p ps=103.64u pd=83.04u  ; copy of the ADCP dummy
XDPN ADCN PHS  ADCN VDD sg13_lv_pmos w=80u  l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u  pd=86.08u  ; copy of the ADCP dummy

* ============================================================================
* Clear, ADCP to ADCN, on PHC
* ============================================================================
* Sized for about 1 % left of a 400 mV sample after 2 ns at ss, 1.08 V, -20 C,
* where the TG is weakest (both nodes near 0.6 V).  Odd finger counts put as
* many diffusions, and as much junction, on ADCP as on ADCN.  The TG is
* symmetric between the two nodes, which stand at the same voltage when it
* opens, so its channel charge splits equally and lands as common mode, which
* the sampler then overwrites.
XCN  ADCP PHC  ADCN VSS sg13_lv_nmos w=70u  l=0.13u ng=7  as=14.8p ad=14.8p ps=82.96u pd=82.96u ; clear, 10 um fingers, symmetric
XCP  ADCP PHCB ADCN VDD sg13_lv_pmos w=75u  l=0.13u ng=15 as=15.0p ad=15.0p ps=86.0u pd=86.0u ; clear, 5 um fingers, symmetric

.ends sampler
