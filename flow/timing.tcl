# Routed dll_ctrl at one Liberty corner, 5 % derate
foreach name {TIMING_RESULTS TIMING_CORNER TIMING_LIBERTY TIMING_RC_FACTOR TIMING_RC_RULES TIMING_OUTPUT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
set results $::env(TIMING_RESULTS)
set corner $::env(TIMING_CORNER)
set output $::env(TIMING_OUTPUT)
set rc_factor $::env(TIMING_RC_FACTOR)

read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# Parasitics
# The kit has one extraction rule set, so the wires are scaled to the corner:
# the sign-off timing puts the kit's maximum and minimum RC about 11 % either
# side of nominal.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RC_RULES)
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
write_spef $output/$corner.spef
read_spef $output/$corner.spef
report_parasitic_annotation -report_unannotated > $output/${corner}_annotation.rpt

# Derates on cells and wires, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose > $output/${corner}_check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $output/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $output/${corner}_hold.rpt

report_clock_latency -digits 3 > $output/${corner}_latency.rpt
report_check_types -violators -max_slew -max_capacitance -max_fanout > $output/${corner}_electrical.rpt

report_worst_slack -max -digits 4 > $output/${corner}_slack.rpt
report_worst_slack -min -digits 4 >> $output/${corner}_slack.rpt
