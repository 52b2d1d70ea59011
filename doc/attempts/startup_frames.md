# startup_frames: attempts

The row (signoff/readout.toml, from the specification's start-up row) asks for the output-stage
quiescent current within 5 % of its final value 2 us after EN, in the readout's own sequence:
the synthesised sequencer from EN, zero input, the extracted core. The startseq bench
(benches/startseq.sp) reads each stage-3 current over the last 3 ns of each transfer, interpolates
it at 2 us after EN and compares it with the transfer that ends 4.96 us after EN.

## The design kept (the core of commit 837acc7)

`signoff sim signoff/readout.toml startseq --corner ff_1p32V_85C --samples 0`, extracted core:
iq_err_pct 5.747 % (PMOS side P -5.32 %, side N -4.88 %, NMOS -5.75 %), reset_err_pct 8.68 %,
hold nodes 12.7 / 11.0 mV below their final values 2 us after EN, final Iq 1.899 / 2.388 uA
(PMOS, sides P / N), code 17. The CI run of commit 0b624e7 (`bash .ci/run` on a clean clone)
reads the same 5.747 % at ff, 1.99 % at tt and 0.33 % at ss.

Cause, from a copy of the front end driven in the sequencer's start-up timing by PWL phases with
the search's codes (deck not kept; `signoff sim` on the extracted core at ff_1p32V_85C): while the
core is off, XOFH holds each trim's hold node VH at VSS. Once enabled, the trims climb from there
at their slew rate, about 0.5 V/us (0.8 uA into 1.5 pF), and at 60 % of it in frames; in the
start-up reset they also integrate the replica loop's own start-up transient (stage 3 carries up
to 16 uA while VCTRLP comes down from its park). VH is at 329 mV when the frames begin, against 456 / 508 mV (sides P / N) in frames and 482 mV after a 3 us static hold. The
trims are not settled when the hold ends; the difference between the hold's and the frames'
operating points (about 25 mV) comes on top.

## Attempt 1: preset the hold nodes to mid-range through the start-up reset (not kept)

Change (kept on the local branch attempt-preset, commit 1d19db5, not on main):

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

Figures:

| Run | tt_1p20V_27C | ss_1p08V_m20C | ff_1p32V_85C |
|---|---|---|---|
| Front-end copy in the sequencer's timing (deck not kept), Iq 2.0 us after EN_BIAS against its value 3.8 us after, worse side | about 0.6 % | about 0.4 % | about 0.7 % |
| startseq, `signoff sim signoff/readout.toml startseq --corner C --samples 0` | stopped at 0.2401 us ("timestep too small") | 0.300 % | stopped at 0.9402 us |
| convert, `signoff sim signoff/readout.toml convert --corner C --samples 0` | stopped at 1.2001 us | 0.063 % (function), frame_memory 0.0082 % | stopped at 0.2202 us |
| stab (schematic with the new extraction's wiring) | loop_pm 67.5 deg at 36.0 MHz | 62.2 deg at 45.8 MHz | 71.6 deg at 28.8 MHz |
| power | 467.8 uW | - | - |

The readout decks (startseq, convert) stopped at clock edges with "timestep too small" on the
attempt's netlist at tt and ff. Tying PRESET low in a copy of startseq did not change it; copies
with the old sequencer or the old core ran past the edge. No numerical setting let both decks run
at tt and ff: with abstol 1e-13 they stopped at 0.2202 to 1.2201 us, with a 1 Tohm leak from
every node (rshunt) at 0.2401 to 1.2001 us, with a 5e-14 C charge floor convert stopped at ff at
1.0458 us, and with trtol 3 startseq stopped at tt at 0.2401 us. The row is met wherever the attempt ran, but the readout's own decks
could not be run on it, so it is not kept, and the row stays in signoff/pending with the kept
design's figure.

Found on the way, on the kept core: in frames the two sides' trims settle apart at zero input
(side N's PMOS carries 20-26 % more than side P's at the end of a transfer at tt and ff, in the
front-end copy), and the kept layout couples VHP to SAMPLEB (11.3 fF) and AZ (4.9 fF) along
Metal5 straps, which steps VHP by -1.6 and +6.9 mV at the edges of each sampling window at ff.
The reset window's error signal is still moving when the window ends (from +97 mV 2 ns into it
to -53 mV at its end on side P at ff), so what each trim integrates depends on its wiring.

Next: the same preset with a netlist the readout decks run through. The reduced case is startseq
at tt up to 0.26 us (two minutes of one core): it stops at 0.2401 us, 0.1 ns after a clock edge;
a 10 pF capacitor on VEXC or on VCM does not move the stop, and the default charge floor (1e-14 C)
runs through it; a 0.1 ns step ceiling ran a copy of convert at ff through its stop at 0.2202 us
(runs of copies of the decks, not kept).
