# Timing and electrical checks of the routed controller at one corner, run in the final folder.
set corner $::env(PAILDO_CORNER)
read_liberty $::env(PAILDO_LIBERTY)
read_db ldo_controller.odb
read_sdc ldo_controller.sdc
read_spef ldo_controller.spef
set_propagated_clock [all_clocks]

# FIGURES
# The violator report goes first, because the fanout count crashed openroad when it ran alone.
report_check_types -max_slew -max_capacitance -max_fanout -violators > electrical_$corner.rpt
set report [open timing_$corner.rpt w]
puts $report "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $report "max_slew_violations = [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations = [sta::max_fanout_violation_count]"
puts $report "antenna_violations = [check_antennas]"
close $report

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} > paths_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} > paths_${corner}_hold.rpt
check_setup -verbose > check_setup_$corner.rpt
