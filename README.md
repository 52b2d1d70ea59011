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
   CLK, RSTN, EN ─► seq (SystemVerilog, kit cells) ─► raw phases, HOLD, EN_BIAS, EN_AMP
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
build/signoff/ra_core/spec/table.md) from `bash .ci/run` on a clean clone of commit c400b69
(2026-12-22; the whole run took 2148 s on 8 cores, the two configurations side by side:
`signoff run signoff/ra_core.toml` 229 s, verdict SIGNOFF PASS; `signoff run
signoff/readout.toml` 2118 s, verdict SIGNOFF FAIL). The readout run failed on one row that
signoff/pending did not list: the typical full-scale frame (function_typ), 0.109 % against 0.1 %,
which read 0.065 % on the core before the loop revision; signoff/pending now lists it with its
reason. Every other row that failed is listed there too. The ring-amplifier core is simulated as
its extracted layout in every bench that instantiates it; the other analog blocks are schematics
with estimated wire loads, and the sequencer runs as its synthesised netlist of kit standard
cells. Status "on the schematic" in the readout table means that at least one block of the bench
is a schematic. The stab rows run the core's subcircuits (the loop breaks are inside the core)
with the extraction's wiring as bench loads.

After that run, commit a1785ee put the trims' off switch XOFH back to 0.5/0.13 um (c400b69 had
0.5/1 um, doc/attempts/function.md, attempt 11): the convert bench on that core reads the full-scale
frame at 0.087 % (ss) and 0.159 % (ff) (`signoff sim signoff/readout.toml convert --corner
ff_1p32V_85C,ss_1p08V_m20C --samples 0 -j 2` at commit e68edf2, whose core is the same) and
0.105 % at tt (`signoff sim signoff/readout.toml convert --corner tt_1p20V_27C --samples 0` at
a1785ee). The other rows were not run again on that core; the CI run after this change is the
first whole run of it. Commits after a1785ee change documents, the pending list, device
comments in ip/ra_core.spice (and the planted fault's copy of one), tools/iq_sens.py (outside CI)
and the Python tests only.

The run is 348 s over the 30-minute aim (2508 s in the CI run of e3045a0).
Where its time went (one ngspice run a core; seconds from the start of the first run, from each
run's deck and the last write of its log):

| Bench | Runs | Each (s) | Started | Ended |
|---|---|---|---|---|
| settle | 13 | 203-329 | 0 | 750 |
| convert | 3 | 1557-1742 | 0 | 1742 |
| inl | 3 | 757-794 | 549 | 1499 |
| iq | 13 | 83-92 | 745 | 1360 |
| noise | 2 | 12-14 | 1285 | 1310 |
| startup | 3 | 172-195 | 1311 | 1524 |
| power | 1 | 753 | 1360 | 2113 |
| stab | 3 | 45-141 | 1485 | 1640 |
| clkgen | 3 | 218-224 | 1524 | 1780 |
| sampler | 3 | 148-157 | 1578 | 1788 |

power starts at 1360 s, once the runs of every row before it in the limits file have started,
and sets the end. The rest of .ci/run (install checks, tables, logic, layout, Python tests, the
sequencer's Icarus bench) takes about 30 s.

Front end (signoff/readout.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Full-scale frame at 10 MS/s: held value against a 400 ns transfer, typical | at most 0.1 | 0.10932 | % | tt_1p20V_27C | 0.10932 | 0.10932 | missed on the schematic |
| Full-scale frame at 10 MS/s: held value against a 400 ns transfer, every corner | at most 0.1 | 0.16026 | % | ff_1p32V_85C | 0.10395 | 0.16026 | missed on the schematic |
| Settling error at 40 ns, 400 mV differential step, against a 400 ns transfer | at most 0.1 | 0.039648 | % | ss_1p08V_m20C | 0.02283 | 0.039648 | met on the schematic |
| Settling error at 40 ns under mismatch, 10 fixed seeds | at most 0.1 | 0.060888 | % | tt_1p20V_27C sample 9 | 0.01664 | 0.060888 | met on the schematic |
| Integral nonlinearity of a 17-point capacitance sweep, share of the 800 mV span | at most 0.2 | 0.055393 | % | ff_1p32V_85C | 0.036795 | 0.055393 | met on the schematic |
| Output-stage quiescent current against its typical value | at least -25, at most 25 | 9.2278 | % | ff_1p32V_85C | -5.9355 | 9.2278 | met on the schematic |
| The typical value that iq is held to is the typical corner's | at least -2, at most 2 | -1.0421 | % | tt_1p20V_27C | -1.0421 | -1.0421 | met on the schematic |
| Output-stage quiescent current under replica-to-core mismatch, 10 fixed seeds | at least -25, at most 25 | 16.382 | % | tt_1p20V_27C sample 4 | -8.9792 | 16.382 | met on the schematic |
| Amplifier output noise, transfer phase, 1 kHz to 1 GHz, differential rms (.noise, no switch kT/C) | at most 300 | 196.63 | uV | tt_1p20V_27C temp=85 | 184.94 | 196.63 | met on the schematic |
| Quiescent current 2 us after enable, against its final value | at most 5 | 0.38498 | % | ff_1p32V_85C | 0.035975 | 0.38498 | met on the schematic |
| No oscillation: peak-to-peak quiescent current over the last quarter of the start-up run, share of final | at most 1 | 0.009335 | % | ff_1p32V_85C | 0.00071075 | 0.009335 | met on the schematic |
| Supply power at 10 MS/s with replica and CMFB, without the excitation drivers | at most 500 | 467.54 | uW | tt_1p20V_27C | 467.54 | 467.54 | met on the schematic |
| Model against transistors at each of the 17 sweep points, share of the 800 mV span | at most 0.2 |  | % |  |  |  | not measured |
| Differential ringamp loop phase margin, transfer-phase configuration | at least 60 | 62.692 | deg | ss_1p08V_m20C | 62.692 | 71.976 | met on the schematic |
| Common-mode loop phase margin, transfer-phase configuration | at least 45 | 61.928 | deg | ss_1p08V_m20C | 61.928 | 68.87 | met on the schematic |
| Deadzone regulation loop phase margin, worse of its two loops | at least 60 | 72.244 | deg | tt_1p20V_27C | 72.244 | 74.448 | met on the schematic |
| Self-checking bench of the sequencer RTL: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| SNDR from the model over 4096 samples | at least 54 |  | dB |  |  |  | not measured (stretch) |
| Overshoot of the full-scale step, share of the step | at most 1 | 2.0976 | % | ss_1p08V_m20C | 1.1236 | 2.0976 | missed on the schematic (stretch) |
| Output common mode at the sampling instant, from VCM, worst frame | at least -30, at most 30 | -16.34 | mV | tt_1p20V_27C | -16.34 | -4.6851 | met on the schematic |
| Quiescent current at the end of the start-up run against its typical value | at least -25, at most 25 | -10.02 | % | ss_1p08V_m20C | -10.02 | 8.3866 | met on the schematic |
| Shortest break-before-make gap between the switch phases | at least 0.5 | 0.614 | ns | ff_1p32V_85C | 0.614 | 1.0419 | met on the schematic |
| Sampler charge injection: held value against the outputs at full scale, share of the value | at most 1 | 0.3186 | % | ss_1p08V_m20C | 0.2014 | 0.3186 | met on the schematic |
| Frame memory at 10 MS/s: held values of equal input after opposite predecessors, largest difference, share of the held value | at most 0.02 | 0.0085355 | % | ff_1p32V_85C | 0.0020183 | 0.0085355 | met on the schematic |

Drawn core alone (signoff/ra_core.toml, extracted; 196.4 x 352.7 um, signoff's area figure
69229 um2):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output-stage quiescent current of the extracted core alone, worse half, against its typical value | at least -25, at most 25 | -5.918 | % | ss_1p08V_m20C | -5.918 | 5.0818 | met |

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
