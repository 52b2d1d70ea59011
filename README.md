# diaphragm-readout

diaphragm-readout is a switched-capacitor charge amplifier for a differential capacitive MEMS
pressure sensor on IHP SG13G2 (1.2 V sg13_lv devices). Each 100 ns frame turns a sensor imbalance
of up to ±100 fF per 1 pF arm into up to ±400 mV differential, held on the ADC's 1 pF per side.
The amplifier is a pseudo-differential three-stage ring amplifier whose output-stage quiescent
current is servoed by a replica of its second and third stages (deadzone regulation). An SC
common-mode feedback, a common-mode charge balance calibrated at start-up, transmission-gate
excitation, reset and output switches, cap_cmim reference and feedback capacitors and a small
sequencer complete the IP.

## 1. Block diagram

```
            VEXC ─► excite ─► EXC ──── sensor (C0 ± ΔC, pads) ─────┐
                       └──► EXCB ─► caps: Cref 1 pF ────────────────┼─► INP, INN
            EXC, EXCB ─► cmbal: 63 units a node on EXC or EXCB ─────┤
                                                                    │
                ┌─────────────── caps: Cf 600 fF ─────────────────┐ │
   INP, INN ──► ra_core: stage 1 ─ stage 2 ─ stage 3 ─► OUTP, OUTN ─┴─► sampler ─► ADCP, ADCN
                  │  (auto-zero)   (drivers)  (VDDOP, VDDON, VSSO)   (clear on C) (1 pF ADC each)
                  │       ▲ VCTRLP, VCTRLN                  │
                  │   dzreg: replica, two error amplifiers ◄─ IBIAS
                  └── CMC ◄── cmfb (SC) ◄── OUTP, OUTN, VCM; resetsw: OUTP, OUTN to VCM
                     cmcmp: sign of the output common mode ◄── OUTP, OUTN, VCM
   CLK, RSTN, EN ─► seq (SystemVerilog, kit cells) ─► raw phases, HOLD, PRESET, EN_BIAS, EN_AMP
                     │  calibration: CMCLK ─► cmcmp ─► CMDEC ─► CMCODE, CMHALF ─► cmbal
                     ─► clkgen ─► AZ, PHR, PHX, PHS, C and complements; READY, VALID
```

The blocks are hand-written SPICE subcircuits in ip/, one a file; `frontend` holds every analog
block and `readout` adds the sequencer. doc/design-notes.md gives each block's sizing and the
design failures met.

The ring-amplifier core (`ra_core`: both halves, their trims, the replica and its references) is
drawn: layout/ra_core.py places the kit's PCells with gdstk and routes them (`make layout`), and
signoff/ra_core.toml signs it off alone (DRC, LVS, extraction, its quiescent current on the
extracted netlist at three corners, two planted faults). Every readout bench that instantiates
the core simulates its extracted netlist; the stability bench, which breaks loops inside the core,
runs its subcircuits with the extraction's wiring as loads.

![ra_core layout](doc/ra_core_layout.png)

## 2. Results

The tables below are signoff's specification tables (build/signoff/readout/spec/table.md and
build/signoff/ra_core/spec/table.md) from `bash .ci/run` on a clean clone of commit e979ccb
(2026-12-23; the whole run took 5154 s on 8 cores, the two configurations side by side:
`signoff run signoff/ra_core.toml` 220 s, verdict SIGNOFF PASS; `signoff run
signoff/readout.toml` 5121 s, verdict SIGNOFF OPEN: every row that failed stands in
signoff/pending). Commits after e979ccb change documents, comments in ip/ra_core.spice and the
temporary directory that layout/devices.py imports the kit's PCell library from; the core's GDS
is rebuilt with the same cells, polygons and placements (compared with gdstk), so nothing that CI
simulates changed. The ring-amplifier core is
simulated as its extracted layout in every bench that instantiates it; the other analog blocks
are schematics with estimated wire loads, and the sequencer runs as its synthesised netlist of
kit standard cells. Status "on the schematic" in the readout table means that at least one block
of the bench is a schematic. The stab rows run the core's subcircuits (the loop breaks are inside
the core) with the extraction's wiring as bench loads.

Start-up: the specification's start-up row, in the readout's own sequence (row startup_frames,
benches/startseq.sp: the sequencer from EN, zero input, the extracted core), reads 0.659 % at
ff_1p32V_85C against 5 % (0.501 % at tt, 0.318 % at ss).
The sequencer's PRESET holds the trims' hold nodes at mid-range through the start-up reset, so
that they start the hold near their value (doc/design-notes.md, section ra_core, "Start-up in the
readout's own sequence"; doc/attempts/startup_frames.md). The locked row "Quiescent current 2 us
after enable" reads the startup bench, which holds the front end in the static hold for 10 us; it
does not see the trims settle after the hold ends.

The run is 3354 s over the 30-minute aim. Where its time went (one ngspice run a core; seconds
from the start of the first run, from each run's deck and the last write of its log):

| Bench | Runs | Each (s) | Started | Ended |
|---|---|---|---|---|
| settle | 13 | 183-303 | 0 | 676 |
| convert | 3 | 2113-2125 | 0 | 2125 |
| inl | 3 | 648-729 | 490 | 1306 |
| iq | 13 | 74-84 | 672 | 1208 |
| noise | 2 | 8-13 | 1144 | 1165 |
| startup | 3 | 129-147 | 1165 | 1346 |
| power | 1 | 1197 | 1228 | 2425 |
| stab | 3 | 49-139 | 1294 | 1445 |
| startseq | 3 | 3658-3740 | 1346 | 5116 |
| clkgen | 3 | 188-204 | 1446 | 2041 |
| sampler | 3 | 113-121 | 2041 | 2229 |

startseq (5 us of the readout a corner) starts at 1346 s, once the runs of every row of the
limits file have started, and sets the end. The readout decks (convert, power, startseq) run at
a truncation-error factor of 1 (default 7) since commit e979ccb: against the CI run of 0b624e7,
startseq took 3658-3740 s instead of 1848-2103 s and convert 2113-2125 s instead of 1271-1479 s
(doc/design-notes.md, section Benches). The rest of .ci/run (install checks, tables, logic,
layout, Python tests, the sequencer's Icarus bench) takes about 30 s.

Front end (signoff/readout.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Full-scale frame at 10 MS/s: held value against a 400 ns transfer, typical | at most 0.1 | 0.033771 | % | tt_1p20V_27C | 0.033771 | 0.033771 | met on the schematic |
| Full-scale frame at 10 MS/s: held value against a 400 ns transfer, every corner | at most 0.1 | 0.075291 | % | ff_1p32V_85C | 0.033771 | 0.075291 | met on the schematic |
| Settling error at 40 ns, 400 mV differential step, against a 400 ns transfer | at most 0.1 | 0.026464 | % | ss_1p08V_m20C | 0.001427 | 0.026464 | met on the schematic |
| Settling error at 40 ns under mismatch, 10 fixed seeds | at most 0.1 | 0.0097518 | % | tt_1p20V_27C sample 7 | 0.0032097 | 0.0097518 | met on the schematic |
| Integral nonlinearity of a 17-point capacitance sweep, share of the 800 mV span | at most 0.2 | 0.053283 | % | ff_1p32V_85C | 0.037832 | 0.053283 | met on the schematic |
| Output-stage quiescent current against its typical value | at least -25, at most 25 | 8.4257 | % | ff_1p32V_85C | -5.9409 | 8.4257 | met on the schematic |
| The typical value that iq is held to is the typical corner's | at least -2, at most 2 | -1.0466 | % | tt_1p20V_27C | -1.0466 | -1.0466 | met on the schematic |
| Output-stage quiescent current under replica-to-core mismatch, 10 fixed seeds | at least -25, at most 25 | -19.738 | % | tt_1p20V_27C sample 5 | -19.738 | 12.758 | met on the schematic |
| Amplifier output noise, transfer phase, 1 kHz to 1 GHz, differential rms (.noise, no switch kT/C) | at most 300 | 196.52 | uV | tt_1p20V_27C temp=85 | 184.81 | 196.52 | met on the schematic |
| Quiescent current 2 us after enable, against its final value | at most 5 | 0.21333 | % | ss_1p08V_m20C | 0.077822 | 0.21333 | met on the schematic |
| No oscillation: peak-to-peak quiescent current over the last quarter of the start-up run, share of final | at most 1 | 0.009358 | % | ff_1p32V_85C | 0.00043436 | 0.009358 | met on the schematic |
| Supply power at 10 MS/s with replica and CMFB, without the excitation drivers | at most 500 | 470.49 | uW | tt_1p20V_27C | 470.49 | 470.49 | met on the schematic |
| Model against transistors at each of the 17 sweep points, share of the 800 mV span | at most 0.2 |  | % |  |  |  | not measured |
| Differential ringamp loop phase margin, transfer-phase configuration | at least 60 | 62.213 | deg | ss_1p08V_m20C | 62.213 | 71.595 | met on the schematic |
| Common-mode loop phase margin, transfer-phase configuration | at least 45 | 61.374 | deg | ss_1p08V_m20C | 61.374 | 68.475 | met on the schematic |
| Deadzone regulation loop phase margin, worse of its two loops | at least 60 | 72.366 | deg | ss_1p08V_m20C | 72.366 | 74.431 | met on the schematic |
| Self-checking bench of the sequencer RTL: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| SNDR from the model over 4096 samples | at least 54 |  | dB |  |  |  | not measured (stretch) |
| Overshoot of the full-scale step, share of the step | at most 1 | 1.6877 | % | ff_1p32V_85C | 1.4304 | 1.6877 | missed on the schematic (stretch) |
| Output common mode at the sampling instant, from VCM, worst frame | at least -30, at most 30 | -15.137 | mV | ff_1p32V_85C | -15.137 | 1.0884 | met on the schematic |
| Quiescent current at the end of the start-up run against its typical value | at least -25, at most 25 | 8.1197 | % | ff_1p32V_85C | -6.3034 | 8.1197 | met on the schematic |
| Start-up in the readout's own sequence (sequencer from EN, zero input): quiescent current 2 us after EN against its value in frames 4.96 us after EN | at most 5 | 0.65913 | % | ff_1p32V_85C | 0.31848 | 0.65913 | met on the schematic |
| Shortest break-before-make gap between the switch phases | at least 0.5 | 0.6141 | ns | ff_1p32V_85C | 0.6141 | 1.0419 | met on the schematic |
| Sampler charge injection: held value against the outputs at full scale, share of the value | at most 1 | 0.3186 | % | ss_1p08V_m20C | 0.2014 | 0.3186 | met on the schematic |
| Frame memory at 10 MS/s: held values of equal input after opposite predecessors, largest difference, share of the held value | at most 0.02 | 0.0081893 | % | ff_1p32V_85C | 0.0043328 | 0.0081893 | met on the schematic |

Drawn core alone (signoff/ra_core.toml, extracted; 209.8 x 374.7 um, signoff's area figure
78571 um2):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output-stage quiescent current of the extracted core alone, worse half, against its typical value | at least -25, at most 25 | -5.9159 | % | ss_1p08V_m20C | -5.9159 | 4.474 | met |

doc/frame.png, written by tools/plot_frame.py from the convert bench at tt (`make` writes it
anew; the committed one is from `signoff sim signoff/readout.toml convert --corner tt_1p20V_27C
--samples 0` at commit a1785ee, extracted core), shows the last frame, +FS after -FS: the ADC side is cleared before the sampler closes, the
outputs settle in the transfer, and the held value includes the sampler's charge injection.

![Conversion frame at tt](doc/frame.png)

## 3. Use

Two commands do everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer, runs the convert bench at tt_1p20V_27C (calibration from EN, then five full-scale frames at 10 MS/s, logic in the loop) and writes doc/frame.png |
| `make test` | builds the sizing tables, the logic and the core's layout from source, runs the Python tests and the sequencer's Icarus bench, then `signoff run` whole on each configuration in signoff/, side by side (readout.toml, the whole front end with the extracted core; ra_core.toml, the drawn ring-amplifier core alone), prints each run's output when it ends, then signoff/pending and the wall times, and exits non-zero if any run fails |

`make tables` alone writes the gm/ID and inverter tables to build/tables; `make layout` writes
build/gds/ra_core.gds (both `make` and `make test` build it first). A single bench at one
corner runs with `signoff sim signoff/readout.toml BENCH --corner tt_1p20V_27C --samples 0`.
The frames bench (sixteen frames at 10 MS/s, then a 400 ns transfer; it prints how the trims'
hold nodes and the stage-3 currents move from frame to frame) has no row and runs only this
way; `make crossings BENCH=settle` runs a bench at the six crossings of the specified ranges (the four where supply, temperature and passives meet the process corners the other way, and the loop's slowest and fastest cases).

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog, Python 3 with numpy,
matplotlib, pytest and gdstk, KLayout's Python module ($PYTHON_EXE, or the klayout package), Magic
and netgen, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off
command. Only SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

## 4. Ports

The top level (`readout`) has these ports.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V ± 10 %; the IP's own power |
| VEXC | reference | regulated 1.2 V excitation reference; it delivers the excitation charge of the sensor, Cref and cmbal (power bench: p_vexc_uw) |
| VCM | reference | 0.6 V output common mode |
| IBIAS | input | 5 uA reference current sunk by the IP |
| CLK | input | 50 MHz clock; a frame is 5 cycles |
| RSTN, EN | input | asynchronous logic reset; enable |
| EXC | output | sensor common electrode drive, 0 to VEXC |
| INP, INN | inout | summing nodes, to the sensor arms |
| ADCP, ADCN | output | held differential output into the ADC's 1 pF per side |
| READY, VALID | output | start-up and calibration done; sample held |
| CMCODE0-CMCODE5, CMHALF | output | common-mode balance code found in calibration, and its half step; for test |

A positive ΔC (the P arm larger) gives a negative ADCP − ADCN, about −4.0 mV/fF at tt.

The ADC samples ADCP − ADCN at the fall of the sampler phase PHS. PHS falls 0.28 to 0.53 ns
(ff to ss) after the sequencer's PHS_RAW edge (clkgen bench, schematic, `signoff sim
signoff/readout.toml clkgen`), plus the sequencer flop's clock-to-output delay after the clock
edge that ends a frame; that delay is not measured. Before phase C of the next frame it must have converted and returned its
capacitor array to the sampling state: C begins when that frame's reset ends, about 60 ns after
the sampling instant and about 40 ns after VALID rises. C then shorts ADCP to ADCN for 2.4 to
2.7 ns, which discards the differential charge that the array holds in that state, and the
sampler closes 0.6 to 1.0 ns after C has opened. The testbenches' 1 pF per side, holding the
last sample, stands for that state. A top-plate-sampling SAR whose array returns to the sampling
state after C begins would put the previous sample back and undo the clear.
