# function: the slow corner

The row holds the held value of a full-scale frame at 10 MS/s within 0.1 % of a 400 ns transfer,
at every corner. convert measures it from EN, logic in the loop, against a reference front end
whose frames follow 200 ns resets, so frame memory enters the row. Figures are from the schematic.

| Attempt | Design | Command | Figure at ss_1p08V_m20C |
|---|---|---|---|
| 1 | cmbal, cmcmp, six calibration frames; ra_core with 0.5/1 um auto-zero switches | `signoff sim signoff/readout.toml convert --corner ss_1p08V_m20C --samples 0 --out build/signoff/convert_ss` | 2.31 % (missed) |
| 2 | attempt 1, ra_core in a copy (not kept) with NMOS 4 um / PMOS 8 um auto-zero switches | deck not kept, below | 0.010 % |
| 3 | attempt 1, ra_core in a copy (not kept) with NMOS 8 um / PMOS 4 um auto-zero switches (the core redesign's sizes) | deck not kept, below | 0.009 % |

Attempt 1 held +370.41 mV (-FS after the -FS calibration frames), -387.90 mV (+FS after -FS) and
-371.02 mV (+FS after +FS) against +/-379.16 mV from the reference: the two +FS frames differ by
16.9 mV, a memory of +/-2.3 % with the previous frame's sign.

The deck (not kept) is the settle bench's front end at ss_1p08V_m20C with the phases of the frame
(60 ns reset, 40 ns transfer, PWL through 100 ohm), code 44 with the half step (the code convert
found), the bench sensor and ADC load. It runs four frames at 60 ns resets (-FS after -FS, +FS
after -FS, +FS after +FS, -FS after +FS), three 40 ns frames after 200 ns resets, and two 400 ns
transfers after 200 ns resets as its reference; each value is read 3 ns after the sampler opens,
as convert reads. Held values in mV:

| ra_core auto-zero switches | 60 ns resets | 200 ns resets | 400 ns reference |
|---|---|---|---|
| NMOS 0.5 um, PMOS 1 um | 370.35, -387.94, -370.96, 387.92 | 379.16, -379.13, -379.17 | -379.14, 379.17 |
| as above, 260 fF more on each summing node | 369.23, -389.01, -370.16, 388.97 | 379.11, -379.11, -379.11 | -379.09, 379.12 |
| NMOS 4 um, PMOS 8 um | 379.18, -379.12, -379.18, 379.12 | 379.18, -379.12, -379.18 | -379.15, 379.15 |
| NMOS 8 um, PMOS 4 um | 379.18, -379.12, -379.18, 379.12 | 379.18, -379.12, -379.18 | -379.15, 379.15 |

The first row reproduces convert's frames within 0.1 mV. With 200 ns resets the memory is gone
although the ADC capacitors still hold the previous frame's value, so the sampler, the
calibration and the reference's timing add less than 0.01 %. At the end of a 60 ns reset, the
side that the previous transfer pushed one way still has 28-29 mV across its auto-zero switch
(X1 against the summing node), the other side 1-3 mV (the run with 260 fF more, the only one with
the small switches that saved those nodes); with NMOS 8 um / PMOS 4 um both sides have 1 uV.
Errors against the reference of the same sign, worst of the seven 40 ns frames: 2.33 % with the
small switches (2.62 % with 260 fF more), 0.010 % and 0.009 % with the larger ones.

The fix is the core's: its auto-zero switches, which the trimmed core carries (attempts 4 and 5
below).

The same design meets the row at the other corners: 0.0019 % at tt_1p20V_27C
(`signoff sim signoff/readout.toml convert --corner tt_1p20V_27C --samples 0 --out
build/signoff/convert_tt4`) and 0.065 % at ff_1p32V_85C (`--corner ff_1p32V_85C --out
build/signoff/convert_ff`), where the +FS frame after -FS is 0.32 mV short of the reference.

## The drawn core (extracted)

Every run below simulates the extracted core in both the readout and its reference front end.

| Attempt | Design | Command | ss_1p08V_m20C | tt_1p20V_27C | ff_1p32V_85C |
|---|---|---|---|---|---|
| 4 | the trimmed core as first drawn (auto-zero switches NMOS 8 um / PMOS 4 um) | `signoff sim signoff/readout.toml convert --corner ss_1p08V_m20C --samples 0`; tt from a copy of the convert deck (not kept) with `.options klu` | 0.625 % (output CM -3.1 mV) | 0.329 % | - |
| 5 | the kept core: driver B doubled on half its load, new rows (doc/attempts/settling.md, attempt 4) | `bash .ci/run` on a clean clone (`signoff run signoff/readout.toml`) | 0.159 % (output CM -2.4 mV) | 0.055 % | 0.264 % (output CM -14.5 mV) |

With the larger auto-zero switches the frame memory of attempt 1 is gone; what is left at ss
and ff follows the settling row (0.427 % and 1.08 % on the settle bench, attempt 5), from the
loop's speed at the two ends of the corners. The row stays missed at ss and ff.

The same design read again in the CI run of commit 765ba4e (`bash .ci/run` on a clean clone),
whose convert deck takes a 1e-13 C charge floor and breakpoints every 0.3 ns over the three
measured transfers (doc/design-notes.md, section Benches): 0.155 % at ss_1p08V_m20C (code 43),
0.056 % at tt_1p20V_27C (code 33 where the earlier run found 32) and 0.302 % at ff_1p32V_85C
(code 20; the second held value -442.22 mV against -443.56 mV). The 0.264 % of attempt 5 at ff
was read with a 1 ns step ceiling throughout, which misreads the first 40 ns of a transfer; this
is not a new attempt, the design did not change. With breakpoints every 0.1 ns a run of a copy (not kept) read
0.137 % at ss, so the figure carries about 0.02 % of step error at ss.

## Revision 3: pull-down, trim hold, clear

Each run below simulates the extracted core (`make layout` first) with `signoff sim
signoff/readout.toml convert --corner C --samples 0`; the frames bench is `signoff sim
signoff/readout.toml frames --corner C --samples 0` (sixteen frames at 10 MS/s; the hold nodes'
and the stage-3 currents' move from the first frame to the sixteenth, sides P / N).

| Attempt | Design | convert | frames at ff_1p32V_85C | Kept |
|---|---|---|---|---|
| 6 | stage-3 NMOS 6/0.4 um, hold switches in the trims' output sources, the sampler's clear (commit 9383b94) | 0.072 / 0.065 / 0.114 % at ss/tt/ff (four frames); 0.131 % at ff (five frames, commit e27f204) | -14.8 / +15.9 mV, -11.8 / +1.0 % | yes |
| 7 | attempt 6 with the hold switch as a TG between the output devices' drains and VH (the first hold switch of doc/attempts/settling.md, attempt 5) | 0.068 % at ff (five frames); drawn in its own rows, 0.119 / 0.044 / 0.039 % at ss/tt/ff and frame_memory 0.044 % at ss (clean clone of commit 21876a7) | -0.8 / +18.7 mV, -6.1 / +2.4 % | no |
| 8 | attempt 6, and in hold each output device's source on its gate | - | -14.1 / -34.7 mV, -19.7 / -26.9 % | no |
| 9 | a TG from the output devices' drains to VH while sampling and to a follower of VH in hold | - | +5.8 / -9.4 mV, -5.6 / -11.8 % | no |
| 10 | attempt 6, the trims sampling only from about 12 ns into the reset (AZ with its rise delayed by one IBIAS unit on a 30 fF node) | - | +52.8 / -58.0 mV, +15.6 / -29.4 % | no |

Attempts 8 to 10 ran on copies of ip/ra_core.spice (not kept), each drawn and extracted.

Attempt 6 missed the row at ff: the -FS frames read 444.60 and 444.68 mV against 445.11 mV from
the reference. The outputs were still settling at the sampling instant (ADCP - ADCN moved by
0.3 mV over the last 2.7 ns before PHS fell, on a tail of about 6 ns at the loop's slowest
corner), while the settle bench, whose 400 ns transfers start from the trims' static state, read
0.027 % there. In 10 MS/s frames the trims settled elsewhere: their hold switches cut the output
devices' sources, the trims integrated only in reset, and what they saw there did not average to
zero, so side P's deadzone widened and its Iq fell by 11.8 % over sixteen frames, which slowed
the tail. With the TG of attempt 7 the output node rails while the switch is open and returns a
few mV to VH when it closes; on the frames bench side P then holds its Iq within 6.1 %, and
convert meets the row at ff (0.068 %), but it misses at ss (0.119 %), where that returned charge
is largest, and so does frame_memory (0.044 %). Attempt 10 shows that the first ns of a reset are
not the cause: without them the trims drift further. Attempt 6 is kept, and the row stays missed
at ff. What is left to try is a trim whose sampled error is integrated for a fixed time each
frame, whatever the transfer's length, or a loop fast enough at ff that its tail ends before the
sampling instant (the loop's speed over the corners is the next revision's; attempts 11 and 12 below).

## Attempts on the loop revision's core

The loop revision (doc/attempts/loop_pm.md, attempts 14-23: rppd stage-2 loads, a rising reference,
larger bypasses) moved the crossover at ff_1p32V_85C from 20.8 to 29.0 MHz and settle at ff on the
extracted core to 0.023 % at ff, 1.08 V, 85 C, bcs (section Corner crossings of the design notes).
convert at ff (`signoff sim signoff/readout.toml convert --corner ff_1p32V_85C,ss_1p08V_m20C
--samples 0 -j 2`, extracted core of commit e68edf2) still reads 0.159 % at ff (0.087 % at ss,
frame_memory 0.0095 / 0.0056 %). The loop's tail is not what is left: the held values are
+445.24 / -445.06 mV (frames 1 and 3) against references of +445.82 / -444.35 mV, so the frames
and the references agree in gain (445.15 against 445.09 mV) and differ in offset, +0.09 mV in the
frames against +0.74 mV in the 400 ns references. The frames' stage-3 currents are 1.75 / 2.12 uA
(sides P / N) against 1.87 uA static.

| Attempt | Design | convert at ff_1p32V_85C | Kept |
|---|---|---|---|
| 11 | the loop revision, and the trims' off switch XOFH 0.5/1 um: its leakage at ff and 85 C moved the hold node by 1.9 mV over 400 ns (0.9 mV with it; settle on the schematic) | 0.160 %, references +445.82 / -444.35 mV, frame_memory 0.0085 %; in the CI run of c400b69 0.109 % at tt and 0.104 % at ss | no (reverted in a1785ee) |
| 12 | 11 with the hold switches and their always-on copies (XHSP, XHSN, XHRP, XHRN) 0.5/0.5 um: hold-node drift -0.05 mV, but a -1.4 mV step when they open (settle on the schematic) | 0.114 %, references +445.80 / -444.37 mV, held +445.38 / -444.88 mV | no: ss and tt not run |

Both ran `signoff sim signoff/readout.toml convert --corner ff_1p32V_85C --samples 0` on the
extracted core (attempt 12 in a work tree, not kept). Neither moves the references' offset: its
source is not the hold node's leakage. Attempt 12 moves the frames' offset towards it and was
not run at ss and tt, where attempt 7's hold variant had failed. Attempt 11 went into the CI run
of commit c400b69, which read 0.109 % at tt (the function_typ row, 0.065 % on e3045a0's core) and
0.104 % at ss (0.087 % without the long off switch), so it was taken out again (a1785ee). The
design kept is the loop revision's core of e68edf2: 0.087 % at ss, 0.159 % at ff, 0.105 % at tt
(`signoff sim signoff/readout.toml convert --corner tt_1p20V_27C --samples 0` at a1785ee). At
tt the CI run's frames read +399.45 / -399.18 mV against references of +399.55 / -398.75 mV: as at
ff, the references carry more offset (+0.40 mV) than the frames (+0.14 mV). On that core the row stayed missed; the next step then was to find where the 400 ns
references' offset of +0.74 mV comes from (the settle bench's 400 ns transfers read +442.06 / -442.06 mV on the
schematic at ff, with no such offset).

## The trims' preset (commit e979ccb)

The start-up fix of the startup_frames row (doc/attempts/startup_frames.md, attempt 1) presets
the trims' hold nodes to mid-range through the start-up reset. Before it the trims were still
climbing from VSS through the calibration and the first frames (12.7 / 11.0 mV short 2 us after EN
at ff), and convert's frames, 1.5 to 2.5 us after EN, ran on a stage-3 current still on its way.
With the preset convert reads (`signoff sim signoff/readout.toml convert --corner C --samples 0`,
extracted core, trtol 1):

| Corner | held_err_pct | frame_memory_pct | cm_mv | code |
|---|---|---|---|---|
| tt_1p20V_27C | 0.0338 % | 0.0043 % | +1.09 | 32 |
| ss_1p08V_m20C | 0.0565 % | 0.0070 % | -1.91 | 43 |
| ff_1p32V_85C | 0.0753 % | 0.0082 % | -15.1 | 20 |

(tt and ff in a work tree of the attempt's branch with the same deck and netlist, ss on e979ccb.)
Both rows are met. The frames and the references still differ in offset at ff (+0.44 mV in the
frames, +0.68 mV in the references), now by less than the limit's share.
