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

The tables below are signoff's specification tables (build/signoff/readout/spec/table.md and
build/signoff/ra_core/spec/table.md) from `bash .ci/run` on a clean clone of commit 373df16
(2026-12-21; the whole run took 4007 s on 8 cores: `signoff run signoff/ra_core.toml` 187 s,
verdict SIGNOFF PASS; `signoff run signoff/readout.toml` 3786 s, verdict SIGNOFF FAIL: that commit's signoff/pending named
two rows that the run met, function_typ and noise, and lacked two that it missed, settling_mismatch
and inl; the commit after it corrects the list and changes nothing that the run simulates). The
ring-amplifier core is simulated as its extracted layout in every bench that instantiates it;
the other analog blocks are schematics with estimated wire loads, and the sequencer runs as its
synthesised netlist of kit standard cells. Status "on the schematic" in the readout table means
that at least one block of the bench is a schematic. The stab rows run the core's subcircuits
(the loop breaks are inside the core) with the extraction's wiring as bench loads. Rows not met
are listed, with their reasons, in signoff/pending.

The run is far over the 30-minute aim: convert (one run a corner, about 40 minutes each on one
core with the extracted core, from EN through calibration to three frames and a reference front
end) and power (one run at tt, about 26 minutes, which signoff started only after the converts)
set it; the other benches take minutes each, the ten-seed settle and iq runs included.

Front end (signoff/readout.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Full-scale frame at 10 MS/s: held value against a 400 ns transfer, typical | at most 0.1 | 0.054867 | % | tt_1p20V_27C | 0.054867 | 0.054867 | met on the schematic |
| Full-scale frame at 10 MS/s: held value against a 400 ns transfer, every corner | at most 0.1 | 0.26399 | % | ff_1p32V_85C | 0.054867 | 0.26399 | missed on the schematic |
| Settling error at 40 ns, 400 mV differential step, against a 400 ns transfer | at most 0.1 | 1.0795 | % | ff_1p32V_85C | 0.069482 | 1.0795 | missed on the schematic |
| Settling error at 40 ns under mismatch, 10 fixed seeds | at most 0.1 | 0.1494 | % | tt_1p20V_27C sample 1 | 0.039364 | 0.1494 | missed on the schematic |
| Integral nonlinearity of a 17-point capacitance sweep, share of the 800 mV span | at most 0.2 | 0.4398 | % | ss_1p08V_m20C | 0.034252 | 0.4398 | missed on the schematic |
| Output-stage quiescent current against its typical value | at least -25, at most 25 | 3.3104 | % | ff_1p32V_85C | -1.1002 | 3.3104 | met on the schematic |
| The typical value that iq is held to is the typical corner's | at least -2, at most 2 | 0.36686 | % | tt_1p20V_27C | 0.36686 | 0.36686 | met on the schematic |
| Output-stage quiescent current under replica-to-core mismatch, 10 fixed seeds | at least -25, at most 25 | -17.926 | % | tt_1p20V_27C sample 1 | -17.926 | 13.188 | met on the schematic |
| Amplifier output noise, transfer phase, 1 kHz to 1 GHz, differential rms (.noise, no switch kT/C) | at most 300 | 189.29 | uV | tt_1p20V_27C temp=85 | 178.5 | 189.29 | met on the schematic |
| Quiescent current 2 us after enable, against its final value | at most 5 | 0.73286 | % | ff_1p32V_85C | 0.0010588 | 0.73286 | met on the schematic |
| No oscillation: peak-to-peak quiescent current over the last quarter of the start-up run, share of final | at most 1 | 0.0085287 | % | ff_1p32V_85C | 0.00035293 | 0.0085287 | met on the schematic |
| Supply power at 10 MS/s with replica and CMFB, without the excitation drivers | at most 500 | 465.6 | uW | tt_1p20V_27C | 465.6 | 465.6 | met on the schematic |
| Model against transistors at each of the 17 sweep points, share of the 800 mV span | at most 0.2 |  | % |  |  |  | not measured |
| Differential ringamp loop phase margin, transfer-phase configuration | at least 60 | 56.894 | deg | ss_1p08V_m20C | 56.894 | 78.474 | missed on the schematic |
| Common-mode loop phase margin, transfer-phase configuration | at least 45 | 56.764 | deg | ss_1p08V_m20C | 56.764 | 75.926 | met on the schematic |
| Deadzone regulation loop phase margin, worse of its two loops | at least 60 | 71.605 | deg | tt_1p20V_27C | 71.605 | 80.469 | met on the schematic |
| Self-checking bench of the sequencer RTL: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| SNDR from the model over 4096 samples | at least 54 |  | dB |  |  |  | not measured (stretch) |
| Overshoot of the full-scale step, share of the step | at most 1 | 6.9036 | % | ff_1p32V_85C | 2.8182 | 6.9036 | missed on the schematic (stretch) |
| Output common mode at the sampling instant, from VCM, worst frame | at least -30, at most 30 | -14.452 | mV | ff_1p32V_85C | -14.452 | 1.2099 | met on the schematic |
| Quiescent current at the end of the start-up run against its typical value | at least -25, at most 25 | 2.9495 | % | ff_1p32V_85C | -1.1585 | 2.9495 | met on the schematic |
| Shortest break-before-make gap between the switch phases | at least 0.5 | 0.7212 | ns | ff_1p32V_85C | 0.7212 | 1.1477 | met on the schematic |
| Sampler charge injection: held value against the outputs at full scale, share of the value | at most 1 | 0.35478 | % | ss_1p08V_m20C | 0.26737 | 0.35478 | met on the schematic |

Drawn core alone (signoff/ra_core.toml, extracted; 212.9 x 356.9 um):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output-stage quiescent current of the extracted core alone, worse half, against its typical value | at least -25, at most 25 | 4.9342 | % | ff_1p32V_85C | -1.1122 | 4.9342 | met |

doc/frame.png, written by tools/plot_frame.py from the convert bench at tt (`make` writes it
anew; the committed one is from the CI run of commit 373df16, extracted core), shows the last
frame: the outputs settle in the transfer, and the held value includes the sampler's
charge injection.

![Conversion frame at tt](doc/frame.png)

## 3. Use

Two commands do everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer, runs the convert bench at tt_1p20V_27C (calibration from EN, then three full-scale frames at 10 MS/s, logic in the loop) and writes doc/frame.png |
| `make test` | builds the sizing tables, the logic and the core's layout from source, runs the Python tests and the sequencer's Icarus bench, then `signoff run` whole on each configuration in signoff/, side by side (readout.toml, the whole front end with the extracted core; ra_core.toml, the drawn ring-amplifier core alone), prints each run's output when it ends, then signoff/pending and the wall times, and exits non-zero if any run fails |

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
