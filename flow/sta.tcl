# ============================================================================
# sta.tcl  one-corner timing and power of the routed controller
# ============================================================================

set reports $env(FLOW_REPORTS)
set corner  $env(FLOW_CORNER)

read_liberty $env(FLOW_LIB)
read_verilog $env(FLOW_NETLIST)
link_design  ulb_ctrl

# The platform has one OpenRCX rule set, so both corners read the same
# nominal extraction rather than the max and min RC that signoff uses.
read_spef    $env(FLOW_SPEF)
read_sdc     $env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Constraints as read
# ----------------------------------------------------------------------------

# The derates are checked in the constraints that OpenSTA writes back, so a
# command that it dropped cannot pass unseen.
write_sdc -no_timestamp $reports/constraints_$corner.sdc
check_setup -verbose > $reports/check_setup_$corner.rpt
report_parasitic_annotation -report_unannotated > $reports/parasitics_$corner.rpt

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

if {$env(FLOW_TIMING)} {
  report_checks -path_delay max -group_path_count 5 -fields {slew capacitance input_pin} \
    -digits 4 > $reports/setup_$corner.rpt
  report_checks -path_delay min -group_path_count 5 -fields {slew capacitance input_pin} \
    -digits 4 > $reports/hold_$corner.rpt
  report_worst_slack -max -digits 4 > $reports/worst_setup_$corner.rpt
  report_worst_slack -min -digits 4 > $reports/worst_hold_$corner.rpt
}

# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

set cell_count 0
set cell_area  0.0
foreach instance [get_cells *] {
  set master [get_property $instance liberty_cell]
  incr cell_count
  set cell_area [expr {$cell_area + [get_property $master area]}]
}
set handle [open $reports/area_$corner.rpt w]
puts $handle "cells $cell_count"
puts $handle [format "area_um2 %.4f" $cell_area]
close $handle

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

read_vcd -scope $env(FLOW_VCD_SCOPE) $env(FLOW_VCD)
report_power -digits 6 > $reports/power_$corner.rpt
