# vencol sequencer timing at one corner

foreach name {SEQ_CORNER SEQ_LIBERTY SEQ_ODB SEQ_SPEF SEQ_SDC} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
puts "corner $::env(SEQ_CORNER)"

# load the routed block with this corner's Liberty alone
read_liberty $::env(SEQ_LIBERTY)
read_db $::env(SEQ_ODB)
read_spef $::env(SEQ_SPEF)

# read the constraints against the built tree, after the parasitics
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# report units and annotation
set_cmd_units -time ns
report_units
report_parasitic_annotation

# derate early and late paths by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# report paths and worst slacks
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
