# one Liberty corner a run, with the routed block's own extraction
read_db $::env(FLOW_ODB)
foreach library $::env(FLOW_LIBS) {
  read_liberty $library
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 2
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 2
report_tns -digits 2
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_design_area
