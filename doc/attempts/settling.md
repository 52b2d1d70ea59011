# settling: attempts at the slow corner with the trimmed core

The row asks for a settling error of at most 0.1 % at the sampling instant at every corner. The
core with per-side deadzone trims (stage-3 PMOS 1/0.45 um) gives, from the schematic with
`signoff sim signoff/readout.toml settle --corner tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C -j 1 --samples 0`:
tt 0.00033 %, ss 0.765 %, ff 0.360 % (overshoot 0.049 %, 0.766 %, 0 %).

At ss_1p08V_m20C the outputs' common mode sits 168 mV above VCM after the step, so the side whose
output rises must carry both the differential step and the common-mode step: its stage-3 PMOS
slews at about 30 uA for 25 ns and the output lands 2.4 mV past its final value at the sampling
instant, from where the quiescent current pulls it back over the next 100 ns. (Waveforms of a
copy of the settle deck at ss, not kept, schematic.)

| Attempt | Change | ss error | ss overshoot | ss loop_pm | Kept |
|---|---|---|---|---|---|
| 1 | stage-3 PMOS and its reference copy 1 um -> 2 um wide | 0.115 % | 2.98 % | 58.5 deg | no: loop_pm and overshoot fail |

Attempt 1 ran on a copy of ip/ra_core.spice (not kept) through the settle and stab benches
(`--corner ss_1p08V_m20C --samples 0`). A wider PMOS halves the slewing but loads stage 2's PMOS
gate, so the loop's crossover moves from 59 to 65 MHz and the margin falls below 60 deg. The
common-mode step itself is the output_cm row's cause (Cref against the bench sensor at the
capacitor corners); the common-mode charge balance built for that row removes most of the
common-mode slewing, and the row is to be measured again on it before the core is resized.

## The drawn core (extracted)

Every settle run below simulates the extracted core (`make layout`, then `signoff sim
signoff/readout.toml settle --corner C --samples 0 --out build/signoff/NAME`). The trimmed core as
drawn gave 2.82 % at ss_1p08V_m20C (overshoot 4.76 %), set by transfer 5 (-FS after -FS, the ADC
capacitors holding the previous same-sign value): 352.8 mV at the sampling instant against
363.0 mV at 400 ns; the other three transfers read 0.03-0.35 %.

| Attempt | Change | ss error / overshoot | ff error / overshoot |
|---|---|---|---|
| 2 | NMOS-gate loads 0.5/5.5 um, about 18 kohm (loop_pm attempt 5) | 4.54 % / 3.60 % (code 43) | 47.3 % / 6.50 % (code 25) |
| 3 | driver B doubled on the 18 kohm load, 26 kohm between X1P and X1N, new rows (loop_pm attempt 12) | 1.74 % / 2.64 % (code 43) | 4.80 % / 6.92 % (code 19) |
| 4 (kept) | attempt 3 without the resistor between X1P and X1N (loop_pm attempt 13) | 0.427 % / 2.82 % | 1.08 % / 6.90 % |

Attempt 2 failed by slewing: transfer 2 at ff reached -239.5 mV at the sampling instant against
-439.9 mV. With a single driver on 18 kohm the NMOS gate rises at most to the driver's current
times the load plus VGNREF, about 0.4 V at ff, where the 4/0.6 um stage-3 NMOS pulls down little
more than its quiescent current. loop_pm's attempt 12 keeps that voltage (a doubled driver B on the
halved load).

Attempt 3 at ss (`--out build/signoff/settle_ss2`): transfers 2-5 read 0.29, 0.08, 0.38 and 1.74 %;
transfer 5 (-FS after -FS) is again the worst, 356.4 mV at the sampling instant against 362.7 mV.
The margin from 52.7 to 65.1 deg took a third of that error and half the overshoot, so what is
left is not ringing of the small-signal loop: the frames that start with the ADC capacitors holding
a same-sign value kick the outputs past their final value as the sampler closes, and the core
pulls them back through its quiescent-biased stage 3. The row stays missed at ss. At ff (`--corner
ff_1p32V_85C --out build/signoff/settle_ff2`) transfers 2-5 read 2.27, 0.81, 4.80 and 0.99 %:
the frames after an opposite full scale are still short at the sampling instant (420.8 mV against
442.0 mV), the slow settling of a crossover that the stage-1 resistor moved from 21.4 to 14.8 MHz at
ff. The next attempt should lower the slow corner's crossover without the fast corner's, or
give stage 3 more drive than its quiescent bias, not lower A1 at every corner.

The cause given above for transfer 5 was not the whole story. The trims kept integrating their
held error through each 400 ns transfer, so the settle bench's reference values moved with the
transfer's history (design review, C5), and the transfers after an opposite full scale started
on the wrong side, because the sampler closed onto the ADC capacitors that still held the
previous sample (C3). On the kept design of attempt 4 the worst transfer is 4 (-FS after +FS) at
both ss and ff (section Revision 3 below).

Attempt 4 drops the resistor between the stage-1 outputs, so that the fast corner keeps its
crossover (21.3 MHz at ff against 14.8 MHz with it). It ran on a copy of this design with that
one device removed, drawn and extracted again (`make layout`, then `signoff sim
signoff/readout.toml settle --corner ff_1p32V_85C,ss_1p08V_m20C -j 2 --samples 0`): 0.427 %
(overshoot 2.82 %, output common mode -4.2 mV) at ss and 1.08 % (6.90 %, +1.9 mV) at ff. The
trimmed core as first drawn read 2.82 % at ss and 0.167 % at ff (overshoot 6.93 %, `signoff sim
signoff/readout.toml settle --corner ff_1p32V_85C --samples 0`, extracted). Attempt 4 is kept as
the best worst corner of the four designs (1.08 % against 2.82 %, 4.80 % and 47.3 %); the row
stays missed at ss and ff, with loop_pm at ss also missed (56.9 deg). Each attempt traded the
slow corner against the fast one: the loop's crossover spans 21 to 46 MHz over the corners, and a
design that holds 60 deg at ss (crossover under about 40 MHz) leaves ff too slow for 40 ns, and
one fast enough at ff rings at ss. A corner-tracking bias of the deadzone, or a stage 3 that
drives more than its quiescent current, is the next step; it is not built.

The CI run on a clean clone (`bash .ci/run`, `signoff run signoff/readout.toml`) repeats attempt 4
on the committed design: 0.069 % at tt_1p20V_27C, 0.427 % at ss_1p08V_m20C, 1.08 % at
ff_1p32V_85C, and 0.039 to 0.149 % over the ten mismatch seeds at tt (the settling_mismatch row,
missed by seed 1). The CI run of commit 765ba4e, whose settle deck runs a 1 ns step ceiling with
breakpoints every 0.3 ns over the first 45 ns of each measured transfer (doc/design-notes.md,
section Benches), reads 0.070 %, 0.429 % and 1.073 %, and 0.040 to 0.150 % over the ten seeds;
the design did not change.

## Revision 3: pull-down, trim hold, clear

The review of the corners (design review, C3-C5) decomposed the settle bench's transfers on the
design of attempt 4. This revision's settle deck, which also prints the slewing time and the
trims' hold nodes, reads that design (commit eda46a8, in a separate work tree, `signoff sim
signoff/readout.toml settle --corner ss_1p08V_m20C,ff_1p32V_85C -j 2 --samples 0`) as follows.

| Transfer | ss error / slewing | ff error / slewing |
|---|---|---|
| 2, +FS after -FS | 0.088 % / 24.0 ns | 0.240 % / 28.2 ns |
| 3, +FS after +FS | 0.042 % / 9.2 ns | 0.057 % / 16.5 ns |
| 4, -FS after +FS | 0.429 % / 23.7 ns | 1.073 % / 33.9 ns |
| 5, -FS after -FS | 0.144 % / 10.7 ns | 0.124 % / 17.8 ns |

The hold nodes moved by up to 590 mV over a 400 ns transfer at ss, and the settled values of
equal input differed by 768 uV at ss and 177 uV at ff. Each attempt below ran `signoff sim
signoff/readout.toml settle --corner tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C -j 3 --samples 0` on
the extracted core (`make layout` first).

| Attempt | Change | tt | ss | ff | Slewing, worst (ns) |
|---|---|---|---|---|---|
| 5 | stage-3 NMOS 6/0.4 um with its copies; a TG between the trim integrator's output and VH (commit 21009e7) | 0.018 % | 0.292 % | 0.074 % | 21.5 (ff) to 24.0 (ss) |
| 6 | the hold switch at the output devices' sources, above XMAC's degeneration (commit 4279eb2) | 0.029 % | 0.282 % | 0.079 % | 23.2 (ff) to 23.9 (ss) |
| 7 (kept) | attempt 6 with the sampler's clear, phase C (commit 9383b94) | 0.028 % | 0.042 % | 0.027 % | 12.0 (tt) to 19.2 (ff) |
| 8 | attempt 5's hold switch with the clear (commit f27117a) | 0.028 % | 0.076 % | 0.022 % | 12.2 (tt) to 18.7 (ff) |

Attempts 5 and 6 bring ff under the limit: the shorter NMOS pulls down faster at the NMOS-gate
ceiling, and slewing at ff falls from 34 to 22-23 ns. At ss the transfers after an opposite full
scale still slew 24 ns and miss. The hold switch of attempt 5 left the integrator's output node
to rail during the transfer and put 13-15 mV back on VH when it closed again; attempt 6 moves the
switch to the output devices' sources (design notes, section ra_core). Attempt 7 clears the ADC
capacitors before the sampler closes, so that every transfer starts from zero on the ADC side:
all four transfers then slew in 12 ns at tt, 18 ns at ss and 18-19 ns at ff, and the row is met
at the three corners. Attempt 8 takes attempt 5's hold switch back with the clear, because attempt
7's switch in the output devices' sources lets the trims drift in 10 MS/s frames and misses the
function row at ff (doc/attempts/function.md, attempts 6 and 7). Its figures above ran in a
separate work tree with attempt 7's row placement. Drawn in its own rows and run on a clean clone
of commit 21876a7 (`bash .ci/run`, stopped before its end), it read 0.024 % at tt and ff, found
no operating point at ss, and missed the function row (0.119 %) and frame_memory (0.044 %) at ss,
so attempt 7 is kept. The overshoot stretch row, read after the sampler has closed, is 2.7 % at
ss for attempt 7 (the loop's ringing at 56 deg of margin) and 1.4 % at tt.

