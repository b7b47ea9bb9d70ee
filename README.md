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

A two-bit input RATE selects a clock of 2, 4 or 8 MHz at the same OSR of 40,
so the band is 25, 50 or 100 kHz. The resistors keep their values and every
capacitor bank is four identical sub-banks of half-area cells, of which one,
two or four are switched in, so every time constant of the loop follows the
period. The bias mirrors switch segments with the rate, and the replica
follows the filter's sub-banks.

```
            +------------------- resonator (core) ------------------------+
 INP/INN -->| R1, R6, R7 --> SUM --+--> AIN --> op-amp + CMFB --> OUT --+--|--> StrongARM --> SR latch --> DOUT
            |   C1-C2-C3 banks, R2..R5 twin-T, R5 cross-coupled           |        ^ CLK           |
            +-------------------------------------------------------------+        |               |
                     ^ SUMP/SUMN                                                   |               |
                     +------------- RZ switched-resistor DAC <--- CLK75 ------------+---------------+
 VREFP/VREFN ------> DAC, replica          IREF --> bias (EN2, EN8 segments) --> op-amp, CMFB
 RSTN, CLK, RATE[1:0] --> rctrim state machine <-- replica RC + StrongARM
                          rctrim --> TRIM[2:0], EN4, EN2 (all banks, replica), EN8 (bias), READY
```

## 1. Results

The datasheet, `doc/datasheet.rst`, holds every figure at every corner,
over mismatch and at the crossings of the ranges, each marked model,
schematic or extracted and named by the run that made it. The core was
redrawn for the four-part banks on 23 December 2026, and the table below
gives the figures measured on it so far, each with its run. "Extracted"
means the resonator core is the netlist extracted from its drawn layout
while the other blocks are transistor-level schematics, and "model" means
the real-number model with parameters from block runs on that netlist at
the same corner. Noise figures are estimates from .noise, because ngspice
has no periodic noise analysis.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Peak SNDR in 50 kHz, -3 dBFS, after calibration (dB) | >= 64 | 68.69 | tt | model |
| Peak SNDR in fclk/80 at 2 and 8 MHz (dB) | >= 64 | 67.63 | tt, 8 MHz | model |
| Dynamic range, stretch, 4 MHz (dB) | >= 72 | 72.45 | slow_cold | model |
| Model resonance against the AC run, every rate (%) | -3 to 3 | 1.57 | fast_hot, 2 MHz | model against extracted |
| Op-amp loop UGBW (MHz) | >= 4.6 | 6.82 | fast_hot | extracted |
| Op-amp loop phase margin (deg) | >= 55 | 60.7 | slow_cold | extracted |
| Loop crossing over the clock at 2 and 8 MHz | >= 1.15 | 1.32 | fast_hot, 8 MHz | extracted |
| In-band input-referred noise (uV rms) | <= 70 | 50.7 | slow_cold | extracted, .noise estimate |
| Time constant after calibration, 20 samples (%, datasheet section 8) | -6 to 6 | -3.87 | fast_hot | extracted |
| Time constant after calibration, crossings, 20 samples (%, datasheet section 8) | -6 to 6 | -4.97 | ss_cold_rc_low | extracted |
| Reset release (us) | <= 30 | 16.9 | slow_cold | extracted |
| Reset release at 8 and 2 MHz (clocks) | <= 120 | 64.6, 64.6 | slow_cold, tt | extracted |
| Filter swing, -3 dBFS (V) | <= 0.6 | 0.252 | slow_cold | extracted |
| Power in conversion at tt (uW) | <= 220 | 117.4 | tt | extracted |
| Power at 8 and 2 MHz, times 4 MHz over the clock (uW) | <= 220 | 116.1, 156.0 | tt | extracted (232.2 and 78.0 uW as drawn) |
| Whole-circuit SNDR, 2,000 clocks (dB) | >= 56, >= 60 at tt | 66.00 (72.21 at tt) | fast_hot | extracted |

Every figure above comes from the clean-clone CI run of commit c85d4de on
23 December 2026, which exited 0: divreso and resonator signed off, and
crossings open only on the replica comparator's offset. The 8 MHz dynamic
range stretch goal, the replica offset at the crossings, the whole-circuit
run time, the CI time and the blocks not drawn yet stand in
`signoff/pending`.

The spectrum below was written by `python3 -m divreso.spectrum_plot` from
the tt record of the CI run of commit 4bfe1be on 2026-12-22, on the core
before the four-part banks. `make spectrum` makes it anew from a run of
its own.

![Output spectrum at tt](doc/spectrum_tt.png)

## 2. Blocks

The circuit is written as one hand-written SPICE subcircuit per block.

| Block | File | Function |
|---|---|---|
| opamp | spice/opamp.spice | two-stage op-amp, feedforward compensation, NMOS input |
| cmfb | spice/cmfb.spice | continuous-time common-mode feedback |
| capbank | spice/capbank.spice | four sub-banks of half-area MIM cells (ten fixed, 1, 2 and 4 switched), single PMOS switches, sub-banks 2 to 4 enabled by RATE |
| resonator | spice/resonator.spice, layout/resonator.py | core: op-amp, CMFB, R1 to R7, ten banks, their shared gate decode, reset switches; drawn and extracted |
| bias | spice/bias.spice | mirrors from IREF with rate segments (two thirds at 2 MHz, double at 8 MHz), VCM divider |
| strongarm | spice/strongarm.spice | StrongARM latch |
| srlatch | spice/srlatch.spice | NAND SR latch |
| dac | spice/dac.spice | return-to-zero switched-resistor DAC, Rdac from the filter's resistor unit |
| replica | spice/replica.spice | replica RC from the filter's resistor unit and cells, four sub-banks switched on the RC-node side, own threshold divider |
| strongarm_replica | spice/strongarm_replica.spice | StrongARM of the replica, larger input pair |
| rctrim | rtl/rctrim.sv | calibration state machine, RATE register and enables |
| replica_model | model/replica_model.sv | real-number model of the replica RC and its comparator |
| rctrim_cosim | spice/rctrim_cosim.spice | d_cosim bridges and kit buffers around rctrim |
| modulator | spice/modulator.spice | top level |
| model | model/divreso_model.sv, divreso/model_sim.py | real-number model of the modulator and its figures |

The resonator core is drawn by `layout/resonator.py`. The R4 and R5 units
of both halves form one common-centroid row with dummies at its ends, the
op-amp input pair is common-centroid and its loads interdigitated, the P and
N halves mirror each other, and the resistor row lies under the capacitor
banks. Each bank is a field of four sub-banks of 9.48 um cells beside a
block of single-PMOS switch slices, and one gate decode beside the reset
switches serves the ten banks. The core measures 144,510 um2
(resonator.area_um2 of `signoff run signoff/resonator.toml --only drc,lvs`
on commit cb307cd, 23 December 2026), against about 0.16 mm2 planned. It is
clean in KLayout's and Magic's DRC and matches its schematic in LVS.

![Resonator core layout](doc/layout_resonator.png)

The top level has the ports below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, 1 Vpp full scale around 0.9 V |
| VREFP, VREFN | input | DAC reference, 1.3 V and 0.5 V |
| IREF | input | 2 uA reference current |
| CLK | input | 2, 4 or 8 MHz sampling clock as RATE selects, 50% duty |
| CLK75 | input | DAC pulse, high from 12.5% to 87.5% of the period |
| RSTN | input | reset, calibration starts when it rises |
| RATE1, RATE0 | input | clock rate: 00 is 2 MHz, 01 is 4 MHz, 10 is 8 MHz, 11 is reserved (held in reset) |
| DOUT | output | bit stream, high for a positive input |
| READY | output | calibration done, filter released |
| TRIM2 to TRIM0 | output | capacitor code chosen by the calibration |

RATE and the clock may change only while RSTN is low, because the logic
takes RATE then and calibrates on the clock that follows. A change of RATE
while RSTN is high drops READY, holds the filter in reset and powers the
replica down until RSTN has been cycled. The reserved code holds the
modulator in the same way.

## 3. Use

The typical whole-circuit conversion, with its spectrum written to
`doc/spectrum_tt.png`, is run by

    make spectrum

The figures of the real-number model for one parameter file (doc/model.rst)
are printed by

    build/venv/bin/python -m divreso.model_sim tests/cases/model_nominal.txt

After a whole sign-off run, the longer model sweeps are run at each corner
from the parameter files that the model bench wrote there, by

    make sweep

It writes the SNDR against level and against tone frequency, the tt
spectrum and the histogram of the trimmed time constant as PNG files in
`doc/`, with their figures and every failed record in
`doc/sweep_results.rst`. The run is named by `RUN`, which defaults to the
commit and the date. It is not part of `make test`, and it exits non-zero
when a corner could not be swept.

The tests (pytest on the measurement code and the logic bench), the
layout of the core and `signoff run` on each configuration in `signoff/`
are run by

    make test

The logic bench (`benches/logic.py`) runs `rtl/rctrim.sv` against the
replica model in Icarus. At every RATE code it searches at the centre of
every code and on both sides of every code boundary, holds on the reserved
code, changes RATE with RSTN high and checks that READY stays low until
RSTN has been cycled, then releases and asserts reset 400 times at moments
drawn from a fixed seed. It prints `failures`, `unknown_outputs`,
`rate_codes` and `rate_changes`, the figures of the rows logic_bench,
logic_reset, logic_rate_codes and logic_rate_changes, and is run alone by

    make logic

`make logic-verilator` builds and runs the same testbench in Verilator.

The calibration logic is laid out by the stock OpenROAD flow at the 8 MHz
clock (125 ns), which `make flow` runs in `build/flow`
(`doc/calibration_logic.rst`).

Every bench takes the clock as the parameter `fclk` (4 MHz by default), and
one bench is run at another rate by, for example,

    signoff sim signoff/divreso.toml loopgain --corner tt --at fclk=8e6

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
| signoff/divreso.toml | every row of the specification at the typical, slow-cold and fast-hot corners, with 20 mismatch samples where asked, on the extracted core, and the planted fault of the search |
| signoff/resonator.toml | DRC (KLayout and Magic), LVS and the op-amp rows of the drawn core, and its two planted faults |
| signoff/crossings.toml | the short benches at the crossings of the ranges, on the extracted core |

Every row that is not met or not built yet stands in `signoff/pending`
with its reason, and `signoff run` reports SIGNOFF OPEN while any does.

## 5. Tools and packages

The benches run on ngspice 45 with the sky130A PDK, the calibration logic on
Icarus Verilog 13 through d_cosim, the modulator model on Verilator 5.046
(Icarus runs it too, but takes minutes for one record of 2^15 clocks, where
Verilator builds it in about 11 s and runs a record in 0.4 s, so the
figures of one corner take about 30 s),
and the measurement code on Python 3 with numpy (matplotlib for the
spectrum, pytest for the tests). The core is drawn with KLayout's Python
module, and signoff checks it with KLayout's and Magic's DRC decks and with
Magic and Netgen for extraction and LVS. The calibration logic goes through
OpenROAD-flow-scripts (Yosys with its slang front end, OpenROAD and
KLayout) on the kit's sky130hd platform. No package named by the
specification was replaced.

## 6. Documents

- `doc/datasheet.rst`: the datasheet, with its generated result tables in
  `doc/datasheet_results.rst` and the model sweeps in
  `doc/sweep_results.rst`.
- `doc/design_review.rst`: the review findings of the plan and of the first
  landing, with their fixes and the runs that cover them.
- `doc/model.rst`: the real-number model, its parameter file and the
  definitions of its figures.
- `doc/calibration_range.rst`: the spread of the time constant, the bank
  fit, the code boundaries and the attempts on the replica.
- `doc/crossings.rst`: the short benches at the crossings of the ranges.
- `doc/calibration_logic.rst`: the calibration logic through the OpenROAD
  flow, its constraints and its routed timing.
- `doc/notes/`: one short note for each design failure met, with its cause
  and fix.
