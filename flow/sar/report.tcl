# TIMING AT ONE CORNER
# Each corner is loaded on its own, as sign-off times it, so that no latency mixes the two.
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock -digits 4
report_checks -path_delay min -format full_clock -digits 4
check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks -multiple_clock
