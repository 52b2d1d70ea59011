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
                  │  (auto-zero)   (drivers)  (VDDOP, VDDON, VSSO)      (1 pF ADC each)
                  │       ▲ VCTRLP, VCTRLN                  │
                  │   dzreg: replica, two error amplifiers ◄─ IBIAS
                  └── CMC ◄── cmfb (SC) ◄── OUTP, OUTN, VCM; resetsw: OUTP, OUTN to VCM
                     cmcmp: sign of the output common mode ◄── OUTP, OUTN, VCM
   CLK, RSTN, EN ─► seq (SystemVerilog, kit cells) ─► raw phases, HOLD, EN_BIAS, EN_AMP
                     │  calibration: CMCLK ─► cmcmp ─► CMDEC ─► CMCODE, CMHALF ─► cmbal
                     ─► clkgen ─► AZ, PHR, PHX, PHS and complements; READY, VALID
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

The table below is signoff's specification table (build/signoff/readout/spec/table.md) from
`bash .ci/run` on a clean clone of the commit that precedes this table's (2026-12-20; `signoff run
signoff/readout.toml` took 1860 s of the run's 1889 s on 8 cores; verdict SIGNOFF OPEN). Every
figure comes from the schematic, since no block is drawn yet; the sequencer runs as its synthesised
netlist of kit standard cells. Rows not met are listed, with their reasons, in signoff/pending.
The three stab rows show no figure because the fast corner's operating-point check stops that
bench (Iq is +34 % from typical there); at tt the bench gives 64.0 deg (loop), 61.5 deg (common
mode) and 79.1 deg (regulation), and at ss 50.4, 50.8 and 87.7 deg.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Full-scale frame at 10 MS/s: held value against a 400 ns transfer, typical | at most 0.1 | 0.0075832 | % | tt_1p20V_27C | 0.0075832 | 0.0075832 | met on the schematic |
| Full-scale frame at 10 MS/s: held value against a 400 ns transfer, every corner | at most 0.1 | 0.35453 | % | ff_1p32V_85C | 0.0075832 | 0.35453 | missed on the schematic |
| Settling error at 40 ns, 400 mV differential step, against a 400 ns transfer | at most 0.1 | 0.35816 | % | ff_1p32V_85C | 0.00062659 | 0.35816 | missed on the schematic |
| Settling error at 40 ns under mismatch, 10 fixed seeds | at most 0.1 | 0.00157 | % | tt_1p20V_27C sample 4 | 0.00020062 | 0.00157 | met on the schematic |
| Integral nonlinearity of a 17-point capacitance sweep, share of the 800 mV span | at most 0.2 | 0.076097 | % | tt_1p20V_27C | 0.044492 | 0.076097 | met on the schematic |
| Output-stage quiescent current against its typical value | at least -25, at most 25 | 33.945 | % | ff_1p32V_85C | -2.0265 | 33.945 | missed on the schematic |
| The typical value that iq is held to is the typical corner's | at least -2, at most 2 | 0.13202 | % | tt_1p20V_27C | 0.13202 | 0.13202 | met on the schematic |
| Output-stage quiescent current under replica-to-core mismatch, 10 fixed seeds | at least -25, at most 25 | 146.49 | % | tt_1p20V_27C sample 4 | -48.026 | 146.49 | missed on the schematic |
| Amplifier output noise, transfer phase, 1 kHz to 1 GHz, differential rms (.noise, no switch kT/C) | at most 300 | 186.94 | uV | tt_1p20V_27C temp=85 | 183.22 | 186.94 | met on the schematic |
| Quiescent current 2 us after enable, against its final value | at most 5 | 0.058565 | % | ff_1p32V_85C | 0.0013974 | 0.058565 | met on the schematic |
| No oscillation: peak-to-peak quiescent current over the last quarter of the start-up run, share of final | at most 1 | 0.019522 | % | ff_1p32V_85C | 0.00048604 | 0.019522 | met on the schematic |
| Supply power at 10 MS/s with replica and CMFB, without the excitation drivers | at most 500 | 446.61 | uW | tt_1p20V_27C | 446.61 | 446.61 | met on the schematic |
| Model against transistors at each of the 17 sweep points, share of the 800 mV span | at most 0.2 |  | % |  |  |  | not measured |
| Differential ringamp loop phase margin, transfer-phase configuration | at least 60 |  | deg |  |  |  | not measured |
| Common-mode loop phase margin, transfer-phase configuration | at least 45 |  | deg |  |  |  | not measured |
| Deadzone regulation loop phase margin, worse of its two loops | at least 60 |  | deg |  |  |  | not measured |
| Self-checking bench of the sequencer RTL: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| SNDR from the model over 4096 samples | at least 54 |  | dB |  |  |  | not measured (stretch) |
| Overshoot of the full-scale step, share of the step | at most 1 | 10.641 | % | ss_1p08V_m20C | 0.00031675 | 10.641 | missed on the schematic (stretch) |
| Output common mode at the sampling instant, from VCM, worst frame | at least -30, at most 30 | -189.21 | mV | ff_1p32V_85C | -189.21 | 174.86 | missed on the schematic |
| Quiescent current at the end of the start-up run against its typical value | at least -25, at most 25 | 33.857 | % | ff_1p32V_85C | -2.0271 | 33.857 | missed on the schematic |
| Shortest break-before-make gap between the switch phases | at least 0.5 | 0.67191 | ns | ff_1p32V_85C | 0.67191 | 1.0437 | met on the schematic |

doc/frame.png, written by `make` with tools/plot_frame.py from the convert bench at tt, shows
the last frame: the outputs settle in the transfer, and the held value includes the sampler's
charge injection.

![Conversion frame at tt](doc/frame.png)

## 3. Use

Two commands do everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer, runs the convert bench at tt_1p20V_27C (calibration from EN, then three full-scale frames at 10 MS/s, logic in the loop) and writes doc/frame.png |
| `make test` | builds the sizing tables, the logic and the core's layout from source, runs the Python tests and the sequencer's Icarus bench, then `signoff run` whole on each configuration in signoff/ (readout.toml, the whole front end with the extracted core; ra_core.toml, the drawn ring-amplifier core alone), prints signoff/pending and the wall times, and exits non-zero if any run fails |

`make tables` alone writes the gm/ID and inverter tables to build/tables; `make layout` writes
build/gds/ra_core.gds (both `make` and `make test` build it first). A single bench at one
corner runs with `signoff sim signoff/readout.toml BENCH --corner tt_1p20V_27C --samples 0`.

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
