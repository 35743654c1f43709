# ==============================================================================
# post_cts.tcl : timing repair once the clock tree is built
# ==============================================================================
# The flow unsets SDC_FILE by this step, so run.py passes the path as
# CONTROLLER_SDC.  Reading the SDC again makes the clocks ideal until it sets
# them propagated under clock_tree_built.

# The tree's buffers and nets take the clock port's bus bit into their
# names unescaped, and the SPEF reader then finds none of them, leaving the
# whole tree without parasitics.  Their brackets become underscores.
set block [ord::get_db_block]
foreach object [concat [$block getInsts] [$block getNets]] {
    set name [$object getName]
    if {![regexp {(^|[^\\])\[} $name]} continue
    if {[string match "*dbNet*" $object] && [llength [$object getBTerms]]} continue
    $object rename [string map {[ _ ] _} $name]
}

set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
