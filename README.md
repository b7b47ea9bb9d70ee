# DIVRESO

DIVRESO is a single-bit, third-order continuous-time delta-sigma modulator on
SKY130, made as the sensor ADC of a wearable health patch. It samples at 4 MHz,
converts a 50 kHz band (OSR 40) and targets 64 dB peak SNDR at the worst corner
within 220 uW from a 1.62 to 1.98 V supply at 0 to 70 C.

The loop filter is one fully differential op-amp with an RC network that forms
a resonator, so the third order costs a single active stage. Positive feedback
through the cross-coupled R5 cancels the s^2 term of the filter denominator
when R4 = 3 R5 (Cho, Kim and Kim, "A Low-Power Continuous-Time Delta-Sigma
Modulator Using a Resonant Single Op-Amp Third-Order Loop Filter", IEEE
Transactions on Circuits and Systems II, 2018, Section III.A). A StrongARM
latch and an SR latch quantize the filter output, and a switched-resistor DAC
returns the bit to the summing nodes as a return-to-zero pulse of 75% duty.
After reset a replica RC, read by a second StrongARM, is trimmed by a
SystemVerilog state machine that binary-searches the 3-bit capacitor code,
writes it to every bank and releases the modulator.

```
            +------------------- resonator (core) ------------------------+
 INP/INN -->| R1, R6, R7 --> SUM --+--> AIN --> op-amp + CMFB --> OUT --+--|--> StrongARM --> SR latch --> DOUT
            |   C1-C2-C3 banks, R2..R5 twin-T, R5 cross-coupled           |        ^ CLK           |
            +-------------------------------------------------------------+        |               |
                     ^ SUMP/SUMN                                                   |               |
                     +------------- RZ switched-resistor DAC <--- CLK75 ------------+---------------+
 VREFP/VREFN ------> DAC, replica          IREF --> bias --> op-amp, CMFB
 RSTN, CLK --> rctrim state machine <-- replica RC + StrongARM;  rctrim --> TRIM[2:0] (all banks), READY
```

## 1. Results

The figures below come from one whole sign-off run, `.ci/run` (which calls
`signoff run signoff/divreso.toml`) on a fresh clone of commit 443f6ea on
2026-12-21, whose table is `build/signoff/divreso/spec/values.csv`. Every
figure is from transistor-level schematics with estimated wire loads, marked
"schematic". No block is drawn and the model is not built yet, so no figure
is "extracted" or "model". The noise figure is an estimate from .noise,
because ngspice has no periodic noise analysis.

The table below gives each row of the specification that is measured on
transistors, at the typical (tt, 1.8 V, 27 C), slow-cold (ss, 1.62 V, 0 C,
resistors and capacitors high) and fast-hot (ff, 1.98 V, 70 C, resistors and
capacitors low) corners. The trim rows give the range of 20 mismatch samples
a corner.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| In-band input-referred noise (uV rms, .noise estimate) | <= 70 | 48.5 | 51.3 | 45.0 | schematic |
| Op-amp loop in the network, UGBW (MHz) | >= 4.6 | 11.87 | 13.41 | 10.21 | schematic |
| Op-amp loop in the network, phase margin (deg) | >= 55 | 71.8 | 67.8 | 77.0 | schematic |
| CMFB step overshoot (%) | <= 20 | 0 | 0 | 0 | schematic |
| Time constant error after calibration (%) | -6 to 6 | 0.91 to 1.42 | -3.49 to -2.97 | -2.18 to -1.70 | schematic |
| Time constant error before calibration, code 3 (%) | reported | 0.91 to 1.42 | 23.1 to 23.8 | -19.5 to -19.1 | schematic |
| Code chosen by the calibration | | 3 | 0 | 6 | schematic |
| Third harmonic at 60 kHz, own stretch row (dBc) | <= -55 | -62.1 | -60.7 | -62.5 | schematic |
| Reset release to a valid bitstream (us) | <= 30 | 16.15 | 16.90 | 15.90 | schematic |
| Peak differential filter output (V) | <= 0.6 | 0.238 | 0.230 | 0.228 | schematic |
| Power in conversion (uW) | <= 220 | 130.3 | | | schematic |
| Whole-circuit SNDR, 2,000 clocks, -3 dBFS 20 kHz (dB) | >= 60 at tt, >= 56 | 71.9 | 67.1 | 69.3 | schematic |
| Peak SNDR after calibration (dB) | >= 64 | | | | model, not built |
| Model resonance against the AC run (%) | -3 to 3 | | | | model, not built |

The valid time is counted from RSTN rising to the centre of the first
40-clock window from which the bit density stays within 0.1 of the input
(scaled to the DAC level), or to the last exit of the filter output from
+/-0.6 V, whichever is later. READY rises 54 clocks (13.25 us) after RSTN.
The model, the self-checking bench of the calibration logic, its flow and
the drawn core are not built yet, and their rows stand in `signoff/pending`.

The spectrum below was written by `python3 -m divreso.spectrum_plot` from
the record of `signoff sim signoff/divreso.toml modulator --corner tt`, the
two steps of `make spectrum`, and reads the same 71.9 dB.

![Output spectrum at tt](doc/spectrum_tt.png)

## 2. Blocks

The circuit is written as one hand-written SPICE subcircuit per block.

| Block | File | Function |
|---|---|---|
| opamp | spice/opamp.spice | two-stage op-amp, feedforward compensation, NMOS input |
| cmfb | spice/cmfb.spice | continuous-time common-mode feedback |
| capbank | spice/capbank.spice | ten fixed MIM unit cells and 1, 2 and 4 switched cells, transmission gates |
| resonator | spice/resonator.spice, layout/resonator.py | core: op-amp, CMFB, R1 to R7, ten banks, reset switches; drawn and extracted |
| bias | spice/bias.spice | mirrors from IREF, VCM divider |
| strongarm | spice/strongarm.spice | StrongARM latch |
| srlatch | spice/srlatch.spice | NAND SR latch |
| dac | spice/dac.spice | return-to-zero switched-resistor DAC |
| replica | spice/replica.spice | replica RC from the filter's unit cells, own threshold divider |
| strongarm_replica | spice/strongarm_replica.spice | StrongARM of the replica, larger input pair |
| rctrim | rtl/rctrim.sv | calibration state machine |
| rctrim_cosim | spice/rctrim_cosim.spice | d_cosim bridges and kit buffers around rctrim |
| modulator | spice/modulator.spice | top level |

The resonator core is drawn by `layout/resonator.py`. The R4 and R5 units
of both halves form one common-centroid row with dummies at its ends, the
op-amp input pair is common-centroid and its loads interdigitated, the P and
N halves mirror each other, and the resistor row lies under the capacitor
banks. The core measures 99,096 um2 (resonator.area_um2 of
`signoff run signoff/resonator.toml`, 2026-12-22), against the 0.1 mm2 of
the plan. It is clean in KLayout's and Magic's DRC and matches its
schematic in LVS.

![Resonator core layout](doc/layout_resonator.png)

The top level has the ports below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, 1 Vpp full scale around 0.9 V |
| VREFP, VREFN | input | DAC reference, 1.3 V and 0.5 V |
| IREF | input | 2 uA reference current |
| CLK | input | 4 MHz sampling clock, 50% duty |
| CLK75 | input | DAC pulse, high from 12.5% to 87.5% of the period |
| RSTN | input | reset, calibration starts when it rises |
| DOUT | output | bit stream, high for a positive input |
| READY | output | calibration done, filter released |
| TRIM2 to TRIM0 | output | capacitor code chosen by the calibration |

## 3. Use

The typical whole-circuit conversion, with its spectrum written to
`doc/spectrum_tt.png`, is run by

    make spectrum

The tests (pytest on the measurement code and the Icarus search test), the
layout of the core and `signoff run` on each configuration in `signoff/`
are run by

    make test

The Makefile builds its own Python environment in `build/venv` from the
pinned versions in `requirements.txt`, and every target runs in it.
`make layout` writes the drawn core to `build/layout/resonator.gds` with
KLayout's Python module (`$PYTHON_EXE`), and `make layout-png` draws
`doc/layout_resonator.png` from it. `.ci/run` checks that the tools are
present and calls `make test`. Its log ends with the time of each bench at
each corner, the whole-circuit seconds per clock and the total
core-minutes.

## 4. Sign-off

The project needs `signoff`, the sign-off tool of the machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. Three
configurations are run.

| Configuration | Content |
|---|---|
| signoff/divreso.toml | every row of the specification at the typical, slow-cold and fast-hot corners, with 20 mismatch samples where asked, on the extracted core |
| signoff/resonator.toml | DRC (KLayout and Magic), LVS and the op-amp rows of the drawn core, and its two planted faults |
| signoff/crossings.toml | the short benches at the crossings of the ranges, on the extracted core |

Every row that is not met or not built yet stands in `signoff/pending`
with its reason, and `signoff run` reports SIGNOFF OPEN while any does.

## 5. Tools and packages

The benches run on ngspice 45 with the sky130A PDK, the calibration logic on
Icarus Verilog 13 through d_cosim, and the measurement code on Python 3 with
numpy (matplotlib for the spectrum, pytest for the tests). No package named by
the specification was replaced.

## 6. Documents

- `doc/design_review.rst`: the review findings of the plan and of the first
  landing, with their fixes and the runs that cover them.
- `doc/calibration_range.rst`: the spread of the time constant, the bank
  fit, the code boundaries and the attempts on the replica.
- `doc/crossings.rst`: the short benches at the crossings of the ranges.
- `doc/notes/`: one short note for each design failure met, with its cause
  and fix.
