# Sign-off timing of giasdc_cfg's routed layout at one corner (openroad; run by flow/flow.mk):
# one corner's Liberty loaded alone, the flow's final database and its RCX parasitics
# (6_final.spef, the platform's single RC model), the SDC (with its 5 % derate, early and
# late) read with the tree built, clocks propagated. Prints the report and a last line
#   GIASDC_CFG_TIMING corner <name> setup_slack_ns <s> hold_slack_ns <h>
# whose slacks are the worst over setup and recovery (max) and hold and removal (min).
# Environment: CORNER (slow or fast), LIB, ODB, SPEF, SDC.
foreach var {CORNER LIB ODB SPEF SDC} {
  if {![info exists ::env($var)] || ![file exists $::env($var)] && $var ne "CORNER"} {
    puts stderr "sta_corner.tcl: $var is unset or names no file"
    exit 1
  }
}
read_liberty $::env(LIB)
read_db $::env(ODB)
read_spef $::env(SPEF)
set ::clock_tree_built 1
source $::env(SDC)
set_propagated_clock [all_clocks]

puts "== giasdc_cfg timing, corner $::env(CORNER): [file tail $::env(LIB)]"
report_units
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_tns -digits 3
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
puts [format "GIASDC_CFG_TIMING corner %s setup_slack_ns %.4f hold_slack_ns %.4f" \
        $::env(CORNER) $setup $hold]
