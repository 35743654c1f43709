# ==============================================================================
# timing.tcl : worst slacks of the routed controller, slow and fast
# ==============================================================================
# Read by run.py in a session of its own after the flow's last step.  The
# routed database, the flow's extracted SPEF and the committed SDC.

set results $::env(RESULTS_DIR)
set reports $::env(FLOW_REPORTS)

read_db $results/6_final.odb

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
read_spef $results/6_final.spef

# Every driver must carry the extracted parasitics, which run.py checks.
# Only an output left open, as on the tree's dummy loads, may lack them.
report_parasitic_annotation -report_unannotated
foreach inst [[ord::get_db_block] getInsts] {
    foreach term [$inst getITerms] {
        if {[$term isOutputSignal] && [$term getNet] eq "NULL"} {
            puts "open output [$inst getName]/[[$term getMTerm] getName]"
        }
    }
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap} -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap} -digits 3 > $reports/hold.rpt
report_checks -from [get_ports {inputs[4]}] -digits 3 > $reports/reset.rpt
foreach corner {slow fast} {
    puts "corner $corner"
    report_checks -corner $corner -path_delay max -format summary -digits 3
    report_checks -corner $corner -path_delay min -format summary -digits 3
}

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
# Fill and tap cells are physical only and not counted.
set cells 0
set registers 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} continue
    incr cells
    if {[string match "sg13g2_df*" [$master getName]]} { incr registers }
}
puts "count cells $cells registers $registers"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Worst over both corners, in ns.  run.py rejects an unconstrained design's
# infinite slack.
puts "slack setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "slack hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
