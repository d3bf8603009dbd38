# Routed controller at one Liberty corner, with the flow's extracted parasitics

read_liberty $env(LIBERTY)
read_verilog $env(RESULTS)/6_final.v
link_design kuras_ctrl
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(RESULTS)/6_final.spef

report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
check_setup -verbose

puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
puts "end of report"
