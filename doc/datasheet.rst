.. ============================================================================
.. datasheet.rst  DIVRESO third-order CT delta-sigma modulator
.. ============================================================================

==========================================================
DIVRESO single-bit third-order continuous-time modulator
==========================================================

1. Description
==============

DIVRESO is a single-bit, third-order continuous-time delta-sigma modulator
on SKY130 for the sensor ADC of a wearable health patch. It samples at
4 MHz and converts a 50 kHz band (OSR 40). The loop filter is one fully
differential two-stage op-amp with feedforward compensation and an RC
network that forms a resonator, so the third order costs a single active
stage. Positive feedback through the cross-coupled R5 cancels the s^2 term
of the filter denominator when R4 = 3 R5 (Cho, Kim and Kim, "A Low-Power
Continuous-Time Delta-Sigma Modulator Using a Resonant Single Op-Amp
Third-Order Loop Filter", IEEE Transactions on Circuits and Systems II,
2018, Section III.A). A StrongARM latch and an SR latch quantize the filter
output, and a switched-resistor DAC returns the bit to the summing nodes as
a return-to-zero pulse of 75 % duty.

After RSTN rises, a replica RC of the filter's resistor unit and capacitor
cell is read by a second StrongARM, and the calibration state machine
binary-searches the 3-bit code of every capacitor bank in 54 clocks. It
then writes the code to all banks, powers the replica down, releases the
filter from reset and raises READY.

Every figure below is marked by its source. "Extracted" means the resonator
core (op-amp, CMFB, R1 to R7, capacitor banks, switches and reset switches)
is the netlist that Magic extracts from the drawn core, while the bias,
comparators, latch, DAC, replica and kit logic cells are transistor-level
schematics with estimated wire loads. "Schematic" means every block is a
schematic. "Model" means the real-number SystemVerilog model, whose
parameters come from block runs on the extracted netlist at the same
corner. Noise figures are estimates from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient runs.

2. Ports
========

The top level (spice/modulator.spice) has the ports listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, ground
   * - INP, INN
     - input
     - differential analog input, 1 Vpp differential full scale about
       0.9 V common mode
   * - VREFP, VREFN
     - input
     - DAC and replica references, 1.3 V and 0.5 V
   * - IREF
     - input
     - bias current, 2 uA into the chip
   * - CLK
     - input
     - 4 MHz clock, 50 % duty; the comparator samples on its rising edge
   * - CLK75
     - input
     - DAC pulse clock, high from 12.5 % to 87.5 % of each period
   * - RSTN
     - input
     - reset, low active; calibration starts when it rises
   * - DOUT
     - output
     - bitstream, one bit a clock
   * - READY
     - output
     - high once the calibration has ended and the loop is released
   * - TRIM2 to TRIM0
     - output
     - capacitor code chosen by the calibration

3. Operating conditions
=======================

The conditions below hold for every figure of this datasheet. The bench
supplies the clocks, the reference current and the DAC references each
through a source impedance with 1 ns edges.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V, through 0.5 ohm
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 4 MHz, CLK and CLK75 through 50 ohm
   * - References
     - VREFP 1.3 V and VREFN 0.5 V through 100 ohm, IREF 2 uA
   * - Input
     - through 1 kOhm a side; -3 dBFS is 0.354 V differential peak

The corners of the sign-off runs are listed below. Process, resistor and
capacitor corners are those of the kit's combined models.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 10 44

   * - Corner
     - MOS
     - Supply (V)
     - Temp (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - slow_cold
     - ss
     - 1.62
     - 0
     - high
   * - fast_hot
     - ff
     - 1.98
     - 70
     - low
