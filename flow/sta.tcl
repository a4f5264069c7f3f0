# one corner a session, so no latency of the other corner mixes in
read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
