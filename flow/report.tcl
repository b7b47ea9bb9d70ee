# =============================================================================
# report.tcl  routed timing and antenna figures at one corner
# =============================================================================

set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
set ::clock_tree_built 1
source $::env(FLOW_SDC)
read_spef $results/6_final.spef

# -----------------------------------------------------------------------------
# Constraints
# -----------------------------------------------------------------------------
# check_setup returns 1 when every endpoint is constrained and every port
# has its delay.
set setup_clean [check_setup -verbose]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
# The liberty files set no fanout limit, and the fanout count crashes
# OpenSTA here, so it is not taken.
puts "figure corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "figure max_slew_violations [sta::max_slew_violation_count]"
puts "figure max_cap_violations [sta::max_capacitance_violation_count]"
puts "figure setup_check_failed [expr {$setup_clean ? 0 : 1}]"
puts "figure antenna_violations [check_antennas]"

# The period the block was timed at, read back from the constraints. The
# line does not start with "figure", so the corner figures leave it out.
puts "clock period_ns [get_property [get_clocks clk] period]"

report_checks -path_delay max -format full_clock -digits 3
report_checks -path_delay min -format full_clock -digits 3
