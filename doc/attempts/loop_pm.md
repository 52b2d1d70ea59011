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

## The drawn core

With the extraction's wiring as bench loads (benches/stab.sp, block "wiring of the drawn core"),
the trimmed core gave 52.7 deg at 43.9 MHz at ss_1p08V_m20C (65.9 deg at tt, 77.4 deg at ff),
from `signoff sim signoff/readout.toml stab --corner ss_1p08V_m20C,tt_1p20V_27C -j 2 --samples 0`
(schematic core, extracted wiring). A copy of the stab deck (not kept) read the phase of each stage's
transfer at the crossover at ss: stage 1 lags 22 deg, the PMOS-gate path of stage 2 25 deg and the
NMOS-gate path 50 deg, a pole near 37 MHz: the 38 kohm NMOS-gate load against the stage-3 NMOS
gate, the coarse source's drain, the trim mirror and 23-27 fF of wiring. That path also carries
most of the loop gain (A2 of 3 into the 4/0.6 um NMOS at gm/ID 25, against 4 into the 1/0.45 um
PMOS at gm/ID 13).

| Attempt | Change | ss_1p08V_m20C | tt_1p20V_27C | ff_1p32V_85C |
|---|---|---|---|---|
| 4 | NMOS-gate loads (and the replica's two units) 0.5/11.7 um -> 0.5/7.8 um, about 25 kohm | 60.3 deg at 39.5 MHz | 71.3 deg at 28.3 MHz | - |
| 5 | the same, 0.5/5.5 um, about 18 kohm | 65.7 deg at 35.2 MHz | 74.6 deg at 25.1 MHz | 81.5 deg at 16.9 MHz |
| 5, new extraction | attempt 5 drawn and extracted again (stage-2 wiring GPP/GPN 40/43 fF, GNP/GNN 25/24 fF) | 64.3 deg at 34.4 MHz | 73.3 deg at 24.9 MHz | - |

Attempts 4 and 5 ran `signoff sim signoff/readout.toml stab --corner ss_1p08V_m20C,tt_1p20V_27C -j 2
--samples 0` (ff with `--corner ff_1p32V_85C`); the wiring loads of the last row come from
`signoff run signoff/ra_core.toml --only drc,lvs,pex --out build/signoff/ra_core` after `make
layout`. The lower load lowers the NMOS-gate path's gain (A2 from 10.9 to 5.7 dB at ss), so the
crossover falls with the pole rising; the coarse source carries 0.3 V / 18 kohm instead of
0.3 V / 38 kohm more, about 9 uA a side.

Attempt 5 was not kept: it also lowers the highest voltage the NMOS gate reaches when driver B
lets go (the driver's current times the load, plus VGNREF), and the extracted core's settling
failed at ss and ff (doc/attempts/settling.md). The attempts below keep that voltage.

| Attempt | Change | ss_1p08V_m20C | tt_1p20V_27C | ff_1p32V_85C |
|---|---|---|---|---|
| 6 | layout rows only (trim units in 1 um fingers, each side's stage-2 devices in one column): GPP/GPN wiring 40/43 -> 26/24 fF; loads back at 0.5/11.7 um | 53.6 deg at 44.3 MHz | - | - |
| 7 | 6 with the loads 0.5/8.5 um | 59.6 deg at 41.0 MHz | - | - |
| 8 | 6 with driver B doubled (28/0.13 um, 1.6 kohm, 0.78 pF bypass, coarse source 32/0.5 um, replica likewise) on 0.5/5.5 um: drive and A2 as in 6, the NMOS-gate pole doubled | 57.1 deg at 45.9 MHz | - | - |
| 9 | 8 with driver A doubled likewise on 0.5/5.8 um | 57.5 deg at 47.2 MHz, reg_p_pm not measured | - | - |
| 10 | 6 with 13 kohm (rhigh 1/9.2 um) between X1P and X1N: A1 26.2 -> 21.4 dB at ss | 66.9 deg at 31.6 MHz | - | - |
| 11 | 10 with the stage-3 PMOS and its copy 2/0.45 um | 64.7 deg at 34.7 MHz (cm_pm 49.9) | 75.6 deg at 23.4 MHz | 84.6 deg at 12.9 MHz |
| 12 | 8 with 26 kohm (rhigh 1/18.4 um) between X1P and X1N, drawn beside the tail; stab wiring from its extraction | 65.1 deg at 38.1 MHz | 75.4 deg at 25.5 MHz | 83.7 deg at 14.8 MHz |
| 13 (kept) | 12 without the resistor between X1P and X1N; stab wiring from its extraction | 56.9 deg at 45.9 MHz | 68.8 deg at 32.6 MHz | 78.5 deg at 21.3 MHz |

Attempts 6 to 11 ran `signoff sim signoff/readout.toml stab --corner ss_1p08V_m20C --samples 0`
on the wiring of attempt 6's extraction; attempt 12 ran `signoff sim signoff/readout.toml stab
--corner tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C -j 2 --samples 0 --out build/signoff/stab` after
`make layout` and `signoff run signoff/ra_core.toml --only drc,lvs,pex --out build/signoff/ra_core`
(DRC, LVS and extraction pass), with cm_pm 56.5/65.4/75.7 deg and reg_pm 72.8/71.6/80.5 deg at
ss/tt/ff (trim loops 73.0/87.8/90.3 deg). Doubling a driver on half the load doubles its node's
pole at the same gain but adds its gate to stage 1's output, so alone it gains 3.5 deg. The
resistor between the stage-1 outputs lowers the differential gain only (cm_pm keeps its common-mode
loop), and the crossover with it; it lowers A1 more at ff (23.1 -> 19.1 dB) than at ss (26.2 ->
23.4 dB), so ff's crossover falls from 21.4 to 14.8 MHz, which the settling at ff has to bear.

Attempt 13 (`signoff sim signoff/readout.toml stab --corner tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C
-j 3 --samples 0`, after `make layout` and the extraction; cm_pm 56.8 deg at ss, reg_pm at least
71.6 deg) is kept for settling (doc/attempts/settling.md, attempt 4): with the resistor the fast
corner's crossover fell to 14.8 MHz and settling at ff to 4.80 %. The row stays missed at ss with
56.9 deg, the best figure of the design kept; attempt 12 (65.1 deg) shows the margin is reachable
at the cost of the fast corner.

## Revision 3: the loop over temperature and the resistor corners

The kept core of the previous section (stage-2 loads rhigh, Iq references from IBIAS) measured,
with `signoff sim benches/crossings.toml stab --corner ss_1p08V_85C_wcs,ff_1p32V_m20C_bcs,ss_1p08V_m20C_bcs,ff_1p32V_85C_wcs
--samples 0 -j 4` (schematic core, the drawn core's wiring): 29.1 MHz / 68.8 deg (ss, 1.08 V,
85 C, wcs), 38.2 MHz / 68.5 deg (ff, 1.32 V, -20 C, bcs), 43.2 MHz / 65.9 deg (ss, 1.08 V, -20 C,
bcs), 23.9 MHz / 73.8 deg (ff, 1.32 V, 85 C, wcs); the three corners are in the CI run of e3045a0
(47.2 MHz / 56.3 deg at ss, 20.8 MHz at ff). The loop's slowest cases are the hot fast-device ones,
not the hot slow-device one that the plan named: at 85 C the ff devices' stage 1 has the lower gain
(A1 23.1 dB against 24.5 dB).

Each attempt below ran stab on the schematic core with the drawn core's wiring:
`signoff sim signoff/readout.toml stab --corner tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C --samples 0 -j 3`
and `signoff sim benches/crossings.toml stab --corner ss_1p08V_85C_wcs,ff_1p32V_m20C_bcs --samples 0 -j 2`.

| Attempt | Change | tt | ss_1p08V_m20C | ff_1p32V_85C | ss_1p08V_85C_wcs | ff_1p32V_m20C_bcs |
|---|---|---|---|---|---|---|
| 14 | stage-2 loads (core and replica) rppd of the same resistance at tt (0.5/75 um, 38.2 kohm; 0.5/35 um) | 68.3 deg at 32.7 MHz | 63.6 deg at 42.2 MHz, reg_p not measured | 73.9 deg at 25.2 MHz | 68.3 deg at 29.0 MHz | 66.9 deg at 39.2 MHz |
| 15 | 14 with the PMOS-gate loads 0.5/100 um (50.6 kohm) | 64.9 deg at 34.8 MHz | 60.2 deg at 43.2 MHz, reg_pm 73.2 | 70.8 deg at 27.4 MHz | 65.1 deg at 30.7 MHz | 63.3 deg at 41.6 MHz |
| 16 | 14 with driver A's degeneration 2.45 kohm (rhigh 1/1.55 um) | 66.4 deg at 34.6 MHz | 61.4 deg at 43.6 MHz, reg_p not measured | 72.3 deg at 26.9 MHz | - | - |

In attempt 14 the PMOS-gate coarse loop has no range at ss: rppd is 41.7 kohm there where rhigh
was 54 kohm, so the load alone draws (VDD - VGPREF)/R = 13.1 uA, more than driver A gives (11.5 uA
with the coarse source off: VCTRLP at 1.067 V, the replica's GPR 65 mV above VGPREF, the trim 82 mV
from mid-range; an operating-point print in a copy of the stab deck, not kept), and stab's reg_p
measure finds no crossing. Attempt 16's stronger driver A does not restore it; attempt 15's higher
load does, at the cost of the PMOS-gate pole (3.4 deg at ss).

Attempt 17 (not kept) tried the plan's stage-1 tail in saturation at ss: the tail and every device
on VBP (its diode XB2, the replica tail, the EA_N level shifters, the trims' tails, VHMID's source)
three times wider at the same length, so that the tail's inversion level, and its saturation
voltage, fall by about 3x at the same current. stab at ss_1p08V_m20C alone (`signoff sim
signoff/readout.toml stab --corner ss_1p08V_m20C --samples 0`, on attempt 15): 61.6 deg at 43.4 MHz
against 60.2 deg, stage 1's lag at the crossover 21.8 deg. The stack at ss leaves the tail too
little voltage whatever its width: stage 1's NMOS takes 0.484 V and its PMOS 0.503 V at 1.08 V
(tail VDS 93 mV, an operating-point print of attempt 14 at ss in a copy of the stab deck, not kept),
and 150 mV would need about 3.7 times the input devices' width (n*UT*ln(W) in weak inversion),
which the input capacitance (beta, noise) does not allow. The 1.4 deg were not worth a VBP network
three times larger.

From attempt 18 the stage-3 references carry a flat half from IBIAS and a rising half from an rppd
constant-gm generator in dzreg (design notes, ra_core, "Stage-3 reference"). The crossings'
columns: `signoff sim benches/crossings.toml stab --corner ff_1p08V_85C,ff_1p32V_85C_wcs,ss_1p32V_m20C,ss_1p08V_m20C_bcs,ss_1p08V_85C_wcs,ff_1p32V_m20C_bcs --samples 0 -j 3`
(or the two named). "op" marks a run whose operating point was not found (no figure).

| Attempt | Change | tt | ss_1p08V_m20C | ff_1p32V_85C | ff_1p32V_85C_wcs | ss_1p32V_m20C | other crossings |
|---|---|---|---|---|---|---|---|
| 18 | 15 with the rising reference | 64.8 deg at 34.9 MHz | 61.1 deg at 41.4 MHz | 69.1 deg at 29.8 MHz | - | - | ss 85 C wcs 64.4 deg at 31.6 MHz; ff -20 C bcs 63.6 deg at 41.0 MHz |
| 19 | 18 with driver A's bypass 12/4 um (0.59 pF, zero near 83 MHz) | 65.7 deg at 35.3 MHz | 61.7 deg at 42.2 MHz (with starting guesses for the generator) | 69.8 deg at 30.0 MHz | 70.8 deg at 26.4 MHz | 60.1 deg at 44.9 MHz (cm_pm 55.4) | ff 1.08 V 85 C 70.8 deg at 28.0 MHz; ss 1.08 V -20 C bcs 61.4 deg at 46.0 MHz; ss 85 C wcs 65.2 deg at 31.9 MHz; ff -20 C bcs 64.5 deg at 41.5 MHz |
| 20 | 19 with every driver degeneration (core and replica) in rppd of the same resistance | 65.7 deg at 35.2 MHz | op | 73.6 deg at 26.4 MHz | 71.2 deg at 26.1 MHz | 55.6 deg at 48.6 MHz | ff 1.08 V 85 C 74.2 deg at 24.8 MHz; ss 1.08 V -20 C bcs 62.4 deg at 45.1 MHz; ss 85 C wcs op |
| 21 | 19 with driver B's bypass 24/4 um (1.17 pF) | 66.5 deg at 35.6 MHz | 62.8 deg at 43.3 MHz | - | 71.4 deg at 26.5 MHz | 61.1 deg at 46.1 MHz | - |
| 22 (kept) | both bypasses twice the first (16/4 and 32/4 um: 0.78 and 1.56 pF, zeros near 62 MHz) | 67.8 deg at 36.6 MHz | 63.0 deg at 45.6 MHz | - | 72.9 deg at 27.0 MHz | 61.1 deg at 49.0 MHz | - |
| 23 | both bypasses three times the first | 68.5 deg at 38.9 MHz | op | - | 74.5 deg at 28.4 MHz | 57.7 deg at 54.1 MHz | - |

Attempt 20 shows what the rhigh degeneration does: its -2300 ppm/K lowers the drivers' gain in the
cold and raises it in the heat, the only term left that moves against stage 1's 1/UT; in rppd it
costs 5 deg at 1.32 V, -20 C and 3 MHz at 1.08 V, 85 C. Its process spread is what the crossings
see instead (a cold, bcs case is the fast one). A resistor ratio cannot separate the two: rppd over
rhigh moves 0.88-1.2 over the process corners and 0.88-1.16 from -20 to 85 C, so any exponent that
cancels stage 1's 1.43x in temperature adds a process spread of the same size; Gm3 could carry it
only with Iq proportional to T squared, which the Iq target (+-10 %) forbids. The bypass zeros
(attempts 19, 21, 22) add phase lead near the crossover and raise the crossover at every corner
together; at three times the first (23) the fast cold case loses what the lead gave.
