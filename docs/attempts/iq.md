# iq: attempts at the fast corner

The row asks for the output-stage quiescent current within 25 % of its typical value at every
corner. Each attempt below changed ip/ra_core.spice and was measured with
`signoff sim signoff/readout.toml iq --corner C --samples 0` (schematic), against the typical
value of the same design at tt_1p20V_27C.

| Attempt | Change | tt (uA) | ss | ff |
|---|---|---|---|---|
| 1 | stage-2 degeneration 4 kohm on both drivers, Iq references 1.25 uA | 1.96 | op not found (before the bench's nodesets) | 2.37 (+21 %) |
| 2 | driver A's degeneration 3 kohm, Iq references 1.0 uA | 1.68 | 1.65 (-2.0 %) | 2.25 (+34 %) |

Two attempts are recorded; the row stays pending. Attempt 2 closed the regulation loop of the
PMOS gate at ss and cost the fast corner. The references are diode-connected stage-3 copies whose
drains sit at their gates, while the core's drains sit at VCM, so drain-induced shifts at 85 C
are not replicated; a reference held at VCM is the next attempt.
