# Sign-off timing of the routed block at one corner (CORNER_LIB, RESULTS, SDC from flow/run.sh)

read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# Figures for measure/flow.py
puts "timed endpoints [sta::endpoint_count]"
puts "worst setup slack [format %.4f [sta::worst_slack -max]]"
puts "worst hold slack [format %.4f [sta::worst_slack -min]]"
