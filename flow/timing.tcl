# Worst setup and hold slack of the routed control logic at one corner, run by flow/run.sh

set flow_dir [file dirname [file normalize [info script]]]

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $flow_dir/ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# Every path must be constrained, or its slack would be missing from the figures
sta::redirect_string_begin
check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints \
    -loops -generated_clocks
set problems [sta::redirect_string_end]
if {[string trim $problems] ne ""} {
    puts $problems
    error "check_setup found problems"
}

sta::redirect_file_begin $::env(REPORT)
puts "corner $::env(CORNER)"
puts "liberty $::env(LIBERTY)"
puts "parasitics $::env(RESULTS)/6_final.spef"
puts ""
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
sta::redirect_file_end
