# =============================================================================
# rctrim.sdc  timing constraints of the calibration logic
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
# The fastest rate, 8 MHz, so every rate is covered.
set period 125.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Comparator decision
# -----------------------------------------------------------------------------
# dec leaves the replica SR latch after CLK rises, through the clock gate and
# the StrongARM, so it is timed against CLK at this block's pin. The
# comparator is given half a clock to decide. The 0.3 ns minimum is an
# estimate of the shortest path through gate, comparator and latch.
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_2 -pin Y [get_ports dec]
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports dec]
set_input_delay -clock clk -min 0.3 [get_ports dec]

# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------
# rst_n clears the reset synchroniser, whose second stage releases the rest,
# and the RATE change synchroniser, and it gates the RATE comparison. Its
# release may come at any time, so the recovery check from the pin is
# replaced by a bound on every path from it, and removal is not checked.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# -----------------------------------------------------------------------------
# Rate
# -----------------------------------------------------------------------------
# RATE is set while RSTN is low and has no timing of its own. It is timed as
# if launched at a clock edge, which bounds its paths to the rate register
# and the change synchroniser by one clock and to the enables by the output
# settling time. Its hold is not checked, because both registers take it as
# asynchronous.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rate[*]}]
set_input_delay -clock clk 0.0 [get_ports {rate[*]}]
set_false_path -hold -from [get_ports {rate[*]}]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
# Each output drives one kit buffer of the analog part and must settle within
# 10 ns of the clock edge that launches it. clkc_en is launched on the falling
# edge and gates CLK outside, so it must also hold until CLK has fallen.
set outputs_rise [get_ports {trim[*] en4 en2 en8 charge replica_en ready}]
set settle       10.0

set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {$period - $settle}] $outputs_rise
set_output_delay -clock clk -min 0.0 $outputs_rise
set_output_delay -clock clk -clock_fall -max [expr {$period - $settle}] [get_ports clkc_en]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports clkc_en]
