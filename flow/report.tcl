# One corner's Liberty only, so the slack is that corner's alone.
foreach lib $::env(REPORT_LIB_FILES) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose -unconstrained_endpoints -no_clock -loops
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_antennas
