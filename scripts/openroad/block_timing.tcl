# ------------------------------------------------------------------------------
# block_timing.tcl : worst setup and hold slack at one corner
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set block   [env_or BLOCK regfile4]
set corner  [env_or CORNER ""]
set liberty [env_or LIBERTY ""]
set netlist [env_or NETLIST build/block/$block/$block.v]
set spef    [env_or SPEF build/block/$block/$block.spef]
set sdc     [env_or SDC block/$block/$block.sdc]
set report  [env_or REPORT build/block/$block/timing_$corner.txt]

proc fail {message} {
    puts "timing: FAIL $::corner: $message"
    exit 1
}

if {$corner eq "" || $liberty eq ""} {
    fail "CORNER and LIBERTY must be set"
}
foreach path [list $liberty $netlist $sdc $spef] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}

# ---- inputs -------------------------------------------------------------------------

# Any warning or error while reading fails the run, so a port that the SDC
# names and the netlist lacks, or a net that the SPEF cannot find, is caught.
proc read_quietly {what args} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $args} message]
    set log [sta::redirect_string_end]
    set rejected {}
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^(warning|error)} $line]} {
            lappend rejected $line
        }
    }
    if {$failed} {
        lappend rejected $message
    }
    if {[llength $rejected] > 0} {
        foreach line $rejected {
            puts "timing: $what: $line"
        }
        fail "$what is not read cleanly"
    }
}

read_quietly $liberty read_liberty $liberty
read_quietly $netlist read_verilog $netlist
read_quietly $netlist link_design $block
read_quietly $sdc read_sdc $sdc
read_quietly $spef read_spef $spef

set clocks [sta::all_clocks]
if {[llength $clocks] == 0} {
    fail "$sdc defines no clock"
}

# ---- slack --------------------------------------------------------------------------

# A slack that no path sets comes back as a huge number, which is no result.
set lines {}
set misses 0
foreach {check min_max} {setup max hold min} {
    set slack [worst_slack -$min_max]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        fail "no $check path is timed (worst slack '$slack')"
    }
    set verdict met
    if {$slack < 0} {
        set verdict MISS
        incr misses
    }
    lappend lines [format "%-5s %8.3f %s" $check $slack $verdict]
}

set period [get_property [lindex $clocks 0] period]
set text [format "corner %s\nperiod %.3f\n%s\n" $corner $period [join $lines "\n"]]
file mkdir [file dirname $report]
set channel [open $report.part w]
puts -nonewline $channel $text
close $channel
file rename -force $report.part $report

foreach line $lines {
    lassign $line check slack verdict
    puts [format "timing: %s %-5s worst slack %s ns at a %.1f ns clock, %s" $corner $check $slack $period \
        [expr {$verdict eq "MISS" ? "MISS" : "met"}]]
}
