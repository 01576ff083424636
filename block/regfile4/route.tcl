# ------------------------------------------------------------------------------
# route.tcl : regfile4 global and detailed routing
# ------------------------------------------------------------------------------

# Signals stay below met5, which carries the supply pins.
set_thread_count 2
set_routing_layers -signal met1-met4

global_route

# Wire parasitics for timing come from the global routes and the technology
# LEF's layer resistance and capacitance.
set spef [file join $out_dir $block.spef]
estimate_parasitics -global_routing -spef_file $spef.part
file rename -force $spef.part $spef

set drc_report [file join $out_dir route_drc.rpt]
file delete -force $drc_report
detailed_route -output_drc $drc_report -or_seed 1 -verbose 1

# TritonRoute writes its report only when the last iteration leaves a
# violation, so a missing report is the pass and any line in it a failure.
if {[file exists $drc_report] && [file size $drc_report] > 0} {
    fail "detailed routing left violations, listed in $drc_report"
}
note "detailed routing left no violation"
