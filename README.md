# diaphragm-readout

diaphragm-readout is a switched-capacitor charge amplifier for a differential capacitive MEMS
pressure sensor on IHP SG13G2 (1.2 V sg13_lv devices). Each 100 ns frame turns a sensor imbalance
of up to ±100 fF per 1 pF arm into up to ±400 mV differential, held on the ADC's 1 pF per side.
The amplifier is a pseudo-differential three-stage ring amplifier whose output-stage quiescent
current is servoed by a replica of its second and third stages (deadzone regulation). An SC
common-mode feedback, transmission-gate excitation, reset and output switches, cap_cmim reference
and feedback capacitors and a small sequencer complete the IP.

## 1. Block diagram

```
            VEXC ─► excite ─► EXC ──── sensor (C0 ± ΔC, pads) ─────┐
                       └──► EXCB ─► caps: Cref 1 pF ────────────────┼─► INP, INN
                                                                    │
                ┌─────────────── caps: Cf 600 fF ─────────────────┐ │
   INP, INN ──► ra_core: stage 1 ─ stage 2 ─ stage 3 ─► OUTP, OUTN ─┴─► sampler ─► ADCP, ADCN
                  │  (auto-zero)   (drivers)  (VDDOP, VDDON, VSSO)      (1 pF ADC each)
                  │       ▲ VCTRLP, VCTRLN                  │
                  │   dzreg: replica, two error amplifiers ◄─ IBIAS
                  └── CMC ◄── cmfb (SC) ◄── OUTP, OUTN, VCM; resetsw: OUTP, OUTN to VCM
   CLK, RSTN, EN ─► seq (SystemVerilog, kit cells) ─► raw phases, HOLD, EN_BIAS, EN_AMP
                     ─► clkgen ─► AZ, PHR, PHX, PHS and complements; READY, VALID
```

The blocks are hand-written SPICE subcircuits in ip/, one a file; `frontend` holds every analog
block and `readout` adds the sequencer. docs/design-notes.md gives each block's sizing and the
design failures met.

## 2. Results

The table is signoff's specification table (build/signoff/readout/spec/table.md) from the run named
below it. Every figure comes from the schematic (no block is drawn yet); the sequencer runs as its
synthesised netlist of kit standard cells. Rows not met are listed, with their reasons, in
signoff/pending.

RESULTS-TABLE

## 3. Use

Two commands do everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer, runs the convert bench at tt_1p20V_27C (three full-scale frames at 10 MS/s, logic in the loop) and writes docs/frame.png |
| `make test` | builds the sizing tables and the logic from source, runs the Python tests and the sequencer's Icarus bench, then `signoff run signoff/readout.toml` whole, prints signoff/pending and the wall time, and exits with signoff's status |

`make tables` alone writes the gm/ID and inverter tables to build/tables. A single bench at one
corner runs with `signoff sim signoff/readout.toml BENCH --corner tt_1p20V_27C --samples 0`.

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog, Python 3 with numpy,
matplotlib and pytest, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off
command. Only SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

## 4. Ports

The top level (`readout`) has these ports.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V ± 10 %; all IP power is drawn here |
| VEXC | reference | regulated 1.2 V excitation reference |
| VCM | reference | 0.6 V output common mode |
| IBIAS | input | 5 uA reference current sunk by the IP |
| CLK | input | 50 MHz clock; a frame is 5 cycles |
| RSTN, EN | input | asynchronous logic reset; enable |
| EXC | output | sensor common electrode drive, 0 to VEXC |
| INP, INN | inout | summing nodes, to the sensor arms |
| ADCP, ADCN | output | held differential output into the ADC's 1 pF per side |
| READY, VALID | output | start-up done; sample held |

A positive ΔC (the P arm larger) gives a negative ADCP − ADCN, about −4.3 mV/fF at tt.
