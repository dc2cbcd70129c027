# Routed trim_sar timing at one corner

foreach name {LIBERTY NETLIST SPEF SDC CORNER} {
  if {![info exists ::env(TIMING_$name)]} {
    puts "Error: TIMING_$name is not set"
    exit 1
  }
}
set corner $::env(TIMING_CORNER)

# load the routed design
set sta_recovery_removal_checks_enabled 1
read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design trim_sar
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)
report_parasitic_annotation -report_unannotated

# derate cells and nets by 5 percent
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# check and report
check_setup -verbose
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -violators

# An unconstrained design would give an infinite slack, so it is refused here.
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts "Error: no constrained path at $corner (worst slack $slack)"
    exit 1
  }
}
puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
