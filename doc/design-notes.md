# Design notes

## Sizing tables

`make tables` (tools/tables.py, about 25 s on 8 cores) sweeps sg13_lv_nmos and sg13_lv_pmos in
ngspice with the kit's PSP models (cornerMOSlv.lib mos_tt/ss/ff, OSDI loaded as in the kit's
.spiceinit) at tt 1.2 V 27 C, ss 1.08 V -20 C and ff 1.32 V 85 C, one thread a run, nine runs side
by side. Devices: W = 2 um, ng = 1, junction areas as in every ip/ file, bulk to source,
|VDS| = VDD/2, |VGS| 0.1 V to VDD in 25 mV steps, L = 0.13, 0.2, 0.3, 0.45, 0.7, 1.0 um.
gm, gds and Cgg (intrinsic plus overlaps; fT = gm / 2pi Cgg) are the PSP operating-point outputs,
each checked against numerical derivatives of 5 mV sweeps and against a 1 V/us gate ramp
(3 %, 10 %, 10 %). Outputs in build/tables: mos.csv (the sweep), gmid.csv (the sweep read at
gm/ID 5 to 25 on its strong-inversion side), inverter.csv (self-biased inverters, Wn = 1 um,
Wp/Wn 1 to 4, L 0.13/0.2/0.45 um: trip point, gm, gds, gain and current at the operating point,
checked against the open-loop transfer curve; 50 % delays into ideal 20 and 100 fF for a 10 ps
rail-to-rail input step). VGS and ID are magnitudes for both devices.

Transistors at tt, read at fixed gm/ID: ID/W (uA/um) / gm/gds / fT (GHz).

| gm/ID (1/V) | nmos L 0.13 | nmos L 0.45 | pmos L 0.13 | pmos L 0.45 |
|---|---|---|---|---|
| 5 | 114 / 15 / 52 | 50.1 / 21 / 9.0 | 46.9 / 12 / 26 | 13.3 / 41 / 2.4 |
| 10 | 21.7 / 18 / 21 | 10.6 / 25 / 4.4 | 10.4 / 17 / 12 | 2.99 / 79 / 1.2 |
| 15 | 5.64 / 16 / 9.1 | 3.42 / 25 / 2.5 | 3.45 / 19 / 6.3 | 1.06 / 111 / 0.7 |
| 20 | 2.04 / 17 / 4.7 | 1.34 / 26 / 1.6 | 1.23 / 22 / 3.2 | 0.43 / 155 / 0.44 |

Self-biased inverter at tt, Wn = 1 um (current and delay scale with width at a fixed C/W):

| Wp/Wn | L (um) | trip (V) | gain gm/gds | I (uA) | gm/ID (1/V) | tp 20 fF (ps) | tp 100 fF (ps) |
|---|---|---|---|---|---|---|---|
| 1 | 0.13 | 0.582 | 16.9 | 15.1 | 19.7 | 59 | 246 |
| 2 | 0.13 | 0.617 | 17.2 | 22.1 | 19.5 | 44 | 170 |
| 3 | 0.13 | 0.637 | 17.3 | 26.9 | 19.7 | 40 | 145 |
| 2 | 0.2 | 0.568 | 23.3 | 23.6 | 16.5 | 61 | 231 |
| 3 | 0.2 | 0.591 | 24.0 | 29.0 | 16.5 | 53 | 191 |
| 2 | 0.45 | 0.524 | 31.6 | 18.1 | 14.0 | 125 | 432 |
| 4 | 0.45 | 0.569 | 34.0 | 25.8 | 13.8 | 105 | 313 |

What the blocks are sized from:
- NMOS intrinsic gain is low at every length: gm/gds 15-18 at L = 0.13 um, 21-26 at 0.45 um,
  27-36 at 1 um (|VDS| = VDD/2); the PMOS reaches 80-155 at 0.45 um. A plain inverter at
  L = 0.45 um gives a gain of 25-39 over the corners. With equal gm the inverter gain is
  2 / (gds_n/gm + gds_p/gm): NMOS 1 um with PMOS 0.45 um gives about 55 at gm/ID 20, both at 1 um
  about 60 at tt. A3 >= 60 at L 0.4-0.5 um needs a stacked output stage or a lower target.
- The self-biased inverter current spreads over the corners by 30x (Wp/Wn = 2, L = 0.13 um:
  2.4 uA at ss, 22 uA at tt, 72 uA at ff per um of Wn); trip points sit at 0.547 / 0.617 / 0.682 V.
  An unregulated stage 2 or 3 cannot hold its current; the servo of the output-stage current
  and the current-biased stage 1 are needed, as planned.
- At gm/ID 10-20, ID/W is 1.15-1.6x higher at ss than at tt, while at a fixed VGS of 0.4-0.6 V
  it falls 1.5-30x: size by gm/ID and current, never by VGS.
- Width: at fixed gm/ID the NMOS ID/W rises about 10 % from W = 2 to 10 um (VGS 25 mV lower);
  the PMOS falls by up to 6 %. The models are valid to W = 10 um a finger (a 20 um single-finger
  PMOS jumps by 10 %): draw wider devices with ng.
- Failure met: the width check of the sweep (ID/W at W = 2 and 4 um equal within 5 % at fixed
  VGS) failed by 8 %; cause: the kit's narrow-width effect; fix: the test allows 15 %, still
  far from the factor of 2 it guards against.

## excite

Each mux is a pull-up TG (PMOS 60 um in 12 fingers of 5 um, NMOS 1 um), a pull-down TG (NMOS 13 um
in 2 fingers, PMOS 1 um) and a kit rppd resistor of 8 x 9 um (about 300 ohm at tt, 9 % up or down
over the resistor corners) in series with the output. Every PMOS well is on VEXC. With 2.2 pF on
each output (sensor 2 x 1 pF and pad on EXC, Cref_p + Cref_n and the 200 fF cmim dummy on EXCB) the
10-90 % edges are 1.70-1.73 ns at tt, 1.89-2.08 ns at ss and 1.42-1.56 ns at ff. The worst settled
TG resistance is 47 ohm at tt and 55 ohm at ss, and the resistor carries about 80 % of the
effective resistance of each edge. The 20 ohm VEXC source droops by 69-79 mV during the rise, and
EXC is within 0.1 mV of VEXC 6.7-8.1 ns after the edge starts. The mismatch of an edge pair is the
difference of its two times over their mean, and the worst of the transfer pair (EXC rise, EXCB
fall) and the return pair is 1.6 % at tt, 9.3 % at ss and 9.6 % at ff. The 50 % crossings of the
transfer pair lie 10 ps apart at tt and 111 ps at ss. With the summing nodes held, the transient
common-mode charge on INP peaks at 22 fC at tt.

With the balance units of cmbal on the code that cancels C0 - Cref, EXC and EXCB carry equal
capacitance again, and the excitation needs no resizing (`signoff sim signoff/readout.toml
switches --corner C --samples 0`, schematic; the bench finds the code from the charge into INP at
codes 0 and 63: 32 at tt, 43 at ss, 18 at ff). The 10-90 % edges take 1.98-2.02 ns at tt,
2.31-2.40 ns at ss and 1.70-1.75 ns at ff, about 15 % more than without the units, the worst edge
pair is 1.6 % apart at tt, 4.1 % at ss and 2.7 % at ff (9.3 % and 9.6 % before, from the cmim
against the sensor), and at most 4.7 fC of common-mode charge is left on INP, within half a step.

Failures met:
- Muxes of transistors alone could not keep the edges matched over the corners (the best set
  found was 5 % at tt and 26 % at ss). Cause: the rise is driven by a PMOS at |VGS| = VEXC, the
  fall by an NMOS at VGS = VDD, and at ss, 1.08 V, -20 C the NMOS loses about a third of its drive
  against the PMOS. Fix: the rppd resistor sets most of each edge, and the transistor share left
  was sized so that rise and fall on one load are equal within 1 % at ss and at ff.
- The capacitor corner sets a floor. EXCB drives cmim, which moves 10 % at wcs and bcs, while the
  off-chip sensor does not, so each edge pair sits 9-10 % apart at ss and ff whatever the sizing
  (moving the rise-to-fall ratio helps one pair and hurts the other). The bench models the pad as
  cparasitic, because it is on-chip metal; with an ideal 200 fF pad the worst pair is 10.5 % at ff.
  Closing this needs an EXCB load that does not follow cmim, or edges that do not depend on load.
- A set with a 40 um single-finger pull-up PMOS first looked matched. Cause: the kit's PMOS
  conductance collapses above about 12 um a finger (at 0.6 V, ss, 16 um conducts less than 12 um),
  so the match was a model artefact. Fix: every switch device uses fingers of 10 um or less.

## caps

The unit is a cap_cmim of 11.495 x 11.495 um. The kit model gives 1.5 fF/um2 x 132.135 um2 plus
40 aF/um x 45.98 um of perimeter, 198.20 + 1.84 = 200.04 fF at typical (the simulated value is the
same), 219.8 fF at wcs and 180.3 fF at bcs. Cref is 5 units (1000.2 fF) and Cf is 3 units
(600.1 fF), both 0.02 % above nominal, with the ratio exact by construction. The 16 units cover
2114 um2, and excite holds a seventeenth as the EXCB dummy.

## resetsw

Each output has an NMOS of 30 um (3 fingers of 10 um) and a PMOS of 30 um (6 fingers of 5 um).
At ss, 1.08 V, -20 C both devices are near threshold around 0.57 V, where the TG is weakest. The
worst resistance over 0.35-0.85 V is 1.80 kohm at ss, 207 ohm at tt and 89 ohm at ff. A 1.7 pF
load settles from 0.25 V off VCM to 0.1 mV in 17.8 ns (from above) and 20.1 ns (from below) at ss,
half of the 40 ns allowed, and in 2.3 ns at tt.

Failure met: a first width sweep at ss settled slower at 20 um than at 15 um. Cause: the kit's
width effects, with single fingers above about 12 um (PMOS) leaving the model's range, while the
NMOS gets stronger with finger width. Fix: NMOS fingers of 10 um, which conduct twice as well near
0.57 V at ss as fingers of 5 um, and PMOS fingers of 5 um. The 0.1 mV criterion lies below the
default ngspice tolerance, so that check runs at reltol = 1e-6.

## sampler

Each side has a transmission gate of NMOS 140 um (14 fingers of 10 um) and PMOS 140 um (28
fingers of 5 um), and on its ADC side a dummy of each: NMOS 80 um (8 x 10 um) clocked by PHSB and
PMOS 80 um (16 x 5 um) clocked by PHS, source and drain both on ADCx. At ss a TG's total width
times its worst resistance is about 107 kohm um, so 400 ohm needs about 270 um, and a near 1:1
split is within 1 % of the best one; the NMOS took 140 um so that 10 um fingers give the dummy
ratio. The worst resistance over 0.3-0.9 V is 385 ohm at ss (near 0.57 V), 44 ohm at tt and
19 ohm at ff (`signoff sim signoff/readout.toml switches --corner C --samples 0`), a time
constant of 0.4 ns into the ADC's 1 pF at ss.

When PHS falls, each device's channel charge leaves through both of its ends. The NMOS holds most
of it at the bottom of the range and the PMOS at the top, so the charge left on the ADC side
follows the signal, and differentially it is a gain error. The dummies turn on as the switch turns
off and take up the charge of their own channels, which follows the signal in the same way. At
the sampling instant the ring amplifier rests in its deadzone, and at the time scale of the edge
its output is a capacitor of about 0.7 pF of its own against the ADC's 1 pF, so the ADC side takes
about 0.57 of the charge (the capacitive share is 0.59), not half. The dummies are 0.57 of the
switch.

The sampler bench (benches/sampler.sp) drives the sampler through the clock generator from a
source behind 50 ohm (the amplifier while it still conducts) and behind 2 kohm (about
1 / (beta A1 A2 Gm3) in the deadzone), each output with 0.7 pF of its own, over nine differential
levels from -400 to +400 mV. It prints the held value against the outputs at full scale (the row
sampler_injection, at most 1 %), the gain error of a line fit and the bow (largest residual, share
of the 800 mV span). Figures from the schematic, `signoff sim signoff/readout.toml sampler
--corner C --samples 0`:

| Corner | Full scale (%) | Gain error, 50 ohm / 2 kohm (%) | Bow (% of span) | Without dummies: full scale (%) / bow |
|---|---|---|---|---|
| tt_1p20V_27C | 0.27 | -0.10 / -0.10 | 0.090 | 7.18 / 0.165 |
| ss_1p08V_m20C | 0.35 | -0.34 / -0.26 | 0.036 | 4.53 / 0.084 |
| ff_1p32V_85C | 0.27 | -0.12 / +0.21 | 0.075 | 9.52 / 0.125 |

In the front end the same figure comes from a copy of the settle deck (not kept)
that reads OUTP - OUTN 0.3 ns before PHS falls and ADCP - ADCN 5 ns after, at +/-400 mV: +0.14 %
at tt (7.41 % without dummies), -0.008 % at ss (5.10 %) and +2.2 % at ff (9.5 %). At ff the output
common mode is 189 mV below VCM (the row output_cm), so one side swings down to 0.2 V, where the
NMOS alone conducts; with the capacitor corner at typical, which removes that offset, ff gives
+0.65 % and ss -0.13 %.

In the readout at tt (`signoff sim signoff/readout.toml convert --corner tt_1p20V_27C --samples 0`)
the held values are +399.56, -399.56 and -399.56 mV (+/-428.5 mV before) for outputs of about
+/-399 mV, and held_err_pct is 0.0032 %. The inl bench (`signoff sim signoff/readout.toml inl
--corner C --samples 0`) gives 0.037 % at tt (0.076 % before) with a gain of -3.99 mV/fF, 0.016 %
at ss and 0.130 % at ff (0.072 % before). At ff the outputs swing about a common mode 189 mV below
VCM, where the front end's injection is 2.2 % (above); with the capacitor corner at typical (a
configuration not kept) ff gives 0.049 %.

Costs. The sampler's gate charge over a full swing is 400-410 fF on PHS and 405-415 fF on PHSB at
tt (about 250 fF before the dummies), and the clock generator's drivers grew to match. The closed
sampler with the ADC's 1 pF presents 1.61-1.66 pF to each output (0.4, 0.6 and 0.8 V, tt, an
.ac deck not kept), against 1.42-1.47 pF before, so the output load in transfer grows by about
0.19 pF. With the present common-mode offset at ff, the settle bench's error there rose from
0.36 % to 0.99 %; with the capacitor corner at typical it is 0.0022 % (0.0008 % before).

Failures met:
- Half-size dummies left 0.96 % at tt in the front end, and 2.6 % at ff. Cause: the ADC side takes
  about 0.57 of the charge, near its capacitive share, because the amplifier's output does not
  absorb charge at the edge's speed. Fix: dummies of 0.57 of the switch.
- A first bench drove the sampler from 50 ohm only and gave 0.27 % for half-size dummies, three
  times less than the front end. Cause: a low source impedance takes most of the charge on the
  output side. Fix: the bench also runs a 2 kohm source, whose gain error comes within 0.5 % of
  the front end's at every corner.
- The injection depends on the clock edge. On the clock generator's earlier PHS drivers (final
  5/12 um, sized for 250 fF) the 50 ohm run gave -0.47 % at ss and -0.45 % at ff; on the drivers
  sized for the dummies (below) it gives -0.34 % and -0.12 %. The bench therefore takes its clock
  from clkgen itself.

### Clear (phase C)

The sampler closed with the transfer onto the ADC's 1 pF, which still held the previous sample
(architecture, revision 3). A clear TG between ADCP and ADCN, closed on phase C for about
2.5 ns from the end of reset, now discards the differential charge of the last sample before PHS
closes. It is
an NMOS of 70 um (7 fingers of 10 um) on PHC and a PMOS of 75 um (15 fingers of 5 um) on PHCB.
Odd finger counts put as many diffusions, and as much junction, on ADCP as on ADCN, so the TG is
symmetric between the two nodes; they stand at the same voltage when it opens, so its channel
charge splits equally and lands as common mode (1.6 mV at tt, 0.4 mV at ss, 2.1 mV at ff below
VCM, in the deck not kept that is described below), which the sampler then overwrites.

Sizing: 400 mV differential on 1 pF + 15 fF of wire + the sampler's junctions a side, at
ss_1p08V_m20C (the TG weakest where the two sides meet, near 0.6 V), ideal gate pulses with
0.25 ns edges (a deck not kept). Left after 2.0 / 2.5 ns: NMOS 30 um with PMOS 35 um 7.6 / 4.6 %,
50/55 um 2.7 / 1.2 %, 70/75 um 1.0 / 0.34 %, 90/95 um 0.38 / 0.10 %. At equal total width a
larger PMOS share is slightly better (70/95 um 0.60 % against 90/75 um 0.69 % at 2.0 ns). The
70/75 um TG leaves 0.40 % after 2.43 ns, C's width at ff, its shortest corner, and 0.21 % after
2.72 ns, its width at ss; 1.0 % after 2.0 ns and 3.0 % after 1.5 ns.

The sampler bench ends a reset before each of its frames, so that C runs before the sampler
closes, and prints clear_left_pct, what the clear leaves of the previous held value as PHS
closes (section sampler's table below). A deck not kept, driving clkgen into the sampler and the
ADC's 1 pF with +/-200 mV held for 57 ns with C open, gave a droop of -0.024/-0.004/-0.222 mV
at tt/ss/ff (0.004 mV of it at ff from the open clear TG) and C widths of 2.46/2.72/2.43 ns; its
.op of the eight static states of the raw phases left PHC below 0.01 mV in all of them.

The clear TG's junctions load ADCP and ADCN in every phase, which moves the charge split at
the sampling instant a little. The sampler bench, which now ends a reset before each frame so
that C runs before the sampler closes (`signoff sim signoff/readout.toml sampler --corner
tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C -j 3 --samples 0`, the design of commit 78f48aa):

| Corner | inj_err_pct (before the clear) | clear_left_pct |
|---|---|---|
| tt_1p20V_27C | 0.201 (0.270) | 0.0002 |
| ss_1p08V_m20C | 0.319 (0.355) | 0.240 |
| ff_1p32V_85C | 0.299 (0.267) | 0.0003 |

clear_left_pct is read as PHS starts to rise, worst over the frames after a held value of at
least 200 mV. At ss the clear leaves 0.24 % of the previous sample, about 1 mV at full scale,
which the frame-memory row (0.0049 % at ss, CI run of commit e3045a0) shows to be harmless.

Costs: 62-74 fF of gate charge on each of PHC and PHCB (clkgen bench), and the sampler now
closes 1.39-1.55 ns later in the transfer (it waits for C to open; section Clock generator).

## cmfb

Cs and Cr are one cap_cmim unit each, 5.72 x 5.72 um (49.99 fF at typical), so each output
carries 100 fF. In transfer CMC follows 2(Cs + Cr) / (2(Cs + Cr) + 80 fF + Cp) of the output
common mode, with Cp about 20 fF of switch junctions: 0.67 at tt, 0.69 at ss and 0.64 at ff in the
bench. The Cr branch joins within 2 ns at ss (96 % of the step at 0.5 ns). A Cs charge error
shrinks to 0.61 of itself each frame (a 35 mV CMC error falls below 1 mV in 7 frames), and in
steady state CMC sits 1-3 mV above CMCREF from switch charge injection, about 1.5-4.5 mV of
output common mode. The switches on the bottom-plate side (VCM and the outputs) are TGs of
NMOS 2 um and PMOS 4 um (33 kohm worst at ss); those on the top-plate side (CMCREF and CMC) and
the hold switch are NMOS 1 um and PMOS 2 um. REFRESH = NAND(PHRB, HOLDB) and TRANSFER =
NOR(PHR, HOLD) are one gate each, with the series stacks sized to match, so both edges leave
together.

With EN_BIAS low a 0.5 um PMOS parks CMC at VDD, where the stage-1 tail device it drives is off;
otherwise CMC would float in the off state, since HOLD and PHR are low and the outputs float.

Failure met: with 2/4 um switches on the top-plate side the coupling was 0.60 at ff. Cause:
38 fF of junctions and overlaps on CMC and the Cr top plates. Fix: those switches were halved
(refresh has 55 ns, and transfer takes its speed from Cs), which left 20 fF and a coupling of
0.64-0.69.

## cmbal

The common-mode charge balance cancels on each summing node the charge (C0 - Cref) VEXC that the
reference capacitors leave when their cap_cmim moves by 10 % at the capacitor corners, or when a
sensor's baseline C0 is not 1 pF. Each node carries 63 unit capacitors in binary groups of 1 to 32
and one half-step unit, top plates on the node. Bit k moves the bottom plates of its 2^k units on
both nodes at once, onto EXC when the bit is 1 and onto EXCB when it is 0, so a transfer delivers
(2D - 63) Cu VEXC to each node for a code D, and every unit always sits on a driven plate: the
summing-node capacitance (63.5 Cu, 260 fF) does not depend on the code. The half-step unit is on
EXCB while the code is searched and on VSS once it is found, which adds Cu VEXC, half a step.

Sizing:
- Unit: cap_cmim 1.6 x 1.6 um, 1.5 fF/um2 x 2.56 um2 + 40 aF/um x 6.4 um = 4.10 fF at typical
  (4.51 fF at wcs, 3.69 fF at bcs). The architecture asks for a step of at most 10 fC and a range
  of at least +/-300 fC, so Cu VEXC must lie between 300/63 and 10/2 fC, 3.97 to 4.17 fF. The
  device is above the kit's minimum (width 1.14 um, area 1.3 um2).
- Step and range, measured on a block deck with the summing nodes held at VCM (excite, caps, the
  bench sensor and cmbal; charge into INP over the transfer edge): a step of 9.83 fC at tt,
  10.75 fC at ss (wcs) and 8.91 fC at ff (bcs); the half step 4.92 fC at tt; the range from code 0
  to 63 is 619 fC at tt (+/-310 fC about the middle), 677 fC at ss and 561 fC at ff, against a
  worst need of 240 fC each way (C0 from 0.9 to 1.1 pF against Cref from 0.9 to 1.1 pF).
- In the front end one step moves the held output common mode by 14-15 mV, less than the 16.4 mV
  of 9.83 fC over 600 fF, since the held value also carries the sampler's injection.
- Bottom-plate switches: one transmission gate from each bit's plate net to EXC and one to EXCB,
  PMOS wells on VEXC. Their widths scale with the bit's load (bit 5: 262 fF, NMOS 8 um and PMOS
  16 um in 4 fingers), so every plate lags its driver equally. The lag of bit 5's 50 % crossing
  behind EXC's is 0.14 ns at tt, 0.42-0.47 ns at ss and 0.05 ns at ff, against edges of 1.7-2 ns.
- Code and half-step inputs are static CMOS levels; each drives one small inverter for the
  complement.

Design failure met: with NMOS 2 um and PMOS 4 um on bit 5 the plate lagged EXC by 0.45 ns at tt
and 0.97 ns at ss. Cause: a transmission gate near mid-rail at 1.08 V has both devices close to
threshold (as in the reset switch). Fix: four times the width, 0.14 ns at tt and 0.45 ns at ss.

## cmcmp

The comparator gives the sign of the output common-mode error in each calibration frame. It
senses the outputs itself: node S carries one 50 fF cap_cmim from each output, node R two to VCM,
and both are tied to CMCREF outside the transfer (RST = PHR | HOLD | !EN_BIAS), while the outputs
sit at VCM. In a transfer S - R = k (output common mode - VCM), with k = 0.92 on the block deck
(+/-10 mV of common mode gave +/-9.23 mV). A PMOS-input StrongARM latch compares S with R while
CMCLK is high and rests at VSS while it is low; a NOR latch holds the decision (CMDEC = 1: common
mode above VCM) until the sequencer reads it. The NOR latch is cleared in the start-up hold and
the off state, so every static state has one solution. Nothing draws current once a decision is
made or while the latch rests: 8.7 nA of leakage at tt and 33 nA at ff.

The sequencer clocks it through c4 of each calibration frame, so the decision is taken 20 ns into
the transfer, on a settled common mode, while nothing switches, and the latch has 20 ns to decide
and 20 ns more before the read at the edge that ends the next c0. On the block deck (outputs
driven +/-200 mV about VCM through 100 ohm and 1.7 pF, a common-mode error ramped by 0.1 mV a
frame) the decision takes 5-6 ns at ss and tt, and the decisions change sign at -0.2 mV of output
common mode, within a band of +/-0.3 mV at tt, ss and ff.

Sizing:
- Input pair PMOS 2/1.5 um: 3 um2 gives a threshold sigma of 1.3 mV a device, 1.8 mV for the pair,
  2.0 mV of output common mode through k. PMOS, because S and R sit at CMCREF (0.47 V at ss,
  0.64 V at tt, 0.83 V at ff), which leaves the pair 0.5-0.6 V of source-gate voltage at every
  corner, where an NMOS pair would sit below threshold at ss.
- S and R are built alike (two 50 fF units each, the same reset switches and input device), so
  the latch's kick at the start of a decision, about 38 mV on each, leaves 23 uV between them.
- Reset switches 0.5 um NMOS and PMOS: S and R have 60 ns of reset and 135 fF each; they inject
  alike, and S - R at the end of a reset is below 1 uV.
- Cross pairs 1 um, tail 4 um, rest switches 0.5 um; the latch carries only the charge of its own
  nodes. The output inverter drives the route to the sequencer (20 fF).
- Each output carries 50 fF more, 3 % of its 1.7 pF load.

Design failures met:
- The first comparator took CMC against CMCREF, as CMC already follows 0.64-0.69 of the output
  common mode. Its latch kicks both inputs by about 1.4 fC when it starts; CMC floats on about
  300 fF while CMCREF is a stiff bias, so CMC moved by 4.8 mV and the comparator answered 1 for
  any error within +/-3.7 mV. A reference input behind 200 kohm and 296 fF, to take the same kick,
  still left 1-8 mV between the inputs at ss and ff, because CMC's capacitance is partly gates and
  the cmim moves by 10 %. Fix: the dedicated sense S and R, built alike.
- A decision at the end of the transfer took 1.2-4.6 ns at ss, while PHR rises 1.8 ns after the
  sampling edge at ss and resets the outputs, and with them the input. Fix: the decision is taken
  at the start of c4, 20 ns into the transfer. The common mode settles well before then (the
  search's held common mode and the comparator's decisions agree at every corner).
- The front end's operating point at ss_1p08V_m20C came out with the NOR latch at 0.66 V on both
  sides, and some codes found no operating point at all. Cause: a latch with both inputs low has
  two solutions. Fix: CLR clears the latch in the hold, in which every bench starts.

## ra_core

The core is one file, ip/ra_core.spice, holding `ringamp` (both sides: stages 1 to 3 and the trim
steering), `dztrim` (the deadzone trim of one side), `dzreg` (bias, references, replica and error
amplifiers) and `ra_core`, which joins them and makes the trims' sampling signal. Figures below are
from the schematic; each names the command that printed it. "iq", "core", "stab", "startup", "noise"
and "settle" stand for `signoff sim signoff/readout.toml BENCH --corner C --samples 0`
(`signoff/ra_core.toml` for core) at the corners named; "not kept" marks a copy of a bench under
build/ with extra measures, never committed.

### Sizing

Stage 1 is a current-biased inverter per side on one shared PMOS tail of 28 units of 5 uA (140 uA, 4
of the units on CMC). At 70 uA a side, the tables give gm/ID 20 at 2.04 uA/um for the NMOS and 1.23
uA/um for the PMOS at L = 0.13 um, so the NMOS is 48 um (1.5 uA/um) and the PMOS 96 um (0.73 uA/um),
in fingers of 6 um. The PMOS bulks sit on the tail for about 40 mV of headroom. A1 is 24.5 dB at tt,
26.2 dB at ss and 23.1 dB at ff (stab), and stage 1's pole sits at 118/104/123 MHz at tt/ss/ff
(a copy of the stab deck, not kept).

Stage 2 drives each stage-3 gate from stage 1's output through an NMOS of stage 1's length (14/0.13
um, ng = 2), so that its current follows stage 1's, which IBIAS fixes. Each driver has a rhigh
source degeneration (1/2.1 um, 3.3 kohm) bypassed by a PMOS MOS capacitor (8/4 um, 392 fF at its
bias), which holds the low-frequency gain near 4 while the zero at 1/(2 pi R C) = 125 MHz lifts the
gain back near the loop's crossover. Driver A loads the PMOS gate with rhigh 0.5/12 um (39 kohm) to
VDD; driver B loads the NMOS gate with 0.5/11.7 um (38 kohm) to VSS and is fed by a PMOS source
(16/0.5 um) that carries its input's current plus the load's quiescent current. A2 is 12.5/12.6/12.1
dB for the PMOS gate and 9.4/10.9/6.9 dB for the NMOS gate at tt/ss/ff (stab).

The stage-2 poles are the loads against the stage-3 gate nodes. A copy of the stab deck (not kept)
reads, at tt, the phase of the stage-2 transfer against its DC inversion: the PMOS-gate path lags
7.9 deg at 40 MHz and 11.4 deg at 60 MHz, because the source bypass's zero (125 MHz) offsets most of
its pole; the NMOS-gate path, with the 4/0.6 um stage-3 NMOS on its 38 kohm load, lags 38.2 deg at
40 MHz and 47.8 deg at 60 MHz, a pole near 50 MHz. The loop crosses at 40.4/59.2/25.8 MHz at
tt/ss/ff (stab), so that pole sets the slow corner's margin (61.6 deg). A wider stage-3 device adds
gate capacitance to these nodes: a 2 um stage-3 PMOS moved the slow corner's crossover from 59 to 65
MHz and its margin to 58.5 deg (doc/attempts/settling.md), so stage 3 stays narrow and the
degeneration bypass supplies the phase.

Stage 3 is a 1/0.45 um PMOS and a 4/0.6 um NMOS on VDDOP/VDDON and VSSO. At the design Iq of IBIAS/3
= 1.67 uA (1.725 uA simulated) the PMOS runs at 1.7 uA/um, gm/ID 13 by the L = 0.45 um table, and
the NMOS at 0.43 uA/um, gm/ID 21-22 between the 0.45 and 0.7 um tables; the operating point gives
gm/ID 12.7 (PMOS) and 24.9 (NMOS), Gm3 = 22 + 43 uS a side at tt; 13.9 and 29.2 at ss, 11.5 and 21.0
at ff (a copy of the stab deck, not kept). The NMOS is wide and long for its pull-down drive at a low
gate voltage; the PMOS is short and narrow for the stage-2 pole.

The replica (dzreg) carries a quarter of one stage-1 side, never switched, whose trip point XREF
feeds a half-scale copy of both stage-2 drivers (half the fingers, twice the resistors, half the
coarse and trim units, the trim at mid-range VHMID). The references are stage-3 copies at K = 1
carrying 1.70 uA each at tt, a flat part from IBIAS and a part that rises with temperature
(section Temperature-rising stage-3 reference): a PMOS diode for VGPREF and an NMOS whose drain a small
amplifier holds at VT = VDD/2 (near the outputs' common mode) for VGNREF. EA_P and EA_N (NMOS pairs
8/2 um, 0.8 uA tails, 1 mV offset sigma) drive VCTRLP and VCTRLN onto 0.79 pF MOS capacitors, the
loops' dominant poles: they cross at 3.9/3.0/3.1 MHz with 80.6/82.2/84.9 deg (PMOS gate) and
7.1/7.1/3.9 MHz with 66.3/66.0/78.5 deg (NMOS gate) at tt/ss/ff (stab).

### Deadzone trims

Each side's trim (dztrim) follows the design review's finding on the per-half trim (R1): one trim
per side of the deadzone width, driven by (VGN - VGNREF) - (VGP - VGPREF). Two pairs compare the
side's stage-3 gates with the references (NMOS inputs 8/2 um for the PMOS gate, PMOS inputs 8/2 um
for the NMOS gate, 0.85 and 1.1 uA tails); their currents fold into one output that charges a 1.5 pF
MOS hold capacitor (VH). VH steers four 0.5/4 um units on 33 kohm of degeneration that sink from the
PMOS gate and, mirrored, source into the NMOS gate, so a rising VH lowers VGP and raises VGN
together: the deadzone narrows and Iq rises. The trims sample while AZ or HOLD is high and while the
core is disabled (a three-input NOR of AZ, HOLD and EN_AMPB), except in the start-up reset, when
the sequencer's PRESET holds both hold nodes at mid-range (section "Start-up in the readout's own
sequence"); they hold through the transfer. The trim loops cross at 0.83/2.27/0.63 MHz with
87.0/72.4/88.9 deg at tt/ss/ff (`signoff sim signoff/readout.toml stab --corner
tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C --samples 0 -j 3` at commit e979ccb), which sets reg_pm at
ss. In the hold the trims sit -1.3/-8.1/-8.2 mV from mid-range at tt/ss/ff (iq, trim_p_mv, on the
core before the preset).

Range (the design review's finding on the trim range, R3): under mismatch the trims sit -87 to +26
mV (side P) and -94 to +24 mV (side N) from mid-range over the ten seeds at tt (sigma 45 and 35 mV;
trim_p_mv and trim_n_mv of the iq bench's mismatch samples), and -83 to +23 mV over nine seeds at
ss. The trim units (33 kohm degeneration) against the 38-39 kohm loads move a gate by about 1 V per
V of VH. At tt VH can fall about 0.25 V below mid-range (0.61 V) before the units cut off, and rise
further than that before the summing output saturates, so the 3-sigma position (about 135 mV below
mid-range) lies inside the range. The range is an estimate from the operating point (the units carry
4.4 uA at 0.15 V of source degeneration), not a simulated sweep of VH; that sweep is still to be
run.

### Auto-zero switches (design review, frame memory at ss, M5)

The auto-zero switch of each side is an 8/0.13 um NMOS with a 4/0.13 um PMOS. At ss_1p08V_m20C the
summing node sits at 0.48 V, where the PMOS barely conducts and the NMOS has 0.6 V of gate drive, so
the NMOS sets the time constant C_in (R_on + 1/gm1). A deck not kept (the settle deck's phases with
four 60 ns resets after alternating full-scale transfers, reading X1 - IN 1 ns before AZ falls)
gives at ss_1p08V_m20C:

| Switches (NMOS/PMOS, um) | Stage-1 residual at the end of the reset (uV) |
|---|---|
| 3 / 3 | 104, 144, 159, 162 |
| 4 / 4 | 53, 69, 77, 78 |
| 6 / 6 | 7, 16, 19, 22 |
| 8 / 4 (kept) | 1.6, 1.9, 7.0, 5.7 |

The alternating part of the held summing-node voltage is common mode (95 uV on each side, 0.5 uV
differential) and the same for every size. Gate capacitance, from an AC deck (not kept) on the core
bench in reset: AZ 124 fF at tt and 93 fF at ss (both sides' NMOS switches and the sampling NOR),
AZB 89 fF at tt and 81 fF at ss.

### Mismatch

The iq_mismatch row's ten fixed seeds on the drawn core of commit e68edf2, extracted, at the
three corners: `make layout`, then `signoff sim signoff/readout.toml iq --corner ss_1p08V_m20C
--samples 10 -j 1 --out build/signoff/iq_ss10`, the same with `--corner ff_1p32V_85C --out
build/signoff/iq_ff10`, and with `--corner tt_1p20V_27C -j 2 --out build/signoff/iq_tt10`. The
last row adds `--schematic` at tt (`--out build/signoff/iq_tt10s`); its row figures read "not
measured" (section Temperature-rising stage-3 reference), and its figures are the ones each run
prints before that measure. Sigma is the sample standard deviation of a side's ten currents;
percentages are of the typical 1.72 uA.

| Corner | Seeds with an operating point | iq_dev_pct, min / max | Side P (uA): range, sigma | Side N (uA): range, sigma | iq_dev_pct without mismatch |
|---|---|---|---|---|---|
| tt_1p20V_27C | 10 | -16.4 / +14.5 % | 1.439-1.923, 0.179 (10.4 %) | 1.572-1.969, 0.133 (7.7 %) | -1.0 % |
| ss_1p08V_m20C | 5: seeds 1, 3, 7, 8 and 9 found none | -22.6 / +10.7 % (five seeds) | 1.332-1.834, 0.219 (12.7 %) | 1.471-1.904, 0.155 (9.0 %) | -5.9 % |
| ff_1p32V_85C | 10 | +5.0 / +24.1 % | 1.629-2.104, 0.172 (10.0 %) | 1.768-2.134, 0.123 (7.2 %) | +9.6 % |
| tt_1p20V_27C, schematic | 10 | -11.1 / +12.3 % | 1.597-1.894, 0.088 (5.1 %) | 1.528-1.931, 0.127 (7.4 %) | -1.0 % |

At ss, five seeds found no operating point: the transient's operating point failed ("Transient op
failed, timestep too small", trouble with node vexc), so iq_mismatch reads "not measured" there.
At ff the corner's own +9.6 % adds to the spread, and seed 6 reaches +24.1 % against the +/-25 %
limit. At tt the row is met.

The extraction adds wiring capacitance only, so at DC the two tt runs differ mainly in their draws:
a seed is not the same draw on the two netlists, whose device lists differ (without mismatch, side
P's Iq is 1.707 uA extracted and 1.703 uA on the schematic). Pooled, their twenty draws a side give
sigma 0.141 uA (8.2 %) on side P and 0.130 uA (7.6 %) on side N. At 90 % confidence (chi-square,
18 degrees of freedom) side P's true sigma lies between 6.5 and 11.3 %, which holds the linear
7.6 % of the section below. The samples also move mobility, width and length, and draw every
resistor of the kit around +1 sigma of its own mismatch instead of around zero (the kit writes
the multiplier as gauss(1, 1, ...)).

On an earlier trimmed core, before the temperature-rising reference and the rppd loads, the iq
row's ten fixed seeds at tt (`signoff sim signoff/readout.toml iq --corner tt_1p20V_27C`,
schematic) gave Iq from 1.474 to 1.991 uA on side P and from 1.638 to 2.026 uA on side N:
iq_dev_pct from -14.3 % to +17.8 % against +/-25 % (met). The sample sigma was 0.144 uA (8.4 % of
the typical 1.72 uA) on side P and 0.120 uA (7.0 %) on side N, above the 6 % target. The seeds'
mean (1.777 uA) sat 3 % above typical because every sample also moves every rhigh by +1 sigma
together. The same seeds at ss_1p08V_m20C (`signoff sim signoff/readout.toml iq --corner
ss_1p08V_m20C`) gave 1.432 to 2.041 uA (-16.8 % to +18.7 %) over nine seeds; the second seed found
no operating point at ss (the transient operating point failed), so that run printed no row
figure.

### Sensitivity of Iq to each device

`make iq-sensitivity` (tools/iq_sens.py, which runs benches/iq_sens.sp in build/iq_sens; 14 to
17 minutes of one core; commit c643647) moves each device alone by one sigma in stab's hold
configuration (trims sampling, every loop closed) and reads side P's Iq from the operating point
at tt_1p20V_27C on the schematic. It covers 155 devices: side P of ringamp with the shared
stage-1 tail, side P's trim XTRIMP and all of dzreg.

- MOS: the threshold, through PSP's delvto (+sigma raises |VT|), sigma = 3.9 mV um / sqrt(W L)
  for NMOS and 2.2 mV um / sqrt(W L) for PMOS, W the total width.
- rhigh: the sheet resistance, sigma = 5 % um / sqrt(W L).
- rppd: the kit's mismatch model of rppd (resistors_mod_mismatch.lib): 1.5 % um / sqrt(W L) of
  sheet resistance, and 0.01 um^1.5 in width and in length, in quadrature. At 0.5 um width the
  width term is about as large as the sheet term: 0.29 % in all for XRLDAP, 0.18 % for XGR.

A resistor's W and L are the ones its model reads (all stripes and bends of a folded one). The
resistor is moved through the model's own mismatch input (nsmm_rsh with sw_mman on), which leaves
its contact ends alone, about 1 % of a 0.5 um rhigh's resistance. At the nominal point side P's Iq
is 1.700 uA, the outputs sit 0.65 mV below VCM and the trim 3.7 mV below mid-range. The linear sum
(root sum of squares over the 155 devices) gives sigma(Iq) = 7.62 % for side P against the 6 %
target.

| Device | Type, W/L (um) | sigma | dIq/Iq per sigma | Share of variance |
|---|---|---|---|---|
| XREG.XQP (reference copy) | pmos 1/0.45 | 3.28 mV | +2.79 % | 13.4 % |
| XAMP.XMP3P (stage 3) | pmos 1/0.45 | 3.28 mV | -2.77 % | 13.2 % |
| XAMP.XMN3P (stage 3) | nmos 6/0.4 | 2.52 mV | -2.32 % | 9.3 % |
| XREG.XQN (reference copy) | nmos 6/0.4 | 2.52 mV | +2.22 % | 8.5 % |
| XTRIMP.XFB, XFBC (fold diode and copy, B) | nmos 1/2 | 2.76 mV | +2.09 / -2.09 % | 15.0 % |
| XTRIMP.XFA, XFAC (fold diode and copy, A) | nmos 1/2 | 2.76 mV | -1.98 / +2.04 % | 13.9 % |
| XTRIMP.XLA, XOA (sum mirror A) | pmos 2/1 | 1.56 mV | -1.64 / +1.75 % | 9.9 % |
| XTRIMP.XLB, XOB (sum mirror B, output) | pmos 2/1 | 1.56 mV | +1.62 / -1.69 % | 9.4 % |
| XTRIMP.XPG, XPR (pair, PMOS gate) | nmos 8/2 | 0.98 mV | -0.81 / +0.82 % | 2.3 % |
| XTRIMP.XMA, XMAC (return mirror) | nmos 0.5/4 | 2.76 mV | -0.72 / +0.75 % | 1.9 % |
| the other 139 | | | each at most 0.53 % | 3.2 % |

Stage 3 and its reference copies hold 44 % of the variance. The trim compares the gates with the
copies, so a copy's threshold enters Iq undivided, times gm/ID. The trim's current mirrors hold
48 %: the fold diodes and their copies (1/2 um, 2.76 mV) and the summing mirrors (2/1 um, 1.56
mV). A mirror's threshold error is an offset current at a summing node. The trim cancels it with
an error at its inputs, that current over the pairs' gm, and stage 3 turns that error into Iq.
Among the other 139 the largest are the return mirror's degeneration (XRMA, XRMAC, 0.51 and 0.53
%), the NMOS-gate pair (XNG, XNR, 0.50 %), the reference's flat part XIRP (-0.35 %) and the
generator's diode XGND (+0.32 %). Stages 1 and 2 with the shared tail stay at 0.20 % or less each
(XDRVAP -0.20 %), and the rppd devices at 0.05 % or less (XGR -0.05 %, the stage-2 loads 0.01 to
0.02 %).

The table this one replaces (a deck not kept, 43 devices, 5.9 %) had no line for XFA, XFB, XFAC,
XFBC or XOA, which then had the sizes they have now. Here they carry 34 % of the variance, most of
the step from 5.9 to 7.6 %. Estimates from the table, not simulated: four times the gate area in
the eight trim mirror devices (half their sigma) gives 6.1 %, and stage 3 with its copies alone
gives 5.1 %. The 6 % target therefore needs larger trim mirrors and larger stage-3 devices and
copies, which the stage-2 pole limits on the PMOS side.

### Off state

With EN_BIAS and EN_AMP low (an operating point of the core bench, not kept, AZ and HOLD low, at tt and
ss): IBIAS, VT, VHMID, VGNREF, the stage-3 NMOS gates and VH sit at VSS; VBP (CMCREF), VPREF,
VGPREF, VCTRLP, VCTRLN and the stage-3 PMOS gates at VDD; the trims' held inputs follow their gates
and references to the rails. The cascode sources below the off mirrors (NB0, NIRP, NIRD) and the
reference amplifier's tail (QNT) have no driven path and settle by leakage at 3.7 mV (NB0), 26 mV
(NIRP, NIRD) and 47 mV (QNT) at ss. The preset generator's source node PGS (between XPGS and
XPGC) is defined only by leakage whenever the preset is off, with the core on or off. The core draws about 0.1 uA at tt from VDD with EN low besides
the 5 uA the bench's IBIAS source pushes into the grounded IBIAS node.

### Figures at the three corners

These are the first trimmed core's figures (revision 2, schematic), kept as its record; the
drawn core's are in the README's results and in the sections below.

| Figure | tt_1p20V_27C | ss_1p08V_m20C | ff_1p32V_85C | Command |
|---|---|---|---|---|
| Iq a side (uA), deviation from 1.72 uA | 1.725, +0.30 % | 1.701, -1.10 % | 1.774, +3.14 % | iq |
| Iq, core alone (uA), deviation | 1.725, +0.31 % | 1.701, -1.08 % | 1.782, +3.58 % | core |
| iq_mismatch, 10 seeds | -14.3 % to +17.8 % (sigma 8.4 % side P, 7.0 % side N) | -16.8 % to +18.7 % over 9 seeds; seed 2 found no operating point | - | `signoff sim signoff/readout.toml iq --corner C` |
| loop_pm (deg), f_u (MHz) | 72.2, 40.4 | 61.6, 59.2 | 80.3, 25.8 | stab |
| cm_pm (deg) | 70.2 | 61.9 | 78.9 | stab |
| reg_pm (deg): worst of the coarse and trim loops | 66.3 | 62.3 | 78.5 | stab |
| startup iq_err / osc / final (%) | 0.004 / 0.002 / +0.29 | 0.0015 / 0.0005 / -1.10 | 0.039 / 0.011 / +2.99 | startup |
| noise (uV rms), 27 / 85 C | 239.3 / 243.2 | - | - | noise |
| settling error / overshoot (%) | 0.00033 / 0.049 | 0.765 / 0.766 | 0.360 / 0 | settle |
| VDD current of the front end in the hold (uA) | 280.0 | 221.0 | 311.1 | iq (idd_ua) |

### The drawn core's loop

With the extraction's wiring as stab's bench loads, the core lost 9 deg at ss (52.7 deg at 43.9
MHz). A copy of the stab deck (not kept) reads the phase of each stage at the crossover at ss: stage
1 lags 22 deg, the PMOS-gate path 25 deg and the NMOS-gate path 50 deg. The NMOS-gate path carries
most of the loop gain and the slowest pole: its 38 kohm load against the stage-3 NMOS gate, the
coarse source, the trim mirror and 23-27 fF of wiring. The core now has:

- driver B doubled (28/0.13 um, ng = 4, 1.6 kohm degeneration with a 0.78 pF bypass, the same zero)
  on half the load (rhigh 0.5/5.5 um, about 18 kohm), its coarse source 32/0.5 um and the replica's
  half-scale copy likewise: A2 and the highest NMOS-gate voltage (driver current times load plus
  VGNREF) stay, and the NMOS-gate pole doubles;
- trim units in 1 um fingers (2/4 um, ng = 2; the replica's half unit 1/4 um, one finger), so that
  the placement keeps them as one device, and layout rows (layout/placement.py) that hold each
  side's stage-2 devices in one column: stage-2 bypass capacitors beside the tail, the trim units
  over the drivers, the coarse sources and mirrors next, stage 3 with the trims' sampling switches
  on its gates. GPP/GPN wiring 40/43 fF -> 23/26 fF, GNP/GNN 25/24 -> 27/26 fF, X1P/X1N 55/58 fF.

stab (`signoff sim signoff/readout.toml stab --corner tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C -j 3
--samples 0`, schematic core with the extraction's wiring) on the design kept: loop_pm
68.8/56.9/78.5 deg at 32.6/45.9/21.3 MHz at tt/ss/ff, cm_pm 56.8 deg at ss, reg_pm at least 71.6
deg. With the resistor between the stage-1 outputs (not kept) it read 75.4/65.1/83.7 deg at
25.5/38.1/14.8 MHz. The attempts are in doc/attempts/loop_pm.md and doc/attempts/settling.md.

iq on the extracted core with the resistor between the stage-1 outputs (`signoff sim signoff/readout.toml iq --corner
tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C -j 1 --samples 0 --out build/signoff/iq`): Iq 1.726/1.703/
1.777 uA, +0.36/-0.97/+3.31 % at tt/ss/ff, trims -0.7/-9.1/-8.6 mV from mid-range; the front end
draws 318.1/253.8/352.0 uA from VDD in the hold (280.0 uA at tt before), 382 uW at tt, which the
power row (470 uW, readout at tt) has still to confirm. iq_mismatch, core, noise, startup and power
are not yet run on this core.

settle on the extracted core at ss (`signoff sim signoff/readout.toml settle --corner ss_1p08V_m20C
--samples 0 --out build/signoff/settle_ss2`): 1.74 % error, 2.64 % overshoot (2.82 % and 4.76 %
before), set by transfer 5 (-FS after -FS); at ff (`--corner ff_1p32V_85C --out
build/signoff/settle_ff2`) 4.80 % and 6.92 %, the frames after an opposite full scale still short
at 40 ns with the crossover at 14.8 MHz. The row stays missed (doc/attempts/settling.md).
That design was superseded by the next subsection's. Its worst transfer is 4 (-FS after +FS) at
both ss and ff, not 5: the settle deck of this revision, run on the core of commit eda46a8, reads
transfers 2-5 at 0.088/0.042/0.429/0.144 % at ss and 0.240/0.057/1.073/0.124 % at ff, with 24 and
34 ns of slewing in transfer 4 (`signoff sim signoff/readout.toml settle --corner
ss_1p08V_m20C,ff_1p32V_85C -j 2 --samples 0` in a work tree at eda46a8 with this revision's
benches/settle.sp).

### Settling at every corner: pull-down, trim hold, clear

Three large-signal causes kept the drawn core from settling at ss and ff (design review, C3-C5).
The core now has:

- A shorter stage-3 NMOS: 6/0.4 um instead of 4/0.6 um, the same gate area, with its reference
  copies XQN (6/0.4 um) and XQD (4/0.4 um, two thirds of a copy). At the NMOS-gate ceiling that
  driver B sets (its current times its load, about 0.37 V at ff) the shorter device pulls down
  more current (W/L 15 against 6.7); settle's slewing time shows the effect (below). The stage-3 PMOS stays at 1/0.45 um, since a stronger PMOS
  rang at ss.
- A hold switch in each trim (dztrim): the integrator's two output devices, XOB sourcing into the
  hold node VH and XMAC sinking from it, reach their supplies only while the trim samples. XHSP
  (0.5/0.13 um) sits in XOB's source and XHSN (0.5/0.13 um) in XMAC's, between XMAC and its
  degeneration, so that outside sampling no switched node touches VH. Always-on copies (XHRP in
  the sum diode's source, XHRN in the return mirror's) keep both mirrors at 1:1. The deadzone found
  in reset is no longer integrated away through the transfer.
- The sampler's clear (section sampler, Clear; section Clock generator), so that a transfer starts
  from zero on the ADC side instead of from the previous sample.

settle on the extracted core, from the clean-clone CI run of commit e3045a0 (`bash .ci/run`;
the README names the run); each figure the worst of transfers 2-5:

| Figure | tt_1p20V_27C | ss_1p08V_m20C | ff_1p32V_85C |
|---|---|---|---|
| Settling error at the sampling instant (%) | 0.028 | 0.042 | 0.027 |
| Slewing, phase X to within 2 % of the final value (ns) | 12.0 | 18.0 | 19.2 |
| Overshoot after the sampler has closed (%) | 1.39 | 2.70 | 0.025 |
| Hold nodes' move over a 400 ns transfer (mV) | -2.1 | -6.7 | -0.43 |
| ... of it after the sampling instant (mV) | +0.37 | -1.45 | +1.95 |
| Settled values of equal input, largest difference (uV) | 6.1 | 71.7 | 27.7 |
| Balance code | 32 | 43 | 18 |

The same deck on the core of commit eda46a8 read 0.429 % (ss) and 1.073 % (ff), 24 and 34 ns of
slewing, hold nodes moving up to 590 mV over a 400 ns transfer and settled values of equal input
768 and 177 uV apart. The hold nodes now step by a few mV while stage 2 slews, through the trim
units' gates (their drains, the stage-2 nodes, swing to the rails and take the units into
triode), and then stay within 2 mV to the end of a 400 ns transfer. Slewing ends in 18-19 ns at ss
and ff, against a target of about 15 ns: the stage-3 PMOS (1/0.45 um) slews the rising side at ss,
and the sampler closes 1.4-1.6 ns later in the transfer than before, because it waits for the
clear. The overshoot stretch row is read after the sampler has closed; what it reads at ss is the
loop's own ringing at 56 deg of margin; the loop's revision (section "Loop gain over temperature and the resistor corners") raised that margin to 62.7 deg.

In 10 MS/s frames the trims do not settle where they settle in the hold or in a long transfer.
The frames bench (benches/frames.sp: sixteen frames at 10 MS/s, then a 400 ns transfer; no row,
`signoff sim signoff/readout.toml frames --corner C --samples 0`) reads the hold nodes moving by
-14.8/+15.9 mV (side P/N) from the first to the sixteenth frame at ff_1p32V_85C and side P's
stage-3 current by -11.8 %; -11.9/+9.2 mV and -8.1 % at tt_1p20V_27C. The trims integrate only in
reset now, and what they see there does not average to zero. The lower Iq slows the end of a
transfer at ff, which costs the function row there (doc/attempts/function.md, attempts 6 to 10,
with four variants of the hold, none of which holds every corner).

iq and stab, `signoff sim signoff/readout.toml iq stab --corner
tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C -j 4 --samples 0` on commit 9383b94: Iq
+0.32/-0.98/+3.51 % at tt/ss/ff; loop_pm 68.4/56.4/78.8 deg at 33.2/47.2/20.8 MHz, cm_pm
65.3/56.6/76.3 deg, reg_pm at least 70.5 deg (the trim loops 72.4 deg at ss). The shorter NMOS and
the hold switches leave the loop's crossover and margin within 0.5 deg and 1.3 MHz of the
previous core's.

### Temperature-rising stage-3 reference

The design kept has a rising share of 0.26: the flat parts XIRP and XIRD are 2/11.7 um
(1.23 uA at tt) and XGR is rppd 0.5/10.12 um with 23 bends (132 kohm, 0.44 uA at tt; both
currents from stab's operating point at tt, commit e68edf2, printed by a copy of the deck not
kept). iq on the schematic (`signoff sim signoff/readout.toml iq --corner
tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C --samples 0 -j 3 --schematic` and `signoff sim
benches/crossings.toml iq --corner ff_1p08V_85C,ss_1p32V_m20C,ff_1p32V_85C_wcs,ss_1p08V_85C_wcs,ff_1p32V_m20C_bcs
--samples 0 -j 4 --schematic`, commit c4e2e9b's core) gives Iq of 1.703 / 1.618 / 1.876 uA at
tt/ss/ff, -1.0 / -5.9 / +9.1 % from 1.72 uA, and -6.1 % (ss_1p32V_m20C) to +8.0 %
(ff_1p08V_85C) at the crossings: within the +/-10 % target everywhere. Its Gm3 at the crossover is
in the loop's attribution table (section "Loop gain over temperature and the resistor corners").
The rest of this section describes the first cut (share 0.445, commit e2d27e5): its circuit is
the same but for those three devices, and its figures led to the smaller share.


At a constant Iq, Gm3 fell 1.31x from -20 to 85 C at tt (79.4 to 60.5 uS per side; the stage-3
NMOS sits at gm/ID 25). Each stage-3 reference current, into XQP and into XPRD for XQN, is now
the sum of a flat part from IBIAS and a part proportional to UT/R on rppd, the material the
stage-2 loads will take, so that the part of Iq that goes as 1/R follows their spread (design
review, V1 and V2). The two references take equal parts from matched devices.

- Flat part. XIRP and XIRD are a unit's width at twice its length (2/16 um). They carry 0.944 uA
  at tt, not half of the 1.67 uA unit: a length ratio is not a current ratio on this process.
  The part moves to 0.995 and 0.917 uA at ss and ff, and from 0.962 to 0.928 uA between -20 and
  85 C at tt.
- Generator. A PMOS pair in weak inversion, XGPD (16/1 um) and XGPK (K = 8, 128/1 um in 8 um
  fingers), with both bulks on VDD, so that the voltage across the resistor is near UT*ln(K)
  without the slope factor; XGR is rppd 0.5/156 um (81 kohm); an NMOS mirror XGNM/XGND (2/16 um)
  closes the loop with cascodes on VT. It carries 0.757 uA at tt (gm/ID 27 and 31 in the pair),
  and its own current rises 1.39x from -20 to 85 C at tt (0.640 to 0.890 uA; a deck of dzreg
  alone, schematic, not kept).
- Copies. XIRPT and XIRDT (2/16 um) sink the generator's current into NIRP and NIRD, under the
  references' own cascodes, so they sit at the flat part's drain voltage.
- Start-up. While EN_BIAS is low, XGSPC charges GSK. Once enabled, XGST pulls VGA down through
  XGSTE until VGN rises and XGSK discharges GSK; XGST then carries leakage only (8 pA at tt,
  0.75 nA at ff, GSK within 0.1 mV of VSS). XGSTE blocks the path from XGOFP while disabled.
  With EN_BIAS low the generator adds 0.8 nA at tt and 30 nA at ff to dzreg's leakage (60 and
  627 nA before; the same deck).
- Power. The generator's two branches draw 1.5 uA. The VT divider now has 2.6 Mohm of rhigh
  (0.46 uA instead of 0.92 uA); VT feeds only gates.

The rising share x = I_rise / (I_flat + I_rise) is 0.445 at tt. Figures from the iq testbench on
the schematic: `signoff sim signoff/readout.toml iq --corner tt_1p20V_27C --samples 0 --schematic`,
the same with `--corner ss_1p08V_m20C,ff_1p32V_85C`, and `signoff sim benches/crossings.toml iq
--corner NAME --samples 0 --schematic` at the six crossings (commit e2d27e5). Gm3 and the copies'
gm come from a copy of that testbench (not kept) that also reads the operating point of XMP3P,
XMN3P, XQP and XQN; its Iq agrees with the testbench's to all printed digits.

| Corner | Iq per side (uA) | from 1.72 uA | gm XMP3P + XMN3P (uS) | Gm3 from tt | gm XQP / XQN (uS) | Gm3 from tt, previous core |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 1.728 | +0.5 % | 22.0 + 47.7 = 69.7 | - | 21.6 / 47.1 | - |
| ss_1p08V_m20C | 1.585 | -7.8 % | 22.7 + 52.4 = 75.2 | +7.8 % | 22.7 / 51.7 | +14.3 % |
| ff_1p32V_85C | 1.983 | +15.3 % | 21.9 + 45.7 = 67.6 | -3.0 % | 21.2 / 44.8 | -11.0 % |
| ss_1p32V_m20C | 1.581 | -8.1 % | 22.9 + 52.3 = 75.2 | +8.0 % | 22.7 / 52.5 | +14.6 % |
| ff_1p08V_85C | 1.971 | +14.6 % | 21.6 + 45.4 = 67.0 | -3.9 % | 21.0 / 43.8 | -11.9 % |
| ss_1p08V_m20C_bcs | 1.687 | -1.9 % | 23.6 + 55.4 = 79.0 | +13.3 % | 23.9 / 55.7 | +12.4 % |
| ff_1p32V_85C_wcs | 1.790 | +4.1 % | 20.5 + 41.7 = 62.2 | -10.7 % | 19.9 / 40.8 | -11.1 % |
| ss_1p08V_85C_wcs | 1.787 | +3.9 % | 19.8 + 42.3 = 62.1 | -10.9 % | 19.6 / 41.4 | -13.3 % |
| ff_1p32V_m20C_bcs | 1.695 | -1.4 % | 24.3 + 54.4 = 78.7 | +12.9 % | 23.7 / 53.8 | +15.6 % |

Iq rises 1.141x from -20 to 85 C at tt with typical resistors (1.628 to 1.856 uA; the copy of
the testbench at two more corners), 1.127x on ss devices with wcs resistors at 1.08 V and 1.170x
on ff devices with bcs resistors at 1.32 V. Gm3 then falls 1.19x over that range at tt (75.9 to
63.8 uS), against 1.31x before. On the schematic the iq rows read "not measured": the testbench
probes the extracted net xreg_vhmid, and its node guesses use extracted names. The figures are
the ones it prints before that measure. At ss_1p08V_m20C_bcs it finds no operating point on the
schematic with those guesses, on the previous core too; that row comes from the copy, which adds
the guesses in schematic names.

The share x trades the corner spread of Iq against the hot/cold ratio. Estimates for other
shares, scaling the flat and rising currents of the run above (not simulated), give Iq from
1.72 uA / Gm3 from tt:

| x | Iq hot/cold at tt | ss_1p08V_m20C | ff_1p32V_85C | ss_1p08V_m20C_bcs | ff_1p32V_m20C_bcs | ss_1p08V_85C_wcs |
|---|---|---|---|---|---|---|
| 0.30 | 1.08 | -3.6 / +12.3 % | +9.8 / -7.2 % | -0.5 / +14.8 % | -1.1 / +13.2 % | +3.0 / -11.6 % |
| 0.40 | 1.12 | -6.5 / +9.2 % | +13.6 / -4.3 % | -1.5 / +13.8 % | -1.3 / +13.0 % | +3.6 / -11.1 % |
| 0.445 (kept) | 1.14 | -7.8 / +7.8 % | +15.3 / -3.0 % | -1.9 / +13.3 % | -1.4 / +12.9 % | +3.9 / -10.9 % |
| 0.50 | 1.16 | -9.4 / +6.1 % | +17.4 / -1.4 % | -2.5 / +12.7 % | -1.6 / +12.8 % | +4.2 / -10.6 % |

At the paired corners the temperature and the resistor corner move the rising part the same way,
so Iq within +/-10 % at ff and a hot/cold ratio of 1.16 exclude each other. At the crossings
they cancel in T/R, the reference barely moves (Iq -1.9 to +4.1 %) and Gm3 stays near its
constant-current spread at any share; there the rppd stage-2 loads, whose gain follows R, are
to take part.

Mismatch: the ten seeds of the iq_mismatch row (`signoff sim signoff/readout.toml iq --corner
tt_1p20V_27C --samples 10 --schematic`) give -10.2 % to +14.0 % (side P 1.622 to 1.928 uA, side
N 1.544 to 1.961 uA), a sigma of 6.3 % of 1.72 uA over the 20 sides; the previous core on the same
command gave -11.1 % to +8.5 %, sigma 6.2 %. The new devices shift every later draw, so a seed is
not the same draw on the two cores. The generator's own current varies by 1.24 % (sigma) and the
two reference currents by 1.0 % and 1.2 % over 30 seeds of the dzreg deck (schematic, not kept):
the pair's offset (0.6 mV against about 60 mV across XGR) and the NMOS mirror (2/16 um) set it.

Start-up (`signoff sim signoff/readout.toml startup --corner C --samples 0 --schematic`):
iq_err, osc_pp and iq_final 0.056 %, 0.0023 % and +0.42 % at tt, 0.0042 %, 0.00057 % and
-7.9 % at ss, 0.58 %, 0.012 % and +14.9 % at ff. The generator reaches 99 % of its current
1.19 us after EN_BIAS at tt (the dzreg deck): 0.76 uA charges the pair's 144 um2 of gate on VGA
and the mirror's and copies' 128 um2 on VGN. Power (`signoff sim signoff/readout.toml power --corner tt_1p20V_27C --samples 0
--schematic`): 463.4 uW, against 462.3 uW for the previous core on the same command.

### Loop gain over temperature and the resistor corners

The drawn core of revision 2 crossed over at 20.8 MHz at ff and 47.2 MHz at ss, with 56.3 deg
at ss (CI run of e3045a0). Design review C1 split the 2.3x into stage 1 (A1 1.43x: gm/ID goes as
1/UT at a fixed current), stage 2 (A2 1.32x: rhigh loads, 54/39/26 kohm at ss/tt/ff) and stage 3
(Gm3 1.26x at a constant Iq); V1 showed that a resistor ratio that tracks the paired corners
swings the other way at the crossings (-20 C with bcs, 85 C with wcs). The core now has:

- stage-2 loads in rppd, 260 ohm/sq at +-10 % and +170 ppm/K: the PMOS-gate loads 0.5/9.35 um
  with 9 bends (50.9 kohm), the NMOS-gate loads 0.5/8.31 um with 3 bends (18.1 kohm), the
  replica's units alike. rppd's 41.7 kohm at ss (rhigh's was 54 kohm) left driver A short of the
  load's current there with the PMOS-gate coarse source off, so those loads went from 38 to 51 kohm
  (doc/attempts/loop_pm.md, attempts 14-16);
- a quarter of each stage-3 reference current from an rppd constant-gm generator (section above),
  so that the part of Iq that goes as 1/R follows the loads' spread and Gm3 falls less with
  temperature;
- both drivers' degeneration bypasses twice as large (16/4 and 32/4 um, zeros near 62 MHz): phase
  lead near the crossover (attempts 19, 21, 22).

What stays: A1's 1/UT (1.43x from -20 to 85 C), and the drivers' rhigh degeneration, whose
-2300 ppm/K is the one term that moves against it; in rppd it cost 5 deg in the cold (attempt 20).
The plan's stage-1 tail in saturation at ss (VDS >= 150 mV) is not reached: stage 1's NMOS and
PMOS take 0.987 V of the 1.08 V at -20 C, and a three times wider tail (attempt 17) gained only
1.4 deg.

stab on the design kept (schematic core with the extraction's wiring, commit e68edf2:
`signoff sim signoff/readout.toml stab --corner tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C --samples 0 -j 3`
and `signoff sim benches/crossings.toml stab --corner NAME,... --samples 0 -j 4`):

| Case | loop_pm (deg) | f_u (MHz) | cm_pm (deg) | reg_pm (deg) | Iq (uA) | before (e3045a0's core; ss and ff from its CI run, tt from stab at 9383b94, the crossings from stab at bddd353): loop_pm at f_u |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 68.0 | 36.2 | 64.5 | 72.2 | 1.700 | 68.4 deg at 33.2 MHz |
| ss_1p08V_m20C | 62.7 | 46.2 | 61.9 | 72.5 | 1.617 | 56.3 deg at 47.2 MHz |
| ff_1p32V_85C | 71.9 | 29.0 | 68.8 | 74.4 | 1.867 | 78.8 deg at 20.8 MHz |
| ss_1p08V_85C_wcs (plan's slowest) | 67.7 | 32.1 | 65.8 | 74.3 | 1.732 | 68.8 deg at 29.1 MHz |
| ff_1p32V_85C_wcs (slowest) | 73.0 | 26.7 | 71.1 | 70.2 | 1.756 | 73.8 deg at 23.9 MHz |
| ff_1p08V_85C | 72.9 | 27.0 | 69.8 | 76.9 | 1.849 | - |
| ff_1p32V_m20C_bcs (plan's fastest) | 66.6 | 43.1 | 61.3 | 68.9 | 1.689 | 68.5 deg at 38.2 MHz |
| ss_1p08V_m20C_bcs | 63.6 | 47.2 | 60.9 | 74.8 | 1.693 | 65.9 deg at 43.2 MHz |
| ss_1p32V_m20C (least margin) | 60.6 | 49.7 | 55.7 | 65.2 | 1.612 | - |

The crossover spans 26.7 to 49.7 MHz (1.86x; 2.27x before over the three corners). loop_pm is
at least 62.7 deg at the three corners (row 60). Against the plan's targets: the slowest case
crosses at 26.7 MHz, not 28, and the least margin is 60.6 deg, not 62; both are hot or cold
fast-device cases at the extremes of the supply, which the plan had not named. A uniform gain
change moves both the wrong way (attempts 22 and 23: three times the bypass gave 28.4 MHz hot and
57.7 deg cold). These two targets are missed; the rows are met.
The faster loop did not bring the full-scale frame within its row: convert reads 0.105 % at tt
(0.065 % on e3045a0's core), 0.087 % at ss and 0.159 % at ff, with the frames and the 400 ns
references differing in offset rather than in gain (doc/attempts/function.md, attempts 11 and 12).
The trims' preset then did (0.034 / 0.057 / 0.075 % at tt/ss/ff; section "Start-up in the
readout's own sequence").

Attribution at the crossover (the same runs; stab prints `at_fu`): the gain of each stage at f_u
and its phase lag against 10 kHz; "stages 2-3" is the outputs over stage 1's outputs, which holds
the output pole (its lag against 10 kHz is small or negative: that pole already acts at 10 kHz,
and the bypass zeros add lead);
Gm3 is each stage-3 device's gm at the operating point; beta's negative lag is a lead.

| Case | f_u (MHz) | beta (dB) | A1 (dB, lag) | A2 PMOS gate (dB, lag) | A2 NMOS gate (dB, lag) | stages 2-3 (dB, lag) | Gm3 PMOS / NMOS (uS) | loop_pm |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 36.2 | -16.8 | 23.9, 17.7 | 13.9, 14.7 | 9.4, 23.8 | 40.1, -3.4 | 21.7 / 47.0 | 68.0 |
| ss_1p08V_m20C | 46.2 | -16.4 | 24.8, 26.7 | 12.5, 21.1 | 9.5, 26.9 | 38.2, 1.6 | 23.0 / 53.4 | 62.7 |
| ff_1p32V_85C | 29.0 | -17.1 | 22.7, 13.7 | 15.5, 11.2 | 8.4, 20.4 | 41.5, -8.9 | 21.1 / 43.3 | 71.9 |
| ff_1p32V_85C_wcs | 26.7 | -16.2 | 22.7, 12.8 | 14.6, 11.3 | 7.6, 21.3 | 40.8, -9.3 | 20.3 / 41.0 | 73.0 |
| ss_1p08V_85C_wcs | 32.1 | -16.3 | 23.9, 17.7 | 13.2, 16.0 | 9.4, 21.6 | 39.0, -5.9 | 19.4 / 41.2 | 67.7 |
| ff_1p32V_m20C_bcs | 43.1 | -17.4 | 24.0, 19.3 | 14.9, 14.4 | 9.9, 27.1 | 41.1, 0.4 | 24.2 / 54.2 | 66.6 |
| ss_1p32V_m20C | 49.7 | -16.4 | 24.9, 23.6 | 13.8, 19.4 | 9.9, 27.5 | 38.7, 2.6 | 23.2 / 53.2 | 60.6 |

Between the slowest and the least-margin case stage 1 differs by 2.2 dB (1.29x) at the
crossover, stage 3's NMOS by 1.30x and the NMOS-gate path by 2.3 dB; the PMOS-gate path is
0.8 dB lower in the cold (its rppd load over the rhigh degeneration). At the cold cases stage 1
lags 24-27 deg and the two stage-2 paths 19-21 and 27 deg.

### Start-up in the readout's own sequence

The startup bench holds the front end in the static hold for 10 us, but the sequencer leaves the
hold after 8 cycles and runs frames from 0.86 us after EN. The startseq bench (benches/startseq.sp,
row startup_frames) runs the readout's own sequence from EN at zero input on the extracted core
and compares the stage-3 currents at the end of the transfers around 2 us after EN with the
transfer that ends 4.96 us after EN.

Cause of the first miss (5.747 % at ff_1p32V_85C on the core of commit 837acc7): while the core
is off, XOFH holds each hold node VH at VSS (the wide deadzone). Once enabled, the trims climbed
from VSS at their slew rate, about 0.5 V/us (0.8 uA into 1.5 pF), and at 60 % of it in frames;
in the start-up reset they also integrated the replica loop's own start-up transient. At ff they
were still 12.7 / 11.0 mV (sides P / N) short of their values in frames 2 us after EN. The replica
loop had settled by then.

Fix: the sequencer drives PRESET through the start-up reset (cycles 0-31). Then the trims do not
sample (SAMPLE is gated off by PRESET), and a transmission gate in each trim (XPSN 1/0.5 um, XPSP
2/0.5 um) ties VH to VHPRE, a copy of the replica's mid-range generator at eight times its current
(XPGC 8/1.6 um from VBP, 8.8 uA, into XPGD 4/4 um on an eighth of XRHMD), which runs only then.
VHPRE follows VBP as the bias comes up, and VHP is at 0.537/0.687/0.434 V at tt/ss/ff just after
the preset ends (a copy of convert run to 800 ns, deck not kept), against 0.58/0.70/0.46 V in
frames. The trims then start the hold near their value and have only their offset from mid-range
left to settle. Outside the preset XPGOF holds VHPRE at VSS; the gates' 0.5 um length keeps their
leakage onto VH small: from the sampling instant to the end of a 400 ns transfer the hold nodes
move by at most 0.60/1.10/1.01 mV at tt/ss/ff (settle's hold_drift_mv, CI run of e979ccb), within
the 2 mV they kept before the preset. Benches that do not run the sequencer's start-up tie PRESET low.

Layout: the preset switches stand at the ends of stage 3's rows, below the integrator outputs, so
that VH's Metal5 strap spans only the rows of its other pins. Placed among the rest of the
devices, they had stretched VHP's strap over the upper rows beside SAMPLE's, 15 fF, which moved
VHP by 13 mV at each edge of the sampling window. The hold nodes are sensitive nets (an empty
track place on either side) and their straps keep six strap places from every other strap.
209.8 x 374.7 um, 78571 um2 (`signoff run signoff/ra_core.toml`: SIGNOFF PASS).

startseq at commit e979ccb (`signoff sim signoff/readout.toml startseq --corner
tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C -j 3 --samples 0`, extracted core): 0.501 / 0.318 /
0.659 % at tt/ss/ff; the hold nodes are within 1.4 mV of their final values 2 us after EN, and the
final value moves by 0.012 % or less over its last 1 us (final_drift_pct). The function rows,
whose frames ran on the climbing trims, are met with it (doc/attempts/function.md).

In frames the two sides' trims still settle apart at zero input: at the end of a transfer side
N's PMOS carries 16 % more than side P's at tt and 15 % at ff (startseq's final values). The reset
window's error signal is still moving when the window ends (on side P at ff from +97 mV 2 ns into
it to -53 mV at its end, on the core before the fix), so what each trim integrates depends on its
side's wiring.

### Design failures met

Earlier cuts of the core, replica-regulated only:
- The first cut oscillated in a 6 ns limit cycle in every transfer. Cause: the current-starved
  stage-2 outputs were high-impedance nodes (A2 of 22, pole at 11 MHz), below the loop's
  crossover. Fix: resistive stage-2 loads (kit rhigh), which set A2 and move that pole up.
- Iq regulation railed at ss and ff. Cause: the stage-2 drivers took stage 1's output on a PMOS
  (VSG = VDD - X), which tracks neither stage 1 nor the supply. Fix: both drivers take it on NMOS
  devices of stage 1's length, which run at stage 1's current density at every corner.
- Transfers settled in 60 ns, slewing. Cause: the NMOS gate could rise only to I_starve * R, about
  0.4 V. Fix: driver B's PMOS source carries the input's current plus the load's quiescent
  current.
- The summing nodes sat 36 mV below the replica's trip point in the transfer phase. Cause: the
  replica's tail had twice the current density of a quarter of one side. Fix: an eighth of the
  tail.
- Iq spanned -2 % (ss) to +34 % (ff) of its typical value. Cause: the 1 uA reference currents came
  from 0.4 um mirrors against 2 and 4 um diodes (-28 % and +50 % over the corners), and the
  references' drains sat at their gates while the core's sit at VCM. Fix: every reference current
  is one unit (2/8 um at IBIAS/3) with a cascode on VT = VDD/2, and the NMOS reference's drain is
  held at VT by a small amplifier; iq now spans -1.1 % to +3.1 % (doc/attempts/iq.md).
- loop_pm was 50.4 deg at ss. Cause: the cold corner's gains move the crossover to 60 MHz against
  a stage-2 pole near 110 MHz. Fix: the stage-2 source bypass (a zero near the crossover) and a
  narrow stage-3 PMOS: 61.6 deg at ss (doc/attempts/loop_pm.md).

The trimmed core:
- Iq under mismatch spread -48 % to +146 % over 10 seeds (design review, M2). Cause:
  core-to-replica differences of stage 2 (degeneration ratios, input thresholds times A2) move
  each side's deadzone, which the shared replica cannot see. Fix: a deadzone trim per side,
  sampled in reset and hold, with degeneration of 3 kohm on 1 um wide rhigh: -14.3 % to +17.8 %
  over the same seeds.
- A first trim set one stage-2 bias of each side to its reference. Cause: the main loop already
  forces a side's two stage-3 currents equal in the hold, so two targets over-determine it and the
  trim wound to a rail (design review, R1). Fix: the trim acts on the deadzone width alone, on
  both gates in opposite directions, from (VGN - VGNREF) - (VGP - VGPREF).
- 3/3 um auto-zero switches left 104-162 uV of stage-1 residual at the end of a 60 ns reset at ss
  (design review, M5). Cause: at 0.48 V the PMOS barely conducts in the cold and the 3 um NMOS's
  resistance sets the summing node's time constant near 28 ns. Fix: an 8 um NMOS (1.6-7.0 uV).
- The core's operating point with EN low failed at ss (gmin and source stepping), and the start-up
  bench found none there. Cause: the trims' held inputs float while the core is off. Fix: the
  trims sample while disabled (EN_AMPB into the sampling NOR), so their inputs follow the rails;
  the core's own off-state point now converges at ss. The start-up bench at ss still found none
  until it gave starting guesses (0 V) to the four nodes that only leakage defines while the core
  is off: the cascode sources NB0, NIRP and NIRD and the reference amplifier's tail QNT (0.0015 %
  at ss with them).
- Settling at ss is 0.765 % (settle). Cause: the outputs' common mode steps by 168 mV with the
  differential step at ss (the output_cm row's cause), and the 1 um stage-3 PMOS of the rising
  side slews both at about 30 uA. A 2 um PMOS gave 0.115 % but cost loop_pm (58.5 deg at ss); not
  fixed in the core (doc/attempts/settling.md).
- With the extraction's wiring loop_pm read 52.7 deg at ss. Cause: the NMOS-gate path's pole (38
  kohm against about 110 fF) near 37 MHz, under a 44 MHz crossover. A load of 18 kohm alone gave
  66.7 deg but failed settling (4.54 % at ss, 47.3 % at ff, extracted): the NMOS gate then rises
  to only about 0.4 V at ff when driver B lets go, and stage 3 barely pulls down. Fix: driver B
  doubled on the halved load, which keeps that voltage (57.1 deg at ss); 26 kohm between the
  stage-1 outputs then gave 65.1 deg but moved the fast corner's crossover from 21.4 to 14.8 MHz
  and settling at ff to 4.80 %, so it was taken out again: loop_pm at ss stays at 56.9 deg
  (doc/attempts/loop_pm.md, attempts 12 and 13; doc/attempts/settling.md, attempt 4).

The drawn core, revision 3 (design review, C3-C6):
- Transfers after an opposite full scale started 61-63 % of full scale on the wrong side (C3).
  Cause: the sampler closed onto the ADC's 1 pF still holding the previous sample, so the
  amplifier slewed 1.6 steps; in 10 MS/s frames the held value followed its predecessor. Fix: the
  clear phase C shorts ADCP to ADCN before the sampler closes (section sampler).
- Slewing took 24 ns at ss and 34 ns at ff (C4; settle on the core of commit eda46a8, above).
  Cause: one stage-3 device a corner, the
  1/0.45 um PMOS at ss (31 uA, gate at the rail) and the 4/0.6 um NMOS at ff (33 uA at a gate
  ceiling of 0.37 V). Fix: the NMOS 6/0.4 um with its copies; with the clear, 18-19 ns.
- A 400 ns transfer moved a trim's hold node by up to 0.59 V and its side's Iq fourfold, so the
  settle bench's reference drifted by 0.55-0.77 mV at ss (C5). Cause: the trims held their inputs
  but kept integrating the held error into VH. Fix: hold switches at the output devices' sources.
  A first hold switch, a TG between the output devices' drains and VH, left the drains to rail
  during the transfer and put 13-15 mV back on VH when it closed (a copy of the settle deck with
  more probes, not kept); a second, under XMAC's 110 kohm degeneration, let XMAC charge the
  resistor's node from VH, -11 to -14 mV over 400 ns at tt (settle). Fix: the switch between XMAC
  and its degeneration. In 10 MS/s frames the trims still drift (section above, and
  doc/attempts/function.md).
- The overshoot row read 4.9 % at tt and 6.7 % at ff (C6). Cause: the 0.1 ns edge of the
  sampler's connection onto the previous sample. Fix: the clear removes it, and settle reads the
  overshoot only after the sampler has closed.
- The loop crossed over at 20.8 MHz at ff and 47.2 MHz at ss, 56.3 deg there (C1). Cause: stage
  1's gain goes as 1/UT, the rhigh stage-2 loads moved 2.1x with their corner and temperature,
  and Gm3 at a constant Iq fell 1.26x from cold to hot. Fix: rppd stage-2 loads, a quarter of Iq
  from an rppd constant-gm reference, and larger degeneration bypasses: 26.7-49.7 MHz over the
  corners and crossings, loop_pm at least 62.7 deg at the corners and 60.6 deg at the crossings
  (section "Loop gain over temperature and the resistor corners"). Stage 1's 1/UT remains.
- A reference that rises with temperature moves Iq with the corners (C2): the review's trial gave
  -13 / +20 %, and this core's first cut (share 0.445) +15.3 % at ff. Cause: at the paired
  corners the temperature rise and rppd's corner add in the rising part. Fix: a rising share of
  about 0.27: Iq -5.9 / +9.1 % at ss / ff on the schematic.

The temperature-rising reference (revision 3):
- In the first sizing deck of the generator, its copy read 14 % above the generator's own current
  (0.572 against 0.502 uA at tt). The copy's drain sat at VDD and the generator's NMOS diode at
  0.35 V, and the 1/8 um NMOS at that density differ that much. The generator's mirror and diode
  now have cascodes on VT, and the copies sit under the references' cascodes.
- In the first cut (share 0.445) Iq at ff_1p32V_85C was +15.3 % and at ff_1p08V_85C +14.6 %
  against the +/-10 % target (the iq row's +/-25 % held). At the paired corners the temperature
  rise that Gm3 needs adds to the rppd corner (-10 % at ff) in the rising part. Fix: a share of
  about 0.27 (+9.1 % at ff); the hot/cold ratio falls with it, and the loop's hot cases lose
  about 1 MHz of crossover (stab, section "Loop gain over temperature and the resistor corners").
- Gm3 at the crossings is -10.9 % (ss_1p08V_85C_wcs) to +13.3 % (ss_1p08V_m20C_bcs) from tt,
  against +/-10 %. T/R cancels between the temperature and the resistor corner there. Not fixed
  in dzreg.


## ra_core layout

The core is drawn by layout/ra_core.py (gdstk) from ip/ra_core.spice: the script flattens the
netlist to its leaf devices, has KLayout's Python make each distinct PCell of the kit's SG13_dev
library once (layout/devices.py, one PCell at a time), places the devices in the rows of
layout/placement.py and routes every pin. `make layout` writes build/gds/ra_core.gds;
layout/plot.py draws doc/ra_core_layout.png from it.

- Devices. Each MOS gets a poly bar under its fingers with one contact a finger and three Metal2
  buses: the gate's below the active area, the source's low in it, the drain's high in it. A
  device whose fingers are narrower than 0.9 um is drawn as one-finger parts, which LVS merges
  back. rhigh resistors stand upright with a Metal2 pad at each end. A bent resistor (rppd, or
  rhigh with b > 0) is the kit's folded PCell, b + 1 stripes of length l side by side as the
  model reads `w l b`; its contacts are the PCell's two Metal1 pins. With an odd b both
  contacts are at one end, and the PCell is mirrored so that they face the drains' channel above.
- Rows, bottom to top: stage 1's NMOS (XMN1P and XMN1N interleaved A B B A, the auto-zero switches
  at the ends, the replica's stage-1 NMOS beside), stage 1's PMOS in the TAIL well (A B B A), the
  tail sources with stage 2's bypass capacitors, stage 2's drivers and loads (the replica's
  stage-2 drivers and loads in the middle, in the row of the loads they copy), the trim units, the
  coarse sources, stage 3 with the trims' sampling switches on its gates (the stage-3 NMOS
  XMN3P/XMN3N at 6/0.4 um with the references' copies XQN 6/0.4 um and XQD 4/0.4 um between them),
  then each trim's integrator output. Each row is symmetric, side P on the left, so that each
  side's stage-2 devices stand in one column; a TAP entry in a row places a tap where the mirror
  image needs it, so that side N's taps stand where side P's do (stage 3's NMOS row and the
  integrator-output row are mirror images to 0.01 um). The rest (trim amplifiers, replica,
  references, bias) follows in rows of at most 100 um of devices, resistors longest first, PMOS in
  wells of their own bulk net.
- Integrator output and hold switches: the row above stage 3's NMOS holds XTRIMP's group on the
  left and XTRIMN's mirrored on the right, each in the order XRMA, XHRN, XMA, XRMAC, XHSN, XMAC,
  XOFH | XOB, XHSP, XCH (NMOS and resistors on substrate taps, PMOS in one VDD well). Each hold
  switch stands beside the output device whose source it switches (XHSN beside XMAC and its
  degeneration XRMAC, XHSP beside XOB), the return mirror XMA with its always-on switch XHRN and
  degeneration XRMA beside their copy, the off switch XOFH and the hold capacitor XCH on VH; the
  two hold capacitors stand back to back in the middle, and each side's group stands one row
  above its own sampling switches. The sum diode XLB and its always-on switch XHRP, which keep
  the row within 100 um, stand with the rest of the trim amplifier. TAP entries put side N's taps
  where side P's are (mirror images to 0.01 um). The row is 41.9 um tall for the 40.5 um
  degeneration resistors.
- Taps. Each run of devices on one tap net gets a tap at both ends and at least every 12 um, so
  that no diffusion is more than 20 um from a tap (LU.a, LU.b); ntaps span the row's PMOS height,
  so that their buried-n layer joins the one that the rules derive from the well (NBL.c, NBL.d).
- Routing. Each pin bus rises on Metal3 to its net's Metal4 track in the channel next to it (the
  channel below for gate and source buses, above for drains); a net with tracks in several
  channels gets one Metal5 strap that joins them. Risers are allocated most constrained first and
  keep 0.41 um from another net's. The summing nodes, stage 1's outputs and tail, the stage-2 nodes
  and the outputs keep an empty track place on either side and twice the strap pitch.
- Ports are labelled on their Metal4 tracks in the top cell.

Figures from the clean-clone CI run of commit e3045a0 (`bash .ci/run`, `signoff run
signoff/ra_core.toml`, SIGNOFF PASS, 202 s): 213.8 x 393.0 um (ra_core.area_um2 84001; the cell
before the hold switches was 212.9 x 356.9 um, 75937 um2), DRC clean in the kit's deck (signoff's
DRC of this cell does not run the antenna rules and skips the density rules), LVS matched (204
devices and 17 ports); core_iq on the extracted core from -5.43 % (ff_1p32V_85C) to +0.20 %
(limits +/-25 %); both planted faults caught (layout_drain_row by LVS, iq_reference_unit by
core_iq). stab's bench loads are this extraction's total net capacitances (summing nodes 45/41
fF, stage-2 nodes GPP/GPN 24/25 fF and GNP/GNN 26/28 fF, outputs 7.5/7.8 fF, hold nodes
82/74 fF).

The core of the loop revision (rppd stage-2 loads, the rising reference's generator, larger
bypasses, the VT divider's resistors folded in sixteen stripes; commit c400b69), from the
clean-clone CI run of that commit (`bash .ci/run`, `signoff run signoff/ra_core.toml`, SIGNOFF
PASS, 229 s): 196.4 x 352.7 um (ra_core.area_um2 69229), DRC clean in the kit's deck (antenna rules
not run, density rules skipped, as above), LVS matched, core_iq -5.92 % (ss) to +5.08 % (ff), both
faults caught. The generator's devices go to the script's fallback placer.

The core with the trims' preset (commit e979ccb; section ra_core, "Start-up in the readout's own
sequence"): 209.8 x 374.7 um (ra_core.area_um2 78571), `signoff run signoff/ra_core.toml` SIGNOFF
PASS (DRC, LVS, core_iq -5.92 % at ss to +4.47 % at ff, both faults caught). doc/ra_core_layout.png now shows this layout (`make
doc/ra_core_layout.png` at e979ccb). stab's bench loads are this extraction's net capacitances
(summing-node side X1N 57 fF, stage-2 nodes 26-30 fF, outputs 6.0/6.9 fF, hold nodes 63/62 fF).

Design failures met while drawing:
- One Metal4 track a net, in the channel nearest its pins, left no room for the Metal3 risers:
  a summing node's risers crossed every row ("no room for the riser"). Fix: a track in the channel
  next to each pin and a Metal5 strap between a net's tracks, so that a riser crosses no row.
- The first drawn core, with all NMOS rows below the resistors and all PMOS rows above, put 110 fF
  on INP (15 fF of it to stage 1's own output, a Miller load) and 83-104 fF on the stage-2 nodes,
  with 22-30 fF to trim and replica nets along parallel straps. Fix: stage 1's NMOS and PMOS rows
  face each other, each side's stage-2 and stage-3 devices stack in one column, and the sensitive
  nets get an empty track place on either side and twice the strap pitch: INP 45 fF, GPP 23 fF.
- The extracted wiring of the stage-2 nodes (23-27 fF against the 3 fF that the schematic
  estimated) cost 5.4 deg of loop_pm at ss, and all the wiring together 9 deg (61.6 -> 52.7 deg):
  section ra_core, "The drawn core's loop".
- Benches probed the core's inner nets by their hierarchical names (xfe.xcore.xamp.x1p); the
  extracted core is flat (xfe.xcore.xamp_x1p), so their starting guesses were dropped and the iq
  bench lost a measure. Fix: every bench probes the extracted names.
- Taps placed left to right every 12 um of devices broke the mirror image of stage 3's NMOS row:
  XTRIMN/XSGN stood 4.1 um nearer the middle than XTRIMP/XSGN, and the first integrator-output
  row had the same fault at XOFH and XRMAC. Fix: a TAP entry in ROWS places a tap where the
  mirror image needs it.
- The noise bench's operating point did not converge on the extracted core (gmin and source
  stepping failed). Fix: a 1 Tohm leak from every node (`.options rshunt=1e12` in that bench).
- Stage-2 loads drawn as folded rppd (eight 9 um stripes for 39 kohm, four for 18 kohm, as a
  test of the layout) first had both contacts at the stripes' foot, so the stage-2 nodes took
  tracks in the channel below their row as well as in the drains' channel above; that channel
  grew by 3 um. Fix: a resistor whose contacts are both at one end is mirrored, contacts up
  (213.8 x 387.7 um with the rppd loads).

## Sequencer

rtl/seq.sv: a two-flop synchroniser on EN, then EN_BIAS and EN_AMP as two flops loaded from it
(they rise on the third CLK edge after EN). A 7-bit counter runs from the rise of EN_BIAS up to
READY (reset to cycle 31, static hold to 39, six calibration frames to 69, READY at 70) and a
3-bit counter the frame (c0-c4). PRESET is high through the start-up reset (cycles 0-31) and low
otherwise; the core presets its trims' hold nodes with it (section ra_core, "Start-up in the
readout's own sequence"). Every output is a flop loaded with its value for the next cycle,
so nothing is decoded after a flop. With the synchronised EN low all flops but the synchroniser
clear on the next edge, the same edge at which EN_BIAS falls; RSTN clears every flop at once.

Calibration is a successive approximation of CMCODE, MSB first, one bit a frame. The start-up
loads CMCODE = 100000. In c4 of each calibration frame CMCLK clocks the comparator; the edge that
ends the next frame's c0 reads CMDEC, keeps the bit under test when it is 1 (common mode still
above VCM, so more charge is needed) or clears it, and sets the next bit. The bit under test is
always the lowest set bit of CMCODE, so it needs no register. The code thus changes 20 ns into a
reset, 40 ns before the transfer. The sixth decision, in the first frame with READY, also sets
CMHALF, and the code stays until EN falls. The search ends on the largest code whose common mode
is still above VCM, so the error left is between 0 and one step; the half step centres it at
+/-half a step. READY rises at cycle 70, 1.40 us after EN_BIAS (1.445 us after EN in convert,
against 2.6 us allowed).

The static hold is 8 cycles. The replica loop (VCTRLP and VCTRLN) settles in the start-up reset,
and the trims, preset to mid-range through it, start the hold near their value: in the readout's
own sequence Iq is within 0.66 % of its value in frames 2 us after EN at every corner (section
ra_core, "Start-up in the readout's own sequence"). A short hold keeps convert, which simulates everything from EN with the logic on transistors,
near 2.5 us of simulated time.

VALID is loaded with CMHALF at the edge that ends c0 and cleared at c3. It therefore rises 20 ns
after the sampler has opened (the edge into c0 opens it), in every frame that follows a transfer
made with the final code, and stays low in the first frame with READY.

tools/synth_seq.tcl (Yosys, read_slang, typical 1.2 V Liberty) maps it onto 136 kit cells: 29
sg13g2_dfrbpq_1 and 107 gates, 2 438 um2, 1 586 transistors. tools/netlist_spice.py writes
build/logic/seq.spice with each instance's pins in the order of the kit's .subckt line; the code
bits are ports CMCODE_0_ to CMCODE_5_. Checks: tests/seq_tb.sv (`make logic-sim`) checks all nine
one-bit outputs and the code with its half-step bit before and after each edge through start-up,
calibration and six more frames, for eight balances from below the code range to above it (a
comparator model that answers 1 while the code is below the balance), then disable and a reset in
a frame: 3 221 checks. The bench fails on each of four planted slips tried by hand: VALID loaded
at c0, the decision's sign swapped, a hold one cycle short, CMCLK in frames after the search.

Failures met:
- Yosys merged EN_BIAS and EN_AMP into one flop (same D, clock and reset) and wrote
  `assign EN_BIAS = EN_AMP`, which a SPICE subcircuit cannot express without a buffer. Cause:
  opt_merge merges equal cells; a keep attribute on the RTL wires does not reach the flops.
  Fix: the script sets keep on the two driver cells; the converter refuses two shorted ports.
- The netlist's ports came out as CLK EN RSTN, not in the declared order. Fix: the script hands
  the required order to the converter, which checks that it is the same set.
- Yosys names such as `_000_` became bare numbers, and a net named 0 is ground in SPICE. Fix:
  names not starting with a letter get an `n` prefix.
- Icarus rejects the specify blocks of the kit's cell Verilog ("ifnone with an edge-sensitive
  path"). The gate-level run (not kept) strips them and ties each delayed_ net to its pin.

## Clock generator

ip/clkgen.spice turns the three raw phases into AZ, PHR, PHX, PHS, the clear phase C and their
complements (C: subsection Clear phase C).
Break-before-make comes from the driven outputs, each through a two-inverter delay line:
AZ = PHR_RAW & !PHS'; PHR = (PHR_RAW | AZ') & !PHS'; PHS = PHS_RAW & !AZ' & !PHR' & !C'; PHX is a NAND
latch set by PHT_RAW & !AZ' & !PHR' and reset by AZ' & PHR' or by idle = !PHT_RAW' & !PHR_RAW
(X' is X delayed). Each pair leaves one split node: an inverter to the true driver and an
always-on TG to the complement driver, both final inverters equal.

Sizing:
- Final drivers: measured 10-90 % resistance about 1.2 kohm um for the NMOS and 3 kohm um for the
  PMOS (Wn = 4 um into 300 fF: 0.22 ns fall, Wp = 8 um: 0.27 ns rise), so Wp = 2.4 Wn and
  Wn = 2.2 x 1.2 kohm um x 1.15 C / 0.2 ns (15 % self-load). Each load is the gate charge of the
  cells on that phase over one full swing at tt (the clkgen bench prints it) plus 20 fF of wire:
  AZ, AZB 3 fF, driver 1.5/3.5 um kept for 50 fF, so that larger auto-zero switches fit; PHR,
  PHRB 67/60 fF, 3/7 um for 150 fF; PHX, PHXB 122 fF, 4/10 um for 200 fF, room for larger
  excitation muxes; PHS, PHSB 410 fF with the sampler's dummies, 8/20 um. Drivers wider than
  10 um (clkgen_drv) are split into two fingers.
- Pre-driver and TG at fan-out 3-4 into the final gate, the split inverter at fan-out 4 over both
  sides. The TG's PMOS is 2-2.25 times its NMOS, since it passes the rising edge. The PHS
  pre-driver's NMOS (1.9 um against the TG's 2.6 um) is trimmed so that PHSB falls with the rise
  of PHS.
- Delay lines: the inverter table gives a delay spread ss/ff of 66/32 ps = 2.0 at L = 0.13 um and
  151/113 ps = 1.33 at L = 0.45 um; two inverters at L = 0.8 um measured 0.61/0.68/0.59 ns at
  tt/ss/ff (cold ss gains mobility where long devices do not saturate). A gap is one line, one gate
  and three driver stages; with lines of 0.48 ns at tt (0.46 ff, 0.57 ss: Wn 0.4 um, Wp 1 um,
  L 0.65 um for AZ and PHR, 0.75 um for PHSB, whose gates are one stage faster) the gaps are
  0.78-0.98 ns at tt. The PHT_RAW delay in idle is two L = 0.3 um inverters, 0.13 ns.

Figures from the schematic, `signoff sim signoff/readout.toml clkgen --corner C --samples 0`,
ns (clkgen_uw: clkgen's own supply over two frames):

| corner | gap_min | gap_max | edge_max | skew_max | phs_off | clkgen_uw |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0.782 | 0.896 | 0.212 | 0.016 | 0.355 | 27.5 |
| ss_1p08V_m20C | 1.051 | 1.234 | 0.305 | 0.022 | 0.530 | 21.3 |
| ff_1p32V_85C | 0.659 | 0.761 | 0.180 | 0.016 | 0.279 | 36.5 |

The eight phases carry 1.35 pF at tt with their wire, 0.47 pF more than the cells' gates before
the sampler's dummies; C VDD^2 f gives 19.5 uW of the 27.5 uW at tt. With the stand-in loads
(1.24 pF) the first cut drew 24 uW, and its sampling instant came 0.27 ns (ss 0.41, ff 0.20)
after PHS_RAW fell; the heavier PHS now opens 0.36 ns (0.53, 0.28) after it.
Driven from the synthesised seq (first PHS drivers), PHS opens 0.44 ns
(ss 0.72, ff 0.33) after the CLK edge into c0 and AZ closes 1.26 ns (1.82, 1.03) after it; PHX
reaches the transfer state 2.3 ns (3.3, 1.9) after the edge into c3 (earlier drivers and stand-in
loads; not rerun since). If EN falls in a transfer,
idle returns PHX at once, with AZ and PHR still open: the off state, not a frame.

Failures met:
- The first logic, drawn on paper, made PHX combinational; it fails: just after the T -> R edge
  (PHS open, AZ and PHR not yet closed) the inputs equal those just after EN rises, where PHX must
  stay in reset. Cause: the order asks PHX to remember the transfer; a combinational PHX would
  pulse EXC for about one gap at off -> start-up and at hold -> first frame. Fix: the latch, with
  idle to reset it in the hold and off, so that every static state (the .op of the front-end
  benches included) has one solution; checked by .op in all four static input states.
- With PHT_RAW itself in idle, a PHT_RAW falling a few tens of ps before PHR_RAW rises (two flops,
  unequal loads) fires idle at the T -> R edge. Fix: PHT_RAW delayed 0.13 ns there. With +/-150 ps
  of skew between the raw inputs no output gains a crossing or a glitch above 2 mV at any corner.
- Complements lagged by 30 ps (tt) to 85 ps (ss) whenever the true output rose. Cause: the TG
  passed the rising split node through a PMOS as wide as its NMOS. Fix: PMOS 2-2.25 times the
  NMOS (and the AZ pre-driver's PMOS up to match the falling edge): at most 14 ps over corners.
- The first delay lines (L = 0.8 um) put the gaps at 0.84-1.12 ns at tt and up to 1.51 ns at ss.
  Fix: L = 0.65 um (0.75 um for PHSB), which centres them in the 0.5-1.5 ns window.
- The bench's stand-in loads were not the cells' loads (PHS 120 fF against 246 fF of sampler
  gates, before its dummies). Fix: the bench drives the cells themselves, wired as in the front
  end (excite into the bench sensor and Cref, ra_core biased and closed through Cf, cmfb,
  resetsw, the sampler into the ADC's 1 pF), through zero-volt probes that give each phase's gate
  charge, and clkgen carries its own wire loads.
- The final PMOS of the PHS and PHX drivers was one finger of 12 um, above the 10 um allowed (and
  near the 12 um where the kit's PMOS conductance collapses). Fix: clkgen_drv, two fingers.
- With the PHS drivers scaled for the sampler's dummies (final 8/20 um, pre-driver 2.6/6 um),
  PHSB lagged the rise of PHS by 32 ps at tt. Cause: the pre-driver's NMOS pulled its output down
  faster than the TG passed the same edge up. Fix: that NMOS 1.9 um, 1 ps at tt. The widest skew
  is now AZ's at the T -> R edge, 16-22 ps over corners, on a load of 23 fF instead of the 50 fF
  that its TG was matched on; the larger auto-zero switches will bring it back.
- The output common mode at sampling is 175 mV above VCM at ss_1p08V_m20C and 189 mV below it at
  ff_1p32V_85C (convert, cm_mv). Cause: at the capacitor corners Cref moves by 10 % against the
  bench sensor, so each summing node takes about 120 fC of common-mode charge, and stage 1's
  single tail, with its NMOS sources on VSS, keeps the input common mode in place, so the charge
  lands on Cf. Stage 1 is auto-zeroed every frame, so no control of its tail can hold the output
  common mode. Fix: the charge is cancelled where it arrives, by the balance units of cmbal on a
  code that the sequencer searches before READY (sections cmbal, cmcmp and Sequencer).

### Clear phase C

C closes the sampler's clear TG (section sampler) for about 2.5 ns from the fall of PHR_RAW,
the end of reset. The sequencer runs at 50 MHz and has no edge before the end of reset, so C
cannot lie inside R without shortening the transfer; it takes the first 2.5 ns of the transfer
instead, and only the sampler waits for it:

- C = !PHR_RAW & PHR_RAW'': PHR_RAW through a short-L inverter (0.5/1 um, so that C starts
  with PHR_RAW's fall) into a NAND2 (1/1 um) with the same node through five long-L inverters
  (0.4/1 um, L = 1.05 um; an odd count, so the far end follows PHR_RAW). The NAND's output is
  the split node's input; PHC, PHCB are driven as the other phases (split inverter 1.2/2.8 um,
  inverter and always-on TG 1.6/3.8 and 1.6/3.6 um, equal final drivers 4/10 um, 20 fF of wire
  each). In every static state both NAND inputs are complementary, so C is open (.op of the
  eight states in a deck not kept, section sampler); on the edges into reset (PHR_RAW rising) the
  short-L side goes low first, so C does not pulse (the bench's c_idle_mv, 1.1-2.4 mV).
- PHS = PHS_RAW & !AZ' & !PHR' & !C', a NAND3 (1.2 um devices); C' comes from PHCB through two
  inverters as AZ's (0.4/1 um, L = 0.65 um). PHS_RAW sits nearest the output, with its PMOS at
  1.33 um, and open_delayed on the bottom device (source on VSS, as in the NAND2 before), so that
  neither PHS's fall nor the load on open_delayed (which sets PHX) changes.
- AZ, PHR and PHX are untouched. At the start-up -> hold edge (PHR_RAW falls as PHS_RAW rises)
  C pulses as at R -> T and PHS closes after it.

Figures from the schematic, `signoff sim signoff/readout.toml clkgen --corner
tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C -j 2 --samples 0 --out build/signoff/clkgen_c`, ns; in
brackets the same bench on the previous clkgen (commit 21009e7, same extracted core):

| corner | gap_min | gap_max | phs_off | c_width | c_start | c_phs_gap | c_edge | c_skew | phc/phcb load (fF) | clkgen_uw |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0.753 (0.860) | 0.911 (0.911) | 0.3551 (0.3553) | 2.460 | 0.337 | 0.753 | 0.115 | 0.009 | 67 / 68 | 36.0 (29.7) |
| ss_1p08V_m20C | 1.042 (1.152) | 1.262 (1.262) | 0.5302 (0.5303) | 2.723 | 0.516 | 1.042 | 0.162 | 0.016 | 63 / 66 | 27.9 (23.1) |
| ff_1p32V_85C | 0.614 (0.723) | 0.757 (0.757) | 0.2788 (0.2791) | 2.428 | 0.244 | 0.614 | 0.094 | 0.011 | 74 / 71 | 47.6 (39.2) |

c_start is PHR_RAW's fall to C closing, c_phs_gap PHS closing after C has opened (the least
of the three edges, and the least gap of all: gap_min is now this gap). edge_max_ns and
skew_max_ns are as before (0.278 / 0.071 at tt, 0.396 / 0.097 at ss, 0.228 / 0.061 at ff), as
are every other load. (The first table of this section predates the drawn core: on its AZ load,
106 fF against the 50 fF that AZ's drivers were sized for, the widest skew is AZ's at R -> T,
71 ps at tt, and gap_min was 0.860 / 1.152 / 0.723 ns before C.) In a deck of clkgen with lumped loads (not kept), AZ's and PHR's edges moved
by at most 0.8 ps, PHX's rise by at most 2.1 ps and PHS's fall by at most 0.3 ps. PHS now closes
3.60 ns (ss 4.33, ff 3.33) after the raw phases' R -> T edge, 1.46 ns (1.39, 1.55) later than
before, which is what the transfer onto the ADC loses. clkgen draws 6-8 uW more, more than C's
own load (about 2.5 uW at tt): the long delay line's slow edges and drivers sized as PHX's for
200 fF, about twice C's 88-94 fF with wire; smaller final drivers (as PHR's) would return part
of it.

Failures met:
- The clkgen bench's operating point at ss_1p08V_m20C failed once clkgen carried C (dynamic and
  true gmin stepping and source stepping failed, the transient op ended with NaN on every node);
  tt and ff converged, and so did the previous clkgen at ss. Cause: the bench's operating point
  at ss is marginal: the previous clkgen with only two tie-off inverters for PHC, PHCB and the
  clear TG also failed gmin stepping (its transient op then converged), and neither nodesets on
  the floating ADC nodes and stack nodes, itl1 = 500, rshunt = 1e15 nor gminfactor = 3 helped.
  Fix: a .nodeset of the phase outputs to the state the start-up reset leaves them in (AZ, PHR
  closed, PHX, PHS, C open); dynamic gmin stepping then completes at every corner.
- With the NAND3 at equal PMOS widths PHS fell 4.8 ps (tt), 8.1 ps (ss) and 3.2 ps (ff) later
  after PHS_RAW. Cause: the third PMOS's drain on phs_n. Fix: PHS_RAW's PMOS 1.33 um (from a
  sweep of 1.2, 1.4 and 1.6 um), within 0.3 ps at every corner.
- With open_delayed on the NAND3's middle device, PHX rose 9 ps (tt) to 13 ps (ss) earlier.
  Cause: the middle device's source is not on VSS, so open_delayed saw a different gate load.
  Fix: open_delayed on the bottom device, !C' in the middle; within 2.1 ps.
- gap_max_ns jumped to 2.35 ns. Cause: at the start-up -> hold edge PHS on - PHR off was a timed
  gap, and PHS now waits for C. Fix: it is an order, like PHS on - AZ off; the timed gap there is
  PHS on - C off.

## Corner crossings

The switches, clkgen and sampler benches ran once at the crossings that the specification's
ranges allow, from the schematic: slow and cold at 1.32 V (`signoff sim signoff/readout.toml
switches clkgen sampler --corner ss_1p08V_m20C --at vdd=1.32 --samples 0`), fast and hot at 1.08 V
(`--corner ff_1p32V_85C --at vdd=1.08`), and the passives against the transistors, ss with bcs
capacitors and resistors and ff with wcs, from a configuration (not kept) that adds those two
corners to a copy of signoff/readout.toml (not committed; same benches and cells).

| Crossing | gap_min (ns) | edge_max (ns) | skew_max (ns) | phs_off (ns) | sampler full scale (%) | gain error 50 ohm / 2 kohm (%) | sampler / reset ohm | excitation edges (%) | CMFB coupling |
|---|---|---|---|---|---|---|---|---|---|
| ss, -20 C, 1.32 V, wcs | 0.687 | 0.198 | 0.020 | 0.347 | 0.47 | +0.69 / +0.22 | 56 / 262 | 13.4 | 0.686 |
| ff, 85 C, 1.08 V, bcs | 0.874 | 0.240 | 0.019 | 0.368 | 0.79 | -0.76 / -0.16 | 33 / 155 | 13.9 | 0.642 |
| ss, -20 C, 1.08 V, bcs | 1.036 | 0.298 | 0.025 | 0.538 | 0.35 | -0.34 / -0.26 | 385 / 1797 | 11.1 | 0.643 |
| ff, 85 C, 1.32 V, wcs | 0.670 | 0.185 | 0.016 | 0.269 | 0.27 | -0.12 / +0.21 | 19 / 89 | 8.7 | 0.685 |

Every bench ran and both rows held (phase_gaps at least 0.5 ns, sampler_injection at most 1 %).
The sampler's gain error follows the supply more than the process: the 50 ohm case reaches
+0.69 % at 1.32 V and -0.76 % at 1.08 V, against -0.34 to -0.10 % at the three corners. The excitation edges match worse at the supply crossings (13.4 % and 13.9 %, against
9.3-9.6 % at the corners), because the rise is driven from VEXC and the fall from VDD; no row
holds that figure.

settle ran once at the four crossings on the core that settles at the three corners (`make
crossings BENCH=settle`, commit e3045a0's design, extracted core):

| Crossing | Settling error (%) | Slewing (ns) | Overshoot (%) | Hold nodes after the sampling instant (mV) | Balance code |
|---|---|---|---|---|---|
| ss, -20 C, 1.32 V, wcs | 0.014 | 6.8 | 11.0 | -0.57 | 43 |
| ff, 85 C, 1.08 V, bcs | 0.306 | 27.1 | 0.012 | +0.71 | 18 |
| ss, -20 C, 1.08 V, bcs | 0.036 | 21.0 | 1.01 | -1.32 | 18 |
| ff, 85 C, 1.32 V, wcs | 0.051 | 10.5 | 1.16 | +1.51 | 43 |

Fast and hot at the low supply misses the settling limit: the NMOS-gate ceiling and the stage-3
drive fall with the supply, slewing takes 27 ns, and the slowest loop of all is left 0.3 % short.
Slow and cold at the high supply settles but rings (11 % overshoot), the fastest loop. Both are
the loop's spread over temperature, supply and the resistor corners, which the next revision
takes up (table below).

settle at the six crossings on the core of revision 3's loop (rppd stage-2 loads, the rising
reference, the larger bypasses; `make crossings BENCH=settle`, run as `signoff sim
benches/crossings.toml settle --corner ss_1p32V_m20C,ff_1p08V_85C,ss_1p08V_m20C_bcs,ff_1p32V_85C_wcs,ss_1p08V_85C_wcs,ff_1p32V_m20C_bcs
--samples 0 -j 3` at commit e68edf2, extracted core), with stab's margin and crossover there
(section ra_core, "Loop gain over temperature and the resistor corners"):

| Crossing | Settling error (%) | Slewing (ns) | Overshoot (%) | Hold nodes after the sampling instant (mV) | loop_pm (deg) at f_u (MHz) |
|---|---|---|---|---|---|
| ss, -20 C, 1.32 V, wcs | 0.039 | 7.5 | 10.1 | -1.86 | 60.6 at 49.7 |
| ff, 85 C, 1.08 V, bcs | 0.023 | 19.8 | 0.11 | -1.40 | 72.9 at 27.0 |
| ss, -20 C, 1.08 V, bcs | 0.016 | 19.5 | 1.70 | -2.75 | 63.6 at 47.2 |
| ff, 85 C, 1.32 V, wcs | 0.021 | 9.5 | 2.08 | -0.54 | 73.0 at 26.7 |
| ss, 85 C, 1.08 V, wcs | 0.0049 | 21.2 | 0.58 | -2.85 | 67.7 at 32.1 |
| ff, -20 C, 1.32 V, bcs | 0.030 | 7.0 | 6.46 | -0.77 | 66.6 at 43.1 |

Every crossing now settles within the settling row (0.1 %): fast and hot at the low supply went
from 0.306 to 0.023 % with its crossover from about 21 to 27 MHz. The overshoot (a stretch row
of 1 %) is 1.7-10.1 % in the four cold or high-supply cases: the stage-3 devices slew the step in
7-10 ns at 1.32 V and the loop, at 60-67 deg there, rings about its final value; it is gone by
the sampling instant (the settling error). No row
holds the crossings.

## Function at the slow corner

Failure met: the function row read 2.31 % at ss_1p08V_m20C (`signoff sim signoff/readout.toml
convert --corner ss_1p08V_m20C --samples 0 --out build/signoff/convert_ss`, schematic). The held
values were +370.41 mV (-FS after the -FS calibration frames), -387.90 mV (+FS after -FS) and
-371.02 mV (+FS after +FS) against +/-379.16 mV from the reference's 400 ns transfers after long
resets: a frame memory of +/-2.3 % with the previous frame's sign.

Cause: the stage-1 auto-zero switches of ra_core (NMOS 0.5 um, PMOS 1 um) do not finish in a 60 ns
reset at 1.08 V and -20 C. A deck of the front end (not kept) at frame timing (phases as PWL through
100 ohm, code 44 with the half step, ss_1p08V_m20C, schematic) reproduces convert's frames within
0.1 mV; after 200 ns resets its 40 ns frames lie within 0.006 % of its own 400 ns reference,
although the ADC capacitors still hold the previous frame's value, so the calibration, the
sampler, the reference's timing and the bench's reading add less than 0.01 %. At the end of a
60 ns reset the side that the previous transfer pushed one way still has 28-29 mV across its
auto-zero switch, the other side 1-3 mV. With a copy of ra_core (not kept) whose auto-zero switches
are NMOS 4 um and PMOS 8 um, or NMOS 8 um and PMOS 4 um, the worst frame is 0.010 % or 0.009 %
from the reference, with 1 uV left across the switches (doc/attempts/function.md holds the
frames). The first cut's estimate was 0.9 %; the balance array adds 260 fF to each
summing node that the switch must also charge, and 260 fF more in that deck raised the
memory from 2.33 % to 2.62 %, so the array explains about a tenth of the difference. The rest was
not separated.

Fix: wider auto-zero switches in ra_core, which the core's redesign carries (NMOS 8 um, PMOS 4 um).
Nothing in cmbal, cmcmp, the sequencer or the benches causes the memory, and none of them changes;
until the redesigned core is in, the row stays missed at ss on this branch.

## Corner and baseline runs

All from the schematic. convert runs the calibration from EN with the synthesised sequencer
(`signoff sim signoff/readout.toml convert --corner C --samples 0 --out build/signoff/NAME`);
settle and inl search the code in their own decks (`signoff sim signoff/readout.toml settle
--corner C --samples 0 --out build/signoff/NAME`, the same for inl; `--at sensor_c0=V` for another
baseline). Output common mode is at the sampling instant, from VCM, worst frame.

| Run (NAME) | Corner | C0 | Code found | Common mode | Figure |
|---|---|---|---|---|---|
| convert (convert_tt4) | tt_1p20V_27C | 1 pF | 32 + half | -7.6 mV | function 0.0019 %, VALID 19.7 ns after the sampler opens |
| convert (convert_ss) | ss_1p08V_m20C | 1 pF | 44 + half | -16.7 mV | function 2.31 % (section Function at the slow corner) |
| convert (convert_ff) | ff_1p32V_85C | 1 pF | 19 + half | -15.3 mV | function 0.065 % (+FS after -FS: -485.31 against -485.63 mV) |
| settle (settle_inl_tt) | tt_1p20V_27C | 1 pF | 31 + half | +6.8 mV | settling 0.00013 %, overshoot 3.5 % |
| settle (settle_ss) | ss_1p08V_m20C | 1 pF | 43 + half | -4.4 mV | settling 0.0058 %, overshoot 13.2 % |
| settle (settle_ff) | ff_1p32V_85C | 1 pF | 18 + half | +4.0 mV | settling 0.064 %, overshoot 0.0004 % |
| inl (inl_tt2) | tt_1p20V_27C | 1 pF | 32 + half | -7.3 mV | inl 0.079 % |
| inl (inl_ss) | ss_1p08V_m20C | 1 pF | 43 + half | -7.1 mV | inl 0.091 % |
| inl (inl_ttff) | ff_1p32V_85C | 1 pF | 18 + half | -2.6 mV | inl 0.128 % |
| settle (settle_c076) | tt_1p20V_27C | 0.76 pF | 61 + half | -3.0 mV | settling 0.00048 %, overshoot 0.85 % |
| settle (settle_c124) | tt_1p20V_27C | 1.24 pF | 2 + half | +2.8 mV | settling 0.00040 %, overshoot 5.0 % |
| settle (settle_ss_c090) | ss_1p08V_m20C | 0.9 pF | 54 + half | -1.9 mV | settling 0.0084 %, overshoot 12.0 % |
| settle (settle_ff_c110) | ff_1p32V_85C | 1.1 pF | 4 + half | +11.2 mV | settling 0.075 %, overshoot 0.0004 % |
| settle (settle_tt_c0) | tt_1p20V_27C | 0.9 pF | 44 + half | -4.1 mV | settling 0.00018 %, overshoot 2.1 % |
| settle (settle_tt_c0) | tt_1p20V_27C | 1.1 pF | 19 + half | +4.0 mV | settling 0.00023 %, overshoot 4.2 % |
| settle (settle_ss_c110) | ss_1p08V_m20C | 1.1 pF | 31 + half | +7.8 mV | settling 0.0089 %, overshoot 14.0 % |
| settle (settle_ff_c090) | ff_1p32V_85C | 0.9 pF | 31 + half | +10.3 mV | settling 0.044 %, overshoot 0.0004 % |

The baselines 0.76 and 1.24 pF put the code near the two ends of its range (61 and 2 of 0-63)
at tt; C0 = 0.9 pF at ss and 1.1 pF at ff are the largest needs over the capacitor corners
(Cref at +10 % against a low sensor, Cref at -10 % against a high one). The common mode stays
within 17 mV of VCM in every run, against +/-30 mV. settle's common mode runs 2-6 mV above the
sequencer's (section Benches: its search frame starts from the hold's operating point), which is
why settle finds a code one step below convert's at each corner. The overshoot row, a stretch row,
was missed at tt and ss in these runs. It read the 0.1 ns edge of the sampler's connection onto
the previous sample (design review, C6), not the amplifier's step; settle now reads it after the
sampler has closed onto the cleared ADC capacitors (section ra_core, settling at every corner).

## Benches

- The noise bench first read 13.9 mV. Cause: ngspice's onoise_total is already the integrated rms
  voltage and the deck took its square root. Fix: the figure is onoise_total itself (183 uV).
- The first transfer-configuration operating point put the outputs 311 mV below VCM. Cause: the
  bench-only 10 Gohm path across Cf carried the summing node's 27 pA of gate and junction leakage.
  Fix: ideal chokes (1e7 H, above 60 Gohm from 1 kHz) stand in for the stored charge.
- With the trimmed core the noise bench read 496 uV. Cause: the new 1e7 H chokes on the trims'
  held inputs resonated with the few fF of those nodes near 1 kHz, inside the band. Fix: 1e12 H
  on those nodes, whose resonance falls below 10 Hz.
- The start-up bench showed a 17 % peak-to-peak "oscillation" of Iq in a static hold. Cause:
  trapezoidal ringing of the supply current in a circuit at rest (node voltages moved by uV).
  Fix: gear integration for every run, in the configuration's [spice] options.
- The stab deck lost its figures. Cause: vectors made with let belong to the plot current at the
  time, and each .ac run makes a new plot. Fix: each loop's figures are printed right after its
  two runs.
- convert and iq found no operating point at ss_1p08V_m20C (NaN after source stepping). Fix: iq
  gets node guesses for the summing nodes and outputs; convert and power start from power-up
  (uic), as the readout does, with the reference front end held in its start-up reset for 1 us.

- settle measures four 400 ns transfers: +FS after -FS, +FS after +FS, -FS after +FS and -FS
  after -FS, and error_pct and overshoot_pct are the worst of the four. Frames 2 and 4 begin with
  the ADC capacitors holding the previous frame's value, sampler injection included, which the
  closing sampler shares with the outputs; the transfer then overshoots the final value (3.5 % at
  tt, 13 % at ss), where a frame after the opposite full scale overshoots 0.16 % and 1.0 %.
- settle first read a 4 % settling error at ss. Cause: the 400 ns value was read 398 ns after the
  excitation edge, which at ss comes after the sampler has opened and injected. Fix: it is read
  2 ns before each transfer ends, at fixed times.
- settle and inl search the balance code in .control as the sequencer does: one 40 ns frame from
  the operating point per bit, a bit kept while the held common mode is above VCM, the half step
  added at the end. The first inl search left the last trial code in place instead of the code
  found (33 instead of 32 at tt, -21 mV of common mode). Fix: the code found is set again before
  the measured runs. A frame whose simulation fails stops the search with an error. Some codes
  found no operating point at ss_1p08V_m20C; with the node guesses of iq every code 0-63 does at
  ss and at ff (a scan of the settle deck, not kept).
- The single search frame starts from the operating point of the hold, where the CMFB's
  refresh injection has not yet built up, so the common mode of later frames sits 2-6 mV above
  the one the search saw (ff: +4.5 mV at the search's code, +10 to +11 mV in the measured frames
  with the half step). The sequencer's search runs in ordinary frames and does not see this.
- convert runs the calibration from EN with the synthesised sequencer and prints the code it
  found (cm_code, cm_half). Its reference front end takes the readout's code pins, stays in reset
  until the code is final, then runs -FS for 400 ns, a 200 ns reset and +FS for 400 ns; after
  200 ns of reset no memory of the previous frame is left, so its one +FS frame is the reference
  of both of the readout's +FS frames, and frame memory enters the function row. It also checks
  that VALID rises after the sampler has opened (valid_after_ns).
- convert first ran past its 60 minutes at tt (a 32-cycle hold, READY at 1.94 us, 3.0 us
  simulated, 0.2 ns step ceiling). Cause: the sequencer grew from 75 to 154 cells, and even at
  rest the logic costs about 1.2 s of CPU a simulated ns. Fix: an 8-cycle hold, no register for
  the bit under test (136 cells), the clock stops after the last measured frame while the
  reference finishes, 2.525 us simulated: 48.8 min at tt; with a 1 ns step ceiling (the held
  values moved by less than 4 uV) 32.6 min.
- power prints p_vexc_uw, the power drawn at the VEXC pin, beside p_uw (VDD only).
- settle's sampled values depend on the step ceiling at the slow corner. Runs of the settle deck
  on the extracted core at ss_1p08V_m20C (`signoff sim` on copies of the deck, not kept, one
  ceiling each) read transfer 4 (-FS after +FS) at its sampling instant as 362.194 mV with a
  0.05 ns ceiling, 362.189 mV with 0.1 ns, 362.147 mV with 0.3 ns and 361.602 mV with 1 ns
  (settling error 0.425, 0.427, 0.439 and 0.588 %); the values 2 ns before each 400 ns
  transfer ends agree within 10 uV at every ceiling, and at tt_1p20V_27C the sampled values
  move by 25 uV from 0.1 to 1 ns. The ringing of the first 40 ns of a transfer at ss needs the
  fine step, the rest of the run does not. Kept: a 1 ns ceiling, breakpoints every 0.3 ns over
  the first 45 ns of each measured transfer (pulse sources into bench resistors, connected to
  nothing else), and a charge floor (chgtol) of 1e-13 C. It reads 0.429 % at ss (transfers
  within 34 uV of the 0.05 ns run), 0.0700 % at tt (0.0695 % with 0.1 ns throughout) and
  1.073 % at ff (1.079 %), in 273 s at tt (a run not kept, beside four to six others) against 612 s
  (the CI run of commit 373df16, beside seven others). The search frames run at the 1 ns ceiling and found the same codes (32,
  43, 19). Placing an .options line inside .control after a run has no effect on the runs that
  follow (a first trial of the charge floor changed nothing), so the line stands in the netlist.
- convert and power: with the charge floor of 1e-13 C the convert run at tt takes 7016 time points
  against 13482 (the sequencer's cells set most of them) and about 25 minutes of one core
  against 40. The floor holds a charge below 0.1 pC (every device charge, cmbal's 4.1 fF units,
  the 200 fF units of Cf and Cref at low voltage) to 1e-17 C a step instead of 1e-18 C. Runs
  of copies of the convert deck (not kept; `signoff sim`, extracted core): ss_1p08V_m20C 0.157 %
  (code 43) and ff_1p32V_85C 0.257 % (code 20) against 0.159 % and 0.264 % without it (CI run of
  commit 373df16, same codes); with breakpoints every 0.3 ns over the three measured transfers
  as well (kept) 0.155 % at ss, where the second held value moved from -361.28 to -361.42 mV.
  With breakpoints every 0.1 ns instead the same run read 0.137 % at ss (held values 60 to 80 uV
  smaller, the third -361.94 against -362.01 mV) in 1951 s against 1578 s, so the function
  figure at ss carries about 0.02 % of step error in the kept deck; the row is missed either
  way. The finer windows were not kept, for CI time. The kept deck took 8730 to 9106 time points
  and 1728 to 1975 s a corner in the CI run of commit 765ba4e. At tt the calibration ended on
  code 33 instead of 32: the search's last decision there is taken on an estimated -5 mV of
  common mode (between the two codes' -12.5 and +1.2 mV, less the half step), near enough to the
  comparator's threshold that a numerical change moved it, and both codes hold the output common
  mode inside +/-30 mV (-12.5 mV and +1.2 mV); the function figure read 0.0557 % with code 33
  against 0.0549 % with code 32. power read 463.1 uW with the floor against 465.6 uW without it;
  which of the two codes that run reached was not printed.

- startseq (row startup_frames) runs the readout's own sequence from EN for 5 us at zero input:
  the sequencer's and the front end's instances as ip/readout.spice joins them, with stage 3's
  supplies on sources of their own so that its currents can be read. Each measure is checked: a
  transfer or reset without its edge, or an average that did not run, stops the deck with an
  error, so that a failed measure never leaves the previous value in place. It also prints the
  reset-end figure (reset_err_pct), how far the final value still moves over its last 1 us
  (final_drift_pct) and each hold node's distance from its final value 2 us after EN. A stage 3
  that carried no quiescent current would read a constant and pass, so the deck also stops when a
  final current lies outside half to twice the declared typical Iq (1.72 uA); at commit e979ccb
  it read 1.31 to 2.09 uA. The final value is one transfer; with the trims' preset it moves by
  0.012 % or less over its last 1 us (final_drift_pct; 1.02 % at ss on the core before the
  preset). A code bit read near VSS can be a few uV below zero, so a failed code-bit measure is
  caught with a sentinel of -99 V (a sentinel of -1 and a test for below zero stopped runs of a
  copy of the deck at ss and ff on readings of -16 and -3 uV).
- iq's operating point failed at ss on the core with the preset switches; starting guesses of
  0.62 V on both hold nodes (0.60 V in the hold at tt) let it through.
- With the trims' preset the readout decks stopped with "timestep too small" inside clock edges
  at tt and ff. Once Newton fails at a step there, every retry fails too as the step is cut down
  to 1.25e-21 s, whatever the starting guesses (REXC at 0.001 ohm, gmin 1e-11, itl4 100 and maxord 2
  changed nothing on convert run to 230 ns at ff), so the edge has to be taken in short enough
  steps. Fix: convert, power and startseq use trtol 1 (default 7) beside the charge floor; trtol 3,
  abstol 1e-13, rshunt and a 5e-14 C floor each left a stop, and trapezoidal integration (twice as
  fast) stopped startseq at tt. It costs time: startseq took 2652-2697 s a corner under signoff
  sim (doc/attempts/startup_frames.md) and 3658-3740 s in the CI run of e979ccb, against
  1848-2103 s in the CI run of 0b624e7 at the default factor.

## Open items

- The sampler's charge injection is 0.27-0.35 % of the held value on its bench (CI run of commit
  373df16); in the front end it was 2.2 % at ff while the output common mode sat 189 mV below VCM,
  and has not been measured in the front end again now that the balance holds the common mode.
- ra_core: four nodes of dzreg (NB0, NIRP, NIRD, QNT) have no driven path while the core is off;
  the start-up bench gives them starting guesses. Pull-downs on EN would define them.
- ra_core: the loop's crossover spans 26.7 to 49.7 MHz over the corners and the six crossings
  (stab at commit e68edf2; section ra_core, "Loop gain over temperature and the resistor
  corners"): the plan's 28 MHz in the slowest case and 62 deg in the fastest are missed at
  ff, 1.32 V, 85 C, wcs (26.7 MHz) and ss, 1.32 V, -20 C (60.6 deg); stage 1's gain goes as 1/UT
  and no resistor or reference term can cancel it without a process spread of the same size.
- ra_core: Iq's sigma under mismatch is 7.6 % on side P by the linear sum over each device
  (section Sensitivity of Iq to each device) against a 6 % target. The ten seeds of iq_mismatch
  on the extracted core find no operating point for five seeds at ss and reach +24.1 % at ff
  (section Mismatch). The trim range is estimated, not yet swept.
- The CI run takes 5154 s (commit e979ccb), 56 minutes over the 30-minute aim: startseq (61 to
  62 minutes of one core a corner at trtol 1) starts only once the runs of every locked row have
  started (at 22 minutes) and sets the end. Next: a shorter startseq (its final value read earlier,
  with final_drift_pct showing that it has settled), and a convert whose reference does not
  double the run.
- The sampled values of settle and convert depend on the step within the first 40 ns of a
  transfer at ss and ff; the kept decks use 0.3 ns breakpoint windows there, and convert at ss
  reads 0.155 % with them against 0.137 % with 0.1 ns windows (section Benches). inl runs at a
  0.1 ns ceiling throughout and was not studied.
- ra_core: the two sides' trims settle apart in frames at zero input (side N's PMOS 15-16 %
  above side P's at tt and ff; section ra_core, "Start-up in the readout's own sequence").
- The overshoot row (stretch) is missed at tt and ss, from the ADC capacitors' same-sign value at
  the start of a transfer (section Corner and baseline runs).
