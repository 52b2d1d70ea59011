# Design review: runs that answer each finding

Each finding of the design review (doc/design_review.rst) is answered by a test or run of the
first cut. All figures are from the schematic. A run named `signoff sim ... --samples 0` was made
with that command from the repository root, one bench at one corner (the mismatch runs without
`--samples 0`, ten fixed seeds); the rows marked CI come from the run of `bash .ci/run` (`signoff run
signoff/readout.toml`, 2026-12-20, 1889 s on 8 cores), which repeats every corner row. The table gives each finding's test or run, its command and the figure it gave.

| Finding | Test or run | Command | Figure |
|---|---|---|---|
| DR1 | stab: differential loop at every corner | `signoff sim signoff/readout.toml stab --corner C --samples 0` | CI: tt 48.6 MHz, 64.0 deg; ss 64.6 MHz, 50.4 deg (listed); ff no figure (see DR7); a run at ff with the earlier typical value gave 72.9 deg |
| DR2 | noise at 27 C and 85 C | `signoff sim signoff/readout.toml noise --corner tt_1p20V_27C --samples 0` | 183 uV at 27 C, 187 uV at 85 C (limit 300); gm1 = 3.6 mS a half at the operating point |
| DR3 | iq, ten seeds at tt (the row) | `signoff sim signoff/readout.toml iq --corner tt_1p20V_27C` | no-go: -48 % to +146 %, sigma 70 %, 9 of 10 seeds outside +/-25 % at tt (listed); at ss (`signoff sim signoff/readout.toml iq --corner ss_1p08V_m20C`) 9 seeds gave -57 % to +158 % and one found no operating point |
| DR4 | startup at every corner | `signoff sim signoff/readout.toml startup --corner C --samples 0` | Iq at 2 us within 0.015 % (tt), 0.0014 % (ss), 0.059 % (ff) of its final value; no oscillation (0.005 %, 0.0005 %, 0.02 % peak to peak) |
| DR5 | iq through VDDOP and VDDON | `signoff sim signoff/readout.toml iq --corner C --samples 0` | 1.68 uA a half at tt; -2.0 % at ss, +34 % at ff (listed) |
| DR6 | convert: the first frame after READY | `signoff sim signoff/readout.toml convert --corner tt_1p20V_27C --samples 0` | CI: held error 0.0076 % (tt), 0.039 % (ss), 0.35 % (ff, listed); held values +428.5, -428.5, -428.5 mV at tt, first frame included |
| DR7 | .op checks of noise and stab | noise and stab commands above | CI: noise, outputs -0.93 mV (27 C) and -1.12 mV (85 C) from VCM, Iq 1.68 and 1.72 uA; stab, Iq 1.68 uA (tt) and 1.65 uA (ss) with outputs within 1 mV of VCM; at ff Iq is 2.25 uA, +34 %, so the check stops the bench and it gives no figure (listed) |
| DR8 | cm_mv of convert; cm_pm of stab | convert and stab commands above | cm_pm 61.6 deg (tt), 71.6 deg (ff), 51.0 deg (ss); cm_mv (CI) -0.3 mV (tt), +174.9 mV (ss), -189.2 mV (ff): the common-mode case S3, listed |
| DR9 | iq_frame_ua of convert against iq | convert command above | CI: iq_frame_ua 1.83 uA (tt), 1.82 uA (ss), 2.30 uA (ff), the larger half at the end of the reference's 400 ns transfer; the static iq bench gives 1.68, 1.65 and 2.25 uA |
| DR10 | settle at ss: summing-node common-mode swing; switches edge mismatch | `signoff sim signoff/readout.toml settle --corner ss_1p08V_m20C --samples 0` | CI: summing-node common-mode swing 28.3 mV (tt), 105.9 mV (ss), 113.5 mV (ff); settling 0.030 % at ss; excitation edges within 1.6 % (tt) and 9.3 % (ss) by the switches bench |
| DR11 | CI wall time | `.ci/run` | 1889 s on 8 cores for the whole of .ci/run, of which 1860 s is `signoff run`; the aim is 1800 s |
