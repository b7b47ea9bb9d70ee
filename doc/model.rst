.. ============================================================================
.. model.rst  real-number model of the modulator and its figures
.. ============================================================================

=======================
DIVRESO modulator model
=======================

1. Design
=========

The model in ``model/divreso_model.sv`` is one SystemVerilog module in real
numbers. It describes the loop filter, quantizer, DAC and input-referred
noise of one half circuit, and the N half is taken as its negative. Every
voltage is the deviation of the P half from VCM unless its name says
differential, so the input is u = (v_INP - v_INN)/2 and the comparator sees
2y. Verilator compiles it once, and every corner and record is a run of the
same binary with its own parameter file and run settings. Icarus Verilog
runs the same file and gives the same bits, but takes minutes for a record
of 2^15 clocks.

The states are the summing node s, the nodes x (VX) and v (VY), the
middle w of R4, the Miller state m of the op-amp input, and one state for
each op-amp pole. The node equations are those of the resonator network
with the node capacitances csum, cx and cy to ground:

.. code-block:: text

   csum ds/dt + C1 d(s-x)/dt                = (u - s)/R1 - s/Rdac + i_dac - cm wm (s - m) + cio dy/dt
   cx dx/dt + C1 d(x-s)/dt + C2 d(x-v)/dt   = (-u - x)/R6 + 2 (w - x)/R4 - x/R2
   cy dv/dt + C2 d(v-x)/dt + C3 d(v-y)/dt   = (u - v)/R7 + (-y - v)/R5 - v/R3
   c4mid dw/dt                              = 2 (y - w)/R4 + 2 (x - w)/R4
   dm/dt                                    = wm (s - m)

R4 is drawn as two halves with the substrate capacitance of its string,
c4mid, between them. The string is 36 units long, and at the resonance its
distributed capacitance shifts the phase of the R4 path enough to move f0
by about 1.5 % and Q from tens to several hundred, which a lumped resistor
does not show. The op-amp input adds p cm / (1 + p/wm) to the summing
node, the Miller capacitance of the first-stage pair behind the
first-stage pole, and p cio A(p), the gate-drain capacitance of the
feedforward pair, whose drains are the outputs. The second part follows
the whole op-amp gain, so past the second op-amp pole it turns negative
and the input capacitance dips below its high-frequency value. Together
they carry about 3 % of the summing-node current in band and move f0 by
about 1 %. The part of cio that the input itself drives is in csum.

The op-amp output is y_lin = -A(p) s with
A(p) = a0 (1 + p/wz1)(1 + p/wz2)(1 + p/wz3) / ((1 + p/wp1)(1 + p/wp2)(1 + p/wp3)(1 + p/wp4)),
followed by the memoryless compression y = y_lin - k3 y_lin^3. A(p) is
split into one first-order section for each pole, weighted by its residue,
so the zeros need no derivative and y_lin is minus the sum of the section
states. The network sees y as a voltage source, so dy/dt follows from the
section states and s, and one constant 3 x 3 capacitance matrix, inverted
once, gives the node rates. A pole or zero of 0 Hz is absent, the poles
must differ, and the op-amp needs more poles than zeros.

The comparator samples 2y on every rising clock edge and decides b = +1
when 2y lies below cmp_offset_v. The DAC current of clock n is
-b dac_current_a pulse(t - nT), where the pulse rises with dac_tau_on_s
from dac_on_s and falls with dac_tau_off_s from dac_off_s. The pulse never
starts before the comparator delay, and its tail runs on into the next
clocks until it falls below 10^-12. The filter noise is a Gaussian
sequence added to u and held for one clock, with a standard deviation of
noise_vrms/2 x sqrt(fs/(2 band)), so that its in-band rms is noise_vrms
differential. It comes from a xorshift64 generator with Box-Muller, seeded
by splitmix64 from the seed setting.

The integration is RK4 with steps_per_clock steps in every clock. The
clock is cut at the two DAC edges, so that every kink of the pulse falls on
a step boundary. Before a run the model linearises the loop, finds the
eigenvalues of h J for the longest step h, and stops with the least step
count that holds every mode when one lies outside the stability region of
RK4. A mode of h J below 0.5 in size is integrated accurately either way.
A closed-loop record whose differential output passes 1.8 V, or whose
compression turns over, is stopped and reported as overloaded.

2. Parameter file
=================

A parameter file holds one ``name = value`` line for each name below, in
SI units, and may hold blank lines and comment lines that start with
``#``. A missing, unknown, repeated or non-numeric entry stops the run with
an error. The file ``tests/cases/model_nominal.txt`` holds typical-corner
estimates, not measured values.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - Name
     - Nominal
     - Meaning
   * - fs_hz, band_hz
     - 4e6, 50e3
     - clock and signal band
   * - r1_ohm to r7_ohm
     - see file
     - network resistors, per half
   * - rdac_ohm
     - 567e3
     - DAC resistor, loading s at all times
   * - c1_f, c2_f, c3_f
     - 10, 5, 10 pF
     - network capacitors
   * - csum_f, cx_f, cy_f
     - 1.5, 0.6, 0.6 pF
     - node capacitance to ground of s, x and v
   * - c4mid_f
     - 0.4 pF
     - capacitance at the middle of R4, 0 for a lumped R4
   * - cin_out_f
     - 0
     - capacitance from the op-amp input to its output, 0 for none
   * - cmiller_f, miller_pole_hz
     - 10 pF, 38e3
     - Miller part of the op-amp input and its pole, 0 for none
   * - amp_gain
     - 1500
     - op-amp gain from s to y in its network load
   * - amp_pole1_hz to amp_pole4_hz
     - 3e3, 40e6, 0, 0
     - op-amp poles, 0 for absent
   * - amp_zero_hz to amp_zero3_hz
     - 15e6, 0, 0
     - op-amp zeros, 0 for absent
   * - amp_cubic_per_v2
     - 0.05
     - output compression k3, per V^2 of the half-circuit voltage
   * - cmp_delay_s, cmp_offset_v
     - 1.5 ns, 0
     - comparator decision delay and differential offset
   * - dac_current_a
     - 0.70e-6
     - DAC pulse current
   * - dac_on_s, dac_off_s
     - 31.5, 219 ns
     - start of the rising and falling DAC edges after the clock edge
   * - dac_tau_on_s, dac_tau_off_s
     - 3, 3 ns
     - time constants of the DAC edges
   * - noise_vrms
     - 47e-6
     - input-referred in-band filter noise, differential rms
   * - steps_per_clock
     - 64
     - RK4 steps in each clock

3. Runs
=======

A run is started as ``divreso_model +params=FILE +mode=MODE`` with the
settings below.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Setting
     - Default
     - Meaning
   * - +mode
     - tone
     - tone (closed loop), impulse, open or check
   * - +out
     - required
     - output file, one value a line
   * - +clocks
     - required
     - clocks written to the output
   * - +settle
     - 0
     - clocks run before the output starts
   * - +amplitude, +fin
     - 0, 0
     - differential peak (V) and frequency (Hz) of the input tone
   * - +offset
     - 0
     - differential DC input (V)
   * - +seed
     - 1
     - noise seed

The modes are listed below. Open-loop runs leave out the output
compression and the overload stop, because their responses are fitted as
linear ones.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Mode
     - Output
   * - tone
     - the bit of every clock (+1 or -1), with input and noise
   * - impulse
     - y at every clock edge after one DAC pulse at clock 0, quantizer open,
       no input and no noise
   * - open
     - y at every clock edge with the input tone, quantizer open, no DAC
       pulse and no noise
   * - check
     - the parameters as read and the least stable step count, no file

Every run ends with the lines ``model: vout_pk`` (peak differential
output over the written clocks) and ``model: overload_clock`` (-1 when the
loop held).

4. Figures
==========

``python3 -m divreso.model_sim PARAMS [--seed N]`` builds the model into
``build/model``, reuses a build of the same source, tool and flags (the
sign-off runs of every corner share it, one building while the others wait
on a lock), and prints the figures below as
``name = value`` lines. Any failure prints no figure and exits non-zero.
The SNDR is measured by ``divreso.spectrum.sndr``, and 0 dBFS is a sine of
0.5 V differential peak.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - sndr_db, hd3_dbc
     - SNDR in band and third harmonic of a -3 dBFS tone at bin 81 of 2^15
       clocks (a fifth of the band, 9.888 kHz at 4 MHz, third harmonic in
       band), after 256 settling clocks, Blackman-Harris window, the mean
       in dB of four records of their own noise seeds
   * - sndr_spread_db
     - largest less smallest SNDR of the four records
   * - leakage_margin_db
     - how far the window's leakage of out-of-band noise stays under the
       in-band noise of that record (below)
   * - vout_pk
     - peak differential filter output of the same record (V)
   * - dr_db, max_stable_dbfs
     - dynamic range from the level sweep (below)
   * - sndr_wc_db
     - SNDR in the condition of the whole-circuit bench: 20 kHz, -3 dBFS,
       2,000 clocks after 120, hann window
   * - f0_hz, q
     - resonance of the filter from the impulse run (below)
   * - build_s, run_s
     - time of the build and of every record

One record's SNDR moves by about a dB with its noise draw, and as much
with a change of a tenth of a percent in one parameter, because the bit
pattern of the loop follows any change. A change of 0.1 % in the fitted
Miller capacitance moved one record at tt from 69.5 to 68.6 dB, and the
mean of four records from 68.8 to 69.0 dB.

Each -3 dBFS record runs for 2^16 clocks. Its whole stream is cut in the
frequency domain above the band and the window's main lobe, and the first
2^15 samples of what is left, no longer periodic, are windowed as the
record was. Their power in band is the leakage, and the run fails if it
lies less than 20 dB under the in-band noise and distortion of the record.

The level sweep runs 2^15 clocks at 10 kHz for each level from -60 to
0 dBFS. A level is stable when the loop does not overload, its peak output
stays within 0.6 V differential and its SNDR can be measured. The largest
stable input is the highest level at which that level and every lower one
are stable, at most 0 dBFS. The level at which the SNDR reaches 0 dB is
extrapolated at 1 dB per dB from the mean of SNDR less level over the
levels at or below -20 dBFS, whose own slope must lie within 0.2 of one.
One record at a low level carries a few dB of idle-tone scatter, which
gave a slope of 0.77 over the four levels up to -40 dBFS at tt and 0.92
over the seven up to -20 dBFS.
The dynamic range is the difference of the two levels.

The resonance is fitted from the impulse run, not computed from the
parameters. The first 16 clocks, which hold the DAC pulse and the fast
op-amp modes, are dropped, and the next 400 are fitted by linear
prediction (Prony) of the lowest order up to 8 whose relative misfit is
under 10^-10. The R4 middle node and the Miller state add weak real modes
that a looser fit folds into the pole pair, at a few parts in 10^5 of f0. Its one complex pole pair z gives p = fs ln z, f0 = |p|/2 pi and
Q = |p|/(-2 Re p), negative in the right half plane, as in the pole fit of
the trim bench.

5. Results of the nominal file
==============================

The table below gives the figures of
``python3 -m divreso.model_sim tests/cases/model_nominal.txt`` with seed 1.
They come from estimates and are not figures of any corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - sndr_db
     - 64.3
     -
   * - hd3_dbc
     - -82.4
     -
   * - leakage_margin_db
     - 90.2
     - 20 needed
   * - vout_pk (V)
     - 0.187
     -
   * - dr_db
     - 64.8
     - largest stable input 0 dBFS
   * - sndr_wc_db
     - 63.0
     -
   * - f0_hz
     - 43,863
     -
   * - q
     - 1.42
     -

The resonance of the nominal file lies well above the 36.98 kHz of the
ideal network, and its Q is low, because the estimated op-amp has a
gain-bandwidth of only 4.5 MHz. The finite gain leaves s = -y/A on the
summing node, and the network passes it through C1 to VX, where it both
damps the resonance and raises its frequency. The runs below change only
amp_gain and amp_pole1_hz of the nominal file, and steps_per_clock where
the step check asked for more.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 12 12

   * - Op-amp
     - Gain-bandwidth
     - f0 (kHz)
     - Q
     - sndr_db
     - dr_db
     - Steps
   * - 1500, 3 kHz
     - 4.5 MHz
     - 43.86
     - 1.42
     - 64.3
     - 64.8
     - 64
   * - 1500, 10 kHz
     - 15 MHz
     - 40.61
     - 4.65
     - 68.8
     - 72.9
     - 64
   * - 3000, 20 kHz
     - 60 MHz
     - 38.75
     - 156
     - 69.4
     - 73.6
     - 128

The measured parameters of the corners, from the block runs of the model
bench, are in the datasheet.

6. Model bench
==============

The model bench (benches/model.py) makes the block runs at one corner and
one clock rate, fits the parameter file from them and prints the figures of
the model. The rate is SIGNOFF_FCLK, 4 MHz when the row gives none, and the
band is fclk/80. Each block run is a plain ngspice deck in benches/, listed
below, and every deck of a core run takes its bias from the bias block with
the enables of the rate and its bank from the code of the trim search at
that rate.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Deck
     - Run
   * - trim_search.spice, trim_ac.spice
     - the calibration search through the RTL at the rate's clock and RATE
       code, then the core's AC at the code found (the trim bench's own
       decks)
   * - model_network.spice
     - element values of the network, three differential port drives from
       4 to 100 kHz at 4 MHz, scaled with the clock
   * - model_amp_ac.spice, model_amp_dc.spice
     - op-amp gain and input admittance in its network load, and its
       transfer across 1.5 times the swing (section 6.1)
   * - model_comparator.spice
     - comparator delay at +/-1 mV and offset on a slow ramp, at the
       rate's clock
   * - model_dac.spice
     - DAC pulse into held summing nodes, CLK75 at the rate's clock
   * - model_noise.spice
     - input-referred noise over fclk/80 with the DAC in its gap

The decks share block_sources.spice (supplies, references and the levels
of RATE and of the enables, derived from fclk) and core_inputs.spice (bias,
code and enables of the core). A deck runs by hand in a run folder of the
bench, beside the sign-off header.spice and cells.spice, with fclk and its
other parameters at their defaults. The bench runs a copy in its folder
with the includes made absolute and its own values on the .param lines
that it fills, which must each appear exactly once. fclk is set before the
header is included, so a header of a row at another rate overrides it.

At 4 MHz the bench prints every figure of section 4. At 2 and 8 MHz it
leaves out the whole-circuit record, whose row is at 4 MHz only. At 8 MHz
it prints sndr_osr80_db as well, the mean SNDR of the same four records in
50 kHz (OSR 80), each record's window leakage checked against that band
too. Its tone lies at 19.78 kHz, so the third harmonic falls out of that
band. The bench also prints the DAC current of the DAC run
(dac_current_ua), which follows the res corner because Rdac is built from
the filter's resistor unit, and the rms misfits of the op-amp and input
fits (amp_misfit_pct, input_misfit_pct).

6.1 Op-amp fits
---------------

The op-amp response OUT/AIN of model_amp_ac.spice is fitted on log
magnitude and phase from 100 Hz to 50 MHz with four real poles and three
zeros: the two stages, the feedforward path and the doublets of the bank
load. Every switched bank branch puts a few nanoseconds of RC on the
output, so above the crossing the phase climbs back from about -150
degrees to -70 degrees at 50 MHz. At 2 MHz, with all four sub-banks on the
output, that rise starts just above the loop crossing (fitted zeros at 6.4
and 31.7 MHz at tt, crossing near 3 MHz). A pole or zero more than a decade
above 50 MHz is dropped, and the misfit must stay under 8 % rms. The fit
stops at 50 MHz, four times the loop crossing at 8 MHz, because the
model's step does not resolve what lies above.

The input admittance is fitted over the same span, from 5 kHz at 4 MHz
(scaled with the clock) to 50 MHz, as

.. code-block:: text

   Y = p c_hf + p cio A(p) + p cm / (1 + p/wm)

with A the measured op-amp response of the same run, and the misfit must
stay under 10 % rms. The current of the deck's DC-loop inductors is added
back first, because below a few kHz it outweighs the input current.
c_hf goes into csum, cio is the gate-drain capacitance of the feedforward
pair and cm the Miller capacitance of the first-stage pair. Because cio
carries the whole op-amp gain, cio A(p) turns negative past the second
op-amp pole, and the input capacitance dips to about half of c_hf near
1 MHz at 8 MHz. A single Miller pole cannot follow that dip.

The table below gives the fits of the model bench at tt on the extracted
core (``signoff sim signoff/divreso.toml model --corner tt --samples 0``,
23 December 2026).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Fit
     - 2 MHz
     - 4 MHz
     - 8 MHz
   * - Op-amp misfit
     - 0.51 %
     - 1.06 %
     - 0.22 %
   * - Highest zero and pole
     - 31.7, 85.3 MHz
     - 28.4, 50.7 MHz
     - 25.6, 29.7 MHz
   * - Input misfit
     - 0.75 %
     - 0.81 %
     - 0.90 %
   * - c_hf, cio
     - 0.483 pF, 5.20 fF
     - 0.496 pF, 5.26 fF
     - 0.516 pF, 5.16 fF
   * - cm, Miller pole
     - 0.68 pF, 93 kHz
     - 0.68 pF, 120 kHz
     - 0.91 pF, 146 kHz

6.2 Rows
--------

The rows of the model bench at 2 and 8 MHz are those of signoff/divreso.toml
below, at tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Row
     - Figure
     - Limit
   * - sndr_peak_rates
     - model.sndr_db
     - >= 64 dB
   * - resonance_agreement_rates
     - model.f0_error_pct
     - -3 to 3 %
   * - dynamic_range_rates
     - model.dr_db
     - >= 72 dB, stretch
   * - sndr_osr80_stretch
     - model.sndr_osr80_db, 8 MHz only
     - >= 68 dB, stretch
   * - dac_current
     - model.dac_current_ua, 4 MHz
     - reported

7. Run time
===========

On the development machine the build takes about 11 s on two jobs, a
record of 2^15 clocks at 64 steps about 0.38 s, the 2,000-clock record
0.04 s and the impulse run 0.01 s. The figures of one parameter file,
build included, take about 19 s.

8. Tests
========

``tests/test_model_sim.py`` checks the model against answers found
without it. The resonance of the impulse run must match the pole pair of
the nodal equations solved in the Laplace domain, to 10^-6 in f0 and
10^-5 in 1/Q, for the nominal file, for a third pole with more
summing-node capacitance, for an op-amp of three poles and two zeros, for
the four poles and three zeros fitted at tt on the extracted core, for a
lumped R4 with no Miller part, for a capacitance from the op-amp input to
its output, and for R4 = R5. The open-loop response to an input tone must
match the same equations with the input sources, which covers the signs of
R1, R6 and R7 and of that capacitance. With a near-ideal op-amp and R4 = 3 R5 the resonance must
give w0^2 = 2/(3 C^2 R5 RY) within 0.5 %, and a DC input of +/-0.2 V must
give a bit density equal to the input current over the mean DAC current
within 1 %, also with a comparator delay that shortens the pulse. The
in-band noise of a record with a large noise_vrms must read noise_vrms
within 10 %, and Icarus must give the same bits as Verilator over 300
clocks. The SNDR in a narrower band must equal the mean of the SNDR of
the same records in that band, and the peak tone must fall on bin 81 at
every rate. The fit, the dynamic range and the leakage check have tests
with known answers and with bad input.
