* net_caps known answer: GPP carries 10 + 2.5 + 0.5 fF = 13 fF, VH 2.5 fF,
* X1P 40.5 fF; names match in any case; R1 is no wiring.
.subckt cell GPP VH X1P VSS
Cw0 GPP VSS 1e-14
Cw1 GPP VH 2.5f
Cw2 X1P VSS 4e-14
Cw3 gpp X1P 5e-16
R1 GPP VH 1k
.ends
