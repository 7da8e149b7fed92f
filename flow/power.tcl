# Controller power at the typical corner from a replayed VCD, in OpenSTA.
read_liberty $::env(PAILDO_LIBERTY)
read_verilog $::env(PAILDO_NETLIST)
link_design ldo_controller
read_sdc $::env(PAILDO_SDC)
read_spef $::env(PAILDO_SPEF)
set_propagated_clock [all_clocks]
read_vcd -scope $::env(PAILDO_SCOPE) $::env(PAILDO_VCD)

# CLOCK PINS
# Every clock pin of a register, a gate or a tree buffer must take its activity from the VCD.
set clock_pins [open clock_pins.txt w]
foreach pin [get_pins -hierarchical */CLK] { puts $clock_pins [get_full_name $pin] }
foreach pin [get_pins -quiet -hierarchical clk*/A] { puts $clock_pins [get_full_name $pin] }
close $clock_pins

report_activity_annotation -report_unannotated > annotation.rpt
report_power -digits 6 > power.rpt
