# iq: attempts at the fast corner

The row asks for the output-stage quiescent current within 25 % of its typical value at every
corner. Each attempt below changed ip/ra_core.spice and was measured with
`signoff sim signoff/readout.toml iq --corner C --samples 0` (schematic), against the typical
value of the same design at tt_1p20V_27C.

| Attempt | Change | tt (uA) | ss | ff |
|---|---|---|---|---|
| 1 | stage-2 degeneration 4 kohm on both drivers, Iq references 1.25 uA | 1.96 | op not found (before the bench's nodesets) | 2.37 (+21 %) |
| 2 | driver A's degeneration 3 kohm, Iq references 1.0 uA | 1.68 | 1.65 (-2.0 %) | 2.25 (+34 %) |
| 3 | reference currents from unit copies of the bias diodes (5 uA, no 0.4 um mirrors), stage-3 references at K = 5, NMOS mirrors at L = 2 um | 1.235 | 1.164 (-5.8 %) | 1.590 (+28.7 %) |
| 4 | attempt 3 plus a follower from each reference's drain to its gate, so that the reference drains sit near 0.6 V | 0.941 | 0.699 (-26 %) | 1.371 (+46 %) |

Four attempts are recorded; the row stays pending, and attempt 2 is the design kept. Attempt 2
closed the regulation loop of the PMOS gate at ss and cost the fast corner. The operating points
of the stab bench showed that the reference currents themselves moved by -28 % and +50 % over the
corners (0.4 um mirrors against 2 and 4 um diodes), which attempt 3 removed; but its lower Iq
(1.24 uA) cost the fast corner's transfers in the CI run of `bash .ci/run` on it: settling 4.8 %,
function 4.7 % and inl 0.62 % at ff_1p32V_85C, and settling_mismatch rose to 0.083 % at tt. It was
reverted. Attempt 4 tested the idea that the remaining excess is the core's higher drain voltage:
it widened the spread and was reverted too, so the cause of the excess at ff is not found yet.
The next attempt should take the reference currents from unit copies, as attempt 3 did, while
keeping Iq near 1.7 uA.

## The trimmed core

The core that replaced attempt 2 takes every reference current from a unit copy of the bias diode
(2/8 um at IBIAS/3, cascoded on VT = VDD/2), holds the NMOS reference's drain at VT, and trims each
side's deadzone against the references in reset and hold. From the schematic with
`signoff sim signoff/readout.toml iq --corner tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C -j 1 --samples 0`:
1.725 uA at tt (+0.30 % of the declared 1.72 uA), 1.701 uA at ss (-1.10 %), 1.774 uA at ff
(+3.14 %). The row is met at every corner.
