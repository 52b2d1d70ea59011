# loop_pm: attempts at the slow corner

The row asks for 60 deg of differential phase margin at every corner. Each attempt below changed
ip/ra_core.spice and was measured with
`signoff sim signoff/readout.toml stab --corner ss_1p08V_m20C --samples 0` (schematic).

| Attempt | Change | ss_1p08V_m20C | tt_1p20V_27C |
|---|---|---|---|
| 1 | stage-2 degeneration 4 kohm on both drivers, Iq references 1.25 uA | 52.8 deg at 60 MHz | 63.4 deg at 49.6 MHz |
| 2 | driver A's degeneration 3 kohm (so that the PMOS-gate regulation reaches the slow corner), Iq references 1.0 uA | 50.4 deg | 64.0 deg |
| 3 | reference currents from unit copies of the bias diodes, stage-3 references at K = 5 (Iq 1.24 uA at tt); reverted, because the fast corner's transfers failed with it (doc/attempts/iq.md) | 56.6 deg at 52 MHz | 68.4 deg at 38.7 MHz |

Three attempts are recorded; the row stays pending, with attempt 2 the design kept. The slow corner's A1 and A3 rise in the cold
(gm/ID is higher at -20 C), so the crossover moves up by 20 % against tt while the stage-1 pole
falls with the triode tail. A third attempt should reduce the cold gain rather than Iq, for example
by regulating gm3 instead of Iq.

## The trimmed core

The core with a bypassed stage-2 degeneration (a zero near the crossover), a 1/0.45 um stage-3
PMOS and per-side deadzone trims gives, from the schematic with
`signoff sim signoff/readout.toml stab --corner tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C -j 1 --samples 0`:
72.2 deg at 40.4 MHz (tt), 61.6 deg at 59.2 MHz (ss), 80.3 deg at 25.8 MHz (ff). The row is met.
A 2 um stage-3 PMOS (for the slow corner's settling) gave 58.5 deg at 64.9 MHz at ss and was not
kept (doc/attempts/settling.md).
