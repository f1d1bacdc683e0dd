# Timing of lna_cal's routed layout at one corner, in openroad (tools/flow.tcl runs it once a corner):
# that corner's Liberty alone, parasitics extracted afresh from the routed database and scaled by the
# corner's factor, the SDC read after them with the tree built, derates of 5 % early and late.
# Environment: FLOW_STA_CORNER, _LIB, _ODB, _SDC, _RULES, _RC (factor on R and C), _OUT (a folder).
# Writes OUT/sta_CORNER.rpt (with the pins over their slew, capacitance and fanout limits) and OUT/cells_CORNER.rpt (read by flowreport.tcl) and OUT/paths_CORNER.rpt
# (worst paths, for reading).
foreach name {CORNER LIB ODB SDC RULES RC OUT} {
  if {![info exists ::env(FLOW_STA_$name)] || $::env(FLOW_STA_$name) eq ""} { error "FLOW_STA_$name is not set" }
  set $name $::env(FLOW_STA_$name)
}
set report [file join $OUT sta_$CORNER.rpt]
set paths [file join $OUT paths_$CORNER.rpt]
set cells [file join $OUT cells_$CORNER.rpt]
set spef [file join $OUT $CORNER.spef]
file delete -force $report $paths $cells $spef

read_db $ODB
read_liberty $LIB
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $RULES
adjust_rc -res_factor $RC -cc_factor $RC -gndc_factor $RC
write_spef $spef
read_spef $spef

set ::clock_tree_built 1
source $SDC
set_propagated_clock [all_clocks]
# the bench's own derates, whatever the SDC says
set_timing_derate -late 1.05
set_timing_derate -early 0.95

set f [open $report w]
puts $f "corner $CORNER liberty [file tail $LIB] rc $RC"
set die [[ord::get_db_block] getDieArea]
set um [[ord::get_db_tech] getDbUnitsPerMicron]
puts $f "die [expr {[$die dx] / double($um)}] [expr {[$die dy] / double($um)}]"
close $f
report_parasitic_annotation -report_unannotated >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

tee -quiet -file $cells { report_cell_usage }

report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap fanout} > $paths
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap fanout} >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
# Liberty's and the SDC's limits (IHP: fanout 8, on the clock tree too); the counts crash openroad (26Q2)
# unless report_check_types ran first
set f [open $report a]
puts $f "electrical slew [sta::max_slew_violation_count] cap [sta::max_capacitance_violation_count] fanout [sta::max_fanout_violation_count]"
close $f
