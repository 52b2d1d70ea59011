# sampler_injection: attempts

The row asks for the sampler's charge injection to move the held value by at most 1 % of itself
at full scale. Each attempt changed ip/sampler.spice. Two figures are given: the sampler bench,
`signoff sim signoff/readout.toml sampler --corner C --samples 0` (worst of its 50 ohm and
2 kohm sources), and the front end, from a copy of the settle deck under build/ (not
kept) that reads OUTP - OUTN 0.3 ns before PHS falls and ADCP - ADCN 5 ns after, at
+/-400 mV. "typical caps" runs the process corner with the capacitor and resistor corner at
typical, which removes the output common-mode offset of the ss and ff corners. All figures are
from the schematic.

| Attempt | Change | Sampler bench tt / ss / ff (%) | Front end tt / ss / ff (%) | Front end, typical caps, ss / ff (%) |
|---|---|---|---|---|
| 0 | first cut: NMOS 130 um, PMOS 140 um, no dummies | 7.18 / 4.53 / 9.52 | 7.41 / 5.10 / 9.5 | 4.60 / 9.97 |
| 1 | half-size dummies, NMOS 65 um (13 x 5 um), PMOS 70 um (14 x 5 um) | not run on the bench as committed (0.27 at tt on a first 50 ohm-only deck) | 0.96 / 0.82 / 2.6 | op not found / 1.41 |
| 2 | dummies of 0.54, NMOS 70 um (7 x 10 um), PMOS 75 um (15 x 5 um) | not run | 0.45 / op not found / 2.2 | op not found / 0.88 |
| 3 | NMOS 140 um, dummies of 0.57, NMOS 80 um (8 x 10 um), PMOS 80 um (16 x 5 um); kept | 0.27 / 0.35 / 0.27 | 0.14 / -0.008 / 2.2 | -0.13 / 0.65 |

Attempts 1 to 3 in the front end ran on the clock generator of the first cut, except the kept
design's last figures (0.27 / 0.35 / 0.27 and 0.14 / -0.008 / 2.2 / -0.13 / 0.65), which ran on
the clock generator sized for the dummies. "op not found": that deck kept the settle
bench's initial condition on ADCP and ADCN, whose operating point fails at ss; later runs dropped
that initial condition. The front end at ff stays above 1 % while its output common mode sits
189 mV below VCM (the row output_cm); with that offset removed it gives 0.65 %.
