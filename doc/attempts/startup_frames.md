# startup_frames: attempts

The row (signoff/readout.toml, from the specification's start-up row) asks for the output-stage
quiescent current within 5 % of its final value 2 us after EN, in the readout's own sequence:
the synthesised sequencer from EN, zero input, the extracted core. The startseq bench
(benches/startseq.sp) reads each stage-3 current over the last 3 ns of each transfer, interpolates
it at 2 us after EN and compares it with the transfer that ends 4.96 us after EN.

## Before the fix (the core of commit 837acc7)

`signoff sim signoff/readout.toml startseq --corner ff_1p32V_85C --samples 0`, extracted core:
iq_err_pct 5.747 % (PMOS side P -5.32 %, side N -4.88 %, NMOS -5.75 %), reset_err_pct 8.68 %,
hold nodes 12.7 / 11.0 mV below their final values 2 us after EN, final Iq 1.899 / 2.388 uA
(PMOS, sides P / N), code 17. The CI run of commit 0b624e7 (`bash .ci/run` on a clean clone)
read the same 5.747 % at ff, 1.99 % at tt and 0.33 % at ss.

Cause, from a copy of the front end driven in the sequencer's start-up timing by PWL phases with
the search's codes (deck not kept; `signoff sim` on the extracted core at ff_1p32V_85C): while the
core is off, XOFH holds each trim's hold node VH at VSS. Once enabled, the trims climbed from there
at their slew rate, about 0.5 V/us (0.8 uA into 1.5 pF), and at 60 % of it in frames; in the
start-up reset they also integrated the replica loop's own start-up transient (stage 3 carried up
to 16 uA while VCTRLP came down from its park). VH was at 329 mV when the frames began, against
456 / 508 mV (sides P / N) in frames and 482 mV after a 3 us static hold. The trims were not
settled when the hold ended; the difference between the hold's and the frames' operating points
(about 25 mV) came on top.

## Attempt 1: preset the hold nodes to mid-range through the start-up reset (kept)

Change (commit e979ccb):

- rtl/seq.sv: a PRESET output, a flop, high in cycles 0-31 (the start-up reset), low otherwise;
  tests/seq_tb.sv checks it in every cycle (3221 checks passed); tools/synth_seq.tcl lists it.
- ip/ra_core.spice: a PRESET port; SAMPLE = (AZ or HOLD or not EN_AMP) and not PRESET (a NAND2
  after the NOR3); in each dztrim a transmission gate (NMOS 1/0.5 um, PMOS 2/0.5 um) from VH to
  VHPRE; in dzreg a copy of the mid-range generator at eight times its current (switch 2/0.13 um,
  source 8/1.6 um from VBP, diode 4/4 um on rhigh 0.5/5.06 um, 8.8 uA), on only in the preset, and
  a pull-down holding VHPRE at VSS otherwise. Benches that do not run the sequencer tie PRESET low.
- layout: the preset switches at the ends of stage 3's rows, the hold nodes sensitive nets, and
  their Metal5 straps six strap places from any other. Placed with the rest of the devices, the
  switches had stretched VHP's strap beside SAMPLE's (15 fF, 13 mV steps of VHP at each edge of the
  sampling window). 209.8 x 374.7 um, 78571 um2; `signoff run signoff/ra_core.toml`: SIGNOFF PASS.

First runs (the attempt's first session, default truncation-error factor): the readout decks
stopped at clock edges with "timestep too small" at tt and ff (convert at 1.2001 us at tt and
0.2202 us at ff, startseq at 0.2401 us at tt and 0.9402 us at ff; at ss startseq read 0.300 % and
convert 0.063 %). Tying PRESET low in a copy of startseq did not change it; copies with the old
sequencer or the old core ran past the edge. abstol 1e-13, a 1 Tohm leak from every node
(rshunt), a 5e-14 C charge floor and trtol 3 each moved the stop or left it in place.

The mechanism, on a reduced case (convert to 230 ns at ff_1p32V_85C, 96 s of one core; the
signoff run's deck rerun by hand with ngspice, HSPICE compatibility set in its .spiceinit, where
it stopped at the same 220.199 ns; decks not kept): the last accepted step, 220.066 to 220.199 ns, lies inside CLK's rising
edge, with the flops' internal clocks half-way; the next step fails Newton, and every retry fails
too while the step is cut by eight each time down to 1.25e-21 s. Other settings did not help:
with REXC at 0.001 ohm, gmin 1e-11, itl4 100 or maxord 2 it stopped at the same point. What let it
through was a shorter step inside the edge, or another integration rule; the reduced run took a
0.1 ns step ceiling 180 s, trtol 1 125 s, the default charge floor 132 s, and trapezoidal
integration 58 s. Trapezoidal integration then
stopped startseq at tt at 2.941 us, inside a clock edge again. ngspice's OSDI load routine evaluates
the models at the previous Newton iterate; if a retry starts from the failed iterate, no shorter
step can recover, which would explain it. That was not traced in ngspice.

Fix: trtol 1 (default 7) with gear in the three readout decks (convert, power, startseq). It
costs about 40 % more time: startseq took 2652-2697 s a corner and convert 1555-1827 s (beside up
to seven other runs), against 1848-2103 s and 1271-1479 s in the CI run of 0b624e7.

Figures (extracted core, `signoff sim signoff/readout.toml BENCH --corner C --samples 0`):

| Run | tt_1p20V_27C | ss_1p08V_m20C | ff_1p32V_85C |
|---|---|---|---|
| startseq: iq_err_pct (row startup_frames, at most 5 %) | 0.501 % | 0.318 % | 0.659 % |
| startseq: hold nodes 2 us after EN from their final values, P / N (mV) | +0.67 / -0.82 | +0.31 / +0.21 | +1.39 / -1.41 |
| startseq: final Iq, PMOS P / N, NMOS (uA) | 1.653 / 1.920 / 1.704 | 1.314 / 1.518 / 1.322 | 1.814 / 2.090 / 1.890 |
| startseq: final_drift_pct | 0.0036 % | 0.0023 % | 0.0121 % |
| convert: held_err_pct (rows function_typ and function, at most 0.1 %) | 0.0338 % | 0.0565 % | 0.0753 % |
| convert: frame_memory_pct, code | 0.0043 %, 32 | 0.0070 %, 43 | 0.0082 %, 20 |
| VHP just after the preset ends (760 ns into a copy of convert run to 800 ns, EN at 15 ns) | 0.537 V | 0.687 V | 0.434 V |
| power (row power) | 470.5 uW | - | - |
| stab: loop_pm at f_u / cm_pm / reg_pm (deg, MHz) | 67.5 at 36.0 / 64.0 / 72.4 | 62.2 at 45.8 / 61.4 / 72.4 | 71.6 at 28.8 / 68.5 / 74.4 |

The convert figures at tt and ff come from the same deck and netlist in a work tree of the
attempt's branch; the others from commit e979ccb.

The row is met at every corner, and so are function_typ and function, which the trims' drift in
the first frames had held above 0.1 % (doc/attempts/function.md).

Found on the way: in frames the two sides' trims still settle apart at zero input (side N's PMOS
carries 16 % more than side P's at the end of a transfer at tt and 15 % at ff, startseq's final
values). The reset window's error signal is still moving when the window ends (from +97 mV 2 ns
into it to -53 mV at its end on side P at ff, on the core before the fix), so what each trim
integrates depends on its wiring.
