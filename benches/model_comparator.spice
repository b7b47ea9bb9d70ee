DIVRESO model comparator
* =============================================================================
* model_comparator.spice  StrongARM and SR latch, delay and offset
* =============================================================================
* Runs by hand in a run folder of the model bench, beside header.spice and
* cells.spice. The bench runs a copy with its includes made absolute and fclk
* set to the rate of the row.

.param fclk        = 4e6
.param ramp_clocks = 40
.param ramp_v      = 2m

.include header.spice
.include cells.spice
.include block_sources.spice

* -----------------------------------------------------------------------------
* Clock and input
* -----------------------------------------------------------------------------
* The quantizer as it sits in the modulator, with the clock through its
* buffer. The input alternates between +1 and -1 mV 60 ns before each of the
* first five sampling edges, for the delay, and then ramps slowly from -ramp_v
* to ramp_v over ramp_clocks clocks, for the offset.
.param ramp_start = {6*tclk-60n}
.param ramp_end   = {ramp_start+ramp_clocks*tclk}
vclk   clk_s  0      pulse(0 {vdd} {tclk-0.5n} 1n 1n {tclk/2-1n} {tclk})
rclk   clk_s  clk    50
xbclk  clk    0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_2
cwclk  clki   0      20f
vdiff  diff   0      pwl(0 1m {tclk-60n} 1m {tclk-59n} -1m {2*tclk-60n} -1m {2*tclk-59n} 1m
+                        {3*tclk-60n} 1m {3*tclk-59n} -1m {4*tclk-60n} -1m {4*tclk-59n} 1m
+                        {5*tclk-60n} 1m {5*tclk-59n} -1m {ramp_start} {-ramp_v}
+                        {ramp_end} {ramp_v})
vcmi   cmi_s  0      {(vrefp+vrefn)/2}
rcmi   cmi_s  cmi    1k
esp    inp    cmi    diff 0  0.5
esn    inn    cmi    diff 0 -0.5

* -----------------------------------------------------------------------------
* Quantizer and its loads
* -----------------------------------------------------------------------------
xcmp vdd 0 inp inn clki cmpp cmpn strongarm
xlat vdd 0 cmpn cmpp bit bitb srlatch
cwbit  bit    0      5f
cwbitb bitb   0      5f
cdacp  bit    0      5f
cdacn  bitb   0      5f

* A decision on 1 mV needs node voltages far finer than the default
* tolerance, which is about 1 mV at mid-rail.
.options reltol=1e-6 vntol=1e-9

.csparam stop_s = {ramp_end+tclk}

.control
set wr_singlescale
set wr_vecnames
save v(clki) v(bit) v(bitb) v(diff)
tran 0.05n $&stop_s 0 0.5n
wrdata comparator.dat v(clki) v(bit) v(bitb) v(diff)
.endc

.end
