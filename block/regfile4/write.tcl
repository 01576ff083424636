# ------------------------------------------------------------------------------
# write.tcl : regfile4 supply checks, DEF, database and counts
# ------------------------------------------------------------------------------

# ---- supplies -----------------------------------------------------------------------

foreach net [fact supplies] {
    if {[catch {check_power_grid -net $net} message]} {
        fail "$net is not one connected piece ($message)"
    }
}
note "[join [fact supplies] {, }] are each one connected piece"

# ---- counts -------------------------------------------------------------------------

set core [[ord::get_db_block] getCoreArea]
set die  [[ord::get_db_block] getDieArea]
set counts [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    dict incr counts [[$inst getMaster] getName]
}
set lines [list [format "core_um   %.2f %.2f" [dbu_to_um [$core dx]] [dbu_to_um [$core dy]]] \
               [format "die_um    %.2f %.2f" [dbu_to_um [$die dx]] [dbu_to_um [$die dy]]] \
               "rows      $block_rows" \
               "footers   $footer_columns $footer_pitch_sites" \
               "scps      $scp_columns $scp_pitch_sites"]
foreach name [lsort [dict keys $counts]] {
    lappend lines [format "cell      %-9s %d" $name [dict get $counts $name]]
}

# ---- outputs ------------------------------------------------------------------------

set outputs [list [file join $out_dir $block.def] [file join $out_dir $block.odb] [file join $out_dir $block.counts]]
foreach path $outputs {
    file delete -force $path
}
write_def [lindex $outputs 0].part
write_db [lindex $outputs 1].part
set channel [open [lindex $outputs 2].part w]
puts $channel [join $lines "\n"]
close $channel
foreach path $outputs {
    file rename -force $path.part $path
}
puts [join $lines "\n"]
note "wrote [join $outputs {, }]"
