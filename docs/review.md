# Design review: runs that answer each finding

Each finding of the design review (doc/design_review.rst) is answered by a test or run of the
first cut. All figures are from the schematic. A run named `signoff sim ... --samples 0` was made
with that command from the repository root, one bench at one corner (the mismatch runs without
`--samples 0`, ten fixed seeds); the CI run of `signoff run signoff/readout.toml` repeats every
corner row. The table gives each finding's test or run, its command and the figure it gave.

| Finding | Test or run | Command | Figure |
|---|---|---|---|
| DR1 | stab: differential loop at every corner | `signoff sim signoff/readout.toml stab --corner C --samples 0` | tt 49.6 MHz, 63.4 deg (after the last Iq change: 64.0 deg); ff 72.9 deg; ss 50.4 deg, below the 60 deg limit (listed) |
| DR2 | noise at 27 C and 85 C | `signoff sim signoff/readout.toml noise --corner tt_1p20V_27C --samples 0` | 183 uV at 27 C, 187 uV at 85 C (limit 300); gm1 = 3.6 mS a half at the operating point |
| DR3 | iq, ten seeds at tt (the row) | `signoff sim signoff/readout.toml iq --corner tt_1p20V_27C` | no-go: -48 % to +146 %, sigma 70 %, 9 of 10 seeds outside +/-25 % (listed); the run at ss is not made yet |
| DR4 | startup at every corner | `signoff sim signoff/readout.toml startup --corner C --samples 0` | Iq at 2 us within 0.015 % (tt), 0.0014 % (ss), 0.059 % (ff) of its final value; no oscillation (0.005 %, 0.0005 %, 0.02 % peak to peak) |
| DR5 | iq through VDDOP and VDDON | `signoff sim signoff/readout.toml iq --corner C --samples 0` | 1.68 uA a half at tt; -2.0 % at ss, +34 % at ff (listed) |
| DR6 | convert: the first frame after READY | `signoff sim signoff/readout.toml convert --corner tt_1p20V_27C --samples 0` | CONVERT-TT |
| DR7 | .op checks of noise and stab | noise and stab commands above | noise: outputs -0.93 mV (27 C) and -1.12 mV (85 C) from VCM; stab: Iq and outputs printed on its "op:" line, within the check at tt and ff |
| DR8 | cm_mv of convert; cm_pm of stab | convert and stab commands above | cm_pm 61.6 deg (tt), 71.6 deg (ff), 51.0 deg (ss); cm_mv: CONVERT-CM |
| DR9 | iq_frame_ua of convert against iq | convert command above | CONVERT-IQ |
| DR10 | settle at ss: summing-node common-mode swing; switches edge mismatch | `signoff sim signoff/readout.toml settle --corner ss_1p08V_m20C --samples 0` | swing 94.5 mV at ss, 30.8 mV at tt; excitation edges within 1.6 % (tt) and 9.3 % (ss) |
| DR11 | CI wall time | `.ci/run` | printed by .ci/run at its end |
