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

# ---- antennas -----------------------------------------------------------------

# check_antennas takes the ratios from the technology LEF and the gate and
# diffusion areas from the cell LEF. A gate pin whose LEF states no gate area
# is left out of its report without a message, so every input pin on a signal
# net must appear there, or the check fails.
set antenna_report [file join $out_dir antenna.rpt]
file delete -force $antenna_report
clean {} check_antennas -verbose -report_file $antenna_report
if {![file isfile $antenna_report]} {
    fail "check_antennas wrote no report $antenna_report"
}
set channel [open $antenna_report r]
set checked_nets 0
set checked_pins [dict create]
foreach line [split [read $channel] "\n"] {
    if {[regexp {^Net: (\S+)$} [string trimright $line] -> name]} {
        incr checked_nets
    } elseif {[regexp {^\s+Pin:\s+(\S+)} $line -> name]} {
        dict set checked_pins $name 1
    }
}
close $channel

set unchecked {}
set gate_pins 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
        continue
    }
    foreach iterm [$net getITerms] {
        if {[[$iterm getMTerm] getIoType] ne "INPUT"} {
            continue
        }
        incr gate_pins
        set name [[$iterm getInst] getName]/[[$iterm getMTerm] getName]
        if {![dict exists $checked_pins $name]} {
            lappend unchecked "$name ([[[$iterm getInst] getMaster] getName])"
        }
    }
}
if {$gate_pins == 0} {
    fail "the block has no input pin on a signal net, so check_antennas checked no gate"
}
if {[llength $unchecked] > 0} {
    fail "check_antennas did not check [llength $unchecked] of $gate_pins input pins, first [lindex $unchecked 0]; its LEF may lack ANTENNAGATEAREA"
}
set violations [ant::antenna_violation_count]
if {$violations > 0} {
    fail "$violations nets break the antenna ratios of the technology LEF, listed in $antenna_report"
}
note "check_antennas checked $checked_nets nets and $gate_pins gate pins, no violation"
