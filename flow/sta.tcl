# Sign-off timing of the routed pw_seq at one Liberty corner

set corner $::env(PW_CORNER)
set results $::env(PW_RESULTS)
set lib $::env(PW_LIB)

# Load the routed netlist and its extracted wires
puts "pw_sta: corner $corner, [file tail $lib]"
read_liberty $lib
read_verilog $results/6_final.v
link_design pw_seq
read_sdc $::env(PW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [get_clocks clk]

# Read the derate back from what the timer holds
write_sdc -no_timestamp $::env(PW_OUT)/loaded_${corner}.sdc
set held [open $::env(PW_OUT)/loaded_${corner}.sdc]
foreach line [split [read $held] "\n"] {
  if { [string match "set_timing_derate*" $line] } {
    puts "pw_sta: derate $line"
  }
}
close $held

# Report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -format end -digits 3
report_checks -path_delay min -group_path_count 100 -endpoint_path_count 1 -format end -digits 3
report_check_types -max_slew -max_capacitance -violators
check_setup -unconstrained_endpoints -verbose
report_worst_slack -max -digits 6
report_worst_slack -min -digits 6
puts "pw_sta: end"
