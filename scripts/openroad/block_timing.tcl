# ------------------------------------------------------------------------------
# block_timing.tcl : slack and constraint checks of a block at one corner
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set block   [env_or BLOCK regfile4]
set corner  [env_or CORNER ""]
set liberty [env_or LIBERTY ""]
set netlist [env_or NETLIST build/block/$block/$block.v]
set spef    [env_or SPEF build/block/$block/$block.spef]
set sdc     [env_or SDC block/$block/$block.sdc]
set report  [env_or REPORT build/block/$block/timing_$corner.txt]
set pending [env_or PENDING signoff/pending]
set corners [env_or CORNERS $corner]

proc fail {message} {
    puts "timing: FAIL $::corner: $message"
    exit 1
}

if {$corner eq "" || $liberty eq ""} {
    fail "CORNER and LIBERTY must be set"
}
if {$corner ni $corners} {
    fail "CORNER $corner is not one of CORNERS ($corners)"
}
file delete -force $report $report.part
foreach path [list $liberty $netlist $sdc $spef $pending] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}

# ---- pending rows -------------------------------------------------------------------

# A timing miss stays in as a listed miss of the project's own case, under
# misses:case:timing:BLOCK:CORNER:CHECK for a negative setup or hold slack, or
# misses:case:timing:BLOCK:FINDING:PIN for the items of one check_setup
# finding, PIN being a glob. Rows of other blocks are left to their own runs.
set row_prefix misses:case:timing:
set findings {no_input_delay no_output_delay no_clock multiple_clock unconstrained_endpoints loops generated_clocks}

proc read_pending {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        if {[string first $::row_prefix $key] != 0} {
            continue
        }
        set where "$path:$number: timing row $key"
        set parts [split [string range $key [string length $::row_prefix] end] :]
        if {[llength $parts] != 3} {
            fail "$where is neither ${::row_prefix}BLOCK:CORNER:CHECK nor ${::row_prefix}BLOCK:FINDING:PIN"
        }
        lassign $parts row_block kind item
        if {$reason eq ""} {
            fail "$where gives no reason"
        }
        if {[string first * $row_block$kind] >= 0} {
            fail "$where has a * in its block or its corner or finding"
        }
        if {$row_block ne $::block} {
            continue
        }
        if {$kind in $::findings} {
            lappend rows [list $key $kind $item $reason]
        } elseif {$kind in $::corners} {
            if {$item ni {setup hold}} {
                fail "$where names the check '$item', not setup or hold"
            }
            lappend rows [list $key $kind $item $reason]
        } else {
            fail "$where names '$kind', which is neither a corner of this run ($::corners) nor a finding of check_setup ($::findings)"
        }
    }
    return $rows
}

set rows [read_pending $pending]
set used [dict create]

# The first row that lists an item, or nothing. A row that lists one is used.
proc listed {kind item} {
    foreach row $::rows {
        lassign $row key row_kind pattern reason
        if {$row_kind eq $kind && [string match $pattern $item]} {
            dict set ::used $key 1
            return $row
        }
    }
    return {}
}

# ---- inputs -------------------------------------------------------------------------

# Any warning or error while reading fails the run, so a port that the SDC
# names and the netlist lacks, or a net that the SPEF cannot find, is caught.
read_quietly timing $liberty read_liberty $liberty
read_quietly timing $netlist read_verilog $netlist
read_quietly timing $netlist link_design $block
read_quietly timing $sdc read_sdc $sdc
read_quietly timing $spef read_spef $spef

set clocks [sta::all_clocks]
if {[llength $clocks] == 0} {
    fail "$sdc defines no clock"
}

# ---- slack --------------------------------------------------------------------------

# A slack that no path sets comes back as a huge number, which is no result.
set problems {}
set lines {}
foreach {check min_max} {setup max hold min} {
    set slack [worst_slack -$min_max]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        lappend problems "no $check path is timed (worst slack '$slack')"
        continue
    }
    if {$slack >= 0} {
        set verdict met
    } elseif {[listed $corner $check] ne {}} {
        set verdict MISS
    } else {
        set verdict MISS
        lappend problems [format "%s worst slack %.3f ns, and no row %s in %s" $check $slack \
            $row_prefix$block:$corner:$check $pending]
    }
    lappend lines [format "%-23s %8.3f %s" $check $slack $verdict]
}

# ---- constraints --------------------------------------------------------------------

# check_setup prints a header line for each finding and, with -verbose, its
# items indented below it. A loop is listed as its pins, a cut point line and
# a ruler. Any other line is a format that this reader does not know, so it
# fails.
set finding_names {
    {input ports? missing set_input_delay}        no_input_delay
    {output ports? missing set_output_delay}      no_output_delay
    {unclocked register/latch pins?}              no_clock
    {register/latch pins? with multiple clocks}   multiple_clock
    {unconstrained endpoints?}                    unconstrained_endpoints
    {combinational loops? in the design}          loops
    {generated clocks? not connected to a clock source} generated_clocks
}
sta::redirect_string_begin
set constrained [check_setup -verbose]
set text [sta::redirect_string_end]

set found [dict create]
set counts [dict create]
set loops 0
set kind ""
foreach line [split $text "\n"] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {[regexp {^Warning: There (is|are) ([0-9]+) (.+)\.$} $line -> - count what]} {
        set kind ""
        foreach {pattern name} $finding_names {
            if {[regexp "^$pattern\$" $what]} {
                set kind $name
            }
        }
        if {$kind eq ""} {
            fail "check_setup printed an unknown finding: $line"
        }
        dict set counts $kind $count
        dict set found $kind {}
    } elseif {$kind eq "loops" && [regexp {^  -+$} $line]} {
        incr loops
    } elseif {$kind eq "loops" && [regexp {^  \| loop cut point$} $line]} {
        continue
    } elseif {$kind ne "" && [regexp {^  (\S.*)$} $line -> item]} {
        if {$item ni [dict get $found $kind]} {
            dict lappend found $kind [string trim $item]
        }
    } else {
        fail "check_setup printed a line this run cannot read: $line"
    }
}
dict for {kind items} $found {
    set listed_count [expr {$kind eq "loops" ? $loops : [llength $items]}]
    if {$listed_count != [dict get $counts $kind]} {
        fail "check_setup counted [dict get $counts $kind] $kind items and listed $listed_count"
    }
}
if {$constrained != ([dict size $found] == 0)} {
    fail "check_setup returned $constrained with [dict size $found] findings"
}

# The supply ports are inout ports of the netlist that carry no signal, so
# they are no endpoints and need no port delay.
set supplies [fact supplies]
set listed_counts [dict create]
dict for {kind items} $found {
    foreach item $items {
        if {$kind in {no_input_delay no_output_delay unconstrained_endpoints} && $item in $supplies
            && [get_ports -quiet $item] ne ""} {
            continue
        }
        if {[listed $kind $item] ne {}} {
            dict incr listed_counts $kind
        } else {
            lappend problems "check_setup $kind $item, and no row $row_prefix$block:$kind:<pin> in $pending"
        }
    }
}

# A row under which nothing fails must go.
foreach row $rows {
    lassign $row key kind
    if {($kind eq $corner || $kind in $findings) && ![dict exists $used $key]} {
        lappend problems "the row $key of $pending lists nothing that fails"
    }
}

if {[llength $problems] > 0} {
    foreach problem $problems {
        puts "timing: $corner: $problem"
    }
    set more [expr {[llength $problems] > 1 ? " and [expr {[llength $problems] - 1}] more" : ""}]
    fail "[lindex $problems 0]$more"
}

# ---- report -------------------------------------------------------------------------

set period [get_property [lindex $clocks 0] period]
dict for {kind count} $listed_counts {
    lappend lines [format "%-23s %8d listed" $kind $count]
}
set text [format "corner %s\nperiod %.3f\n%s\n" $corner $period [join $lines "\n"]]
file mkdir [file dirname $report]
set channel [open $report.part w]
puts -nonewline $channel $text
close $channel
file rename -force $report.part $report

foreach line [lrange $lines 0 1] {
    lassign $line check slack verdict
    puts [format "timing: %s %-5s worst slack %s ns at a %.1f ns clock, %s" $corner $check $slack $period \
        [expr {$verdict eq "MISS" ? "MISS, listed in $pending" : "met"}]]
}
dict for {kind count} $listed_counts {
    puts "timing: $corner check_setup $kind: $count items, each listed in $pending"
}
if {[dict size $listed_counts] == 0} {
    puts "timing: $corner check_setup: no finding"
}
