# ------------------------------------------------------------------------------
# block_step.tcl : one OpenROAD step of a placed and routed block
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set block      [env_or BLOCK regfile4]
set step       [env_or STEP ""]
set source_dir [env_or BLOCK_DIR block/$block]
set out_dir    [env_or OUT_DIR build/block/$block]
set lef_dir    [env_or LEF_DIR lef]
set site_name  escrow_latch_site
set liberty    [env_or LIBERTY lib/escrow_latch__tt_025C_1v80.lib]
set step_log   [env_or LOG ""]
set tech_lef   [kit_file kit.tech_lef]

# Steps in order, each reading the database of the one before.
set steps {floorplan power place route write}

# A failed step leaves neither its database nor the block's DEF, database,
# counts and parasitics, so no later target reads a half-made block.
proc fail {message} {
    puts "block: FAIL $::step: $message"
    set index [lsearch -exact $::steps $::step]
    set doomed [list $::block.def $::block.odb $::block.counts $::block.spef]
    if {$index >= 0} {
        lappend doomed [expr {$index + 1}]_$::step.odb
    }
    foreach name $doomed {
        file delete -force [file join $::out_dir $name] [file join $::out_dir $name.part]
    }
    exit 1
}

proc note {message} {
    puts "block: $::step: $message"
}

# ---- LEF files ------------------------------------------------------------------

proc read_libraries {} {
    set site_lef [file join $::lef_dir $::site_name.lef]
    set cell_lefs [lsort [glob -nocomplain -directory $::lef_dir *.lef]]
    set cell_lefs [lsearch -all -inline -not -exact $cell_lefs $site_lef]
    if {[llength $cell_lefs] == 0} {
        fail "$::lef_dir holds no cell LEF"
    }
    read_clean block $::tech_lef
    read_clean block $site_lef
    foreach path $cell_lefs {
        read_clean block $path
    }
    note "read [llength $cell_lefs] cell LEF files"
}

# ---- helpers for the step scripts -----------------------------------------------

proc um {value} {
    return [expr {round($value * [[ord::get_db] getDbuPerMicron])}]
}

proc dbu_to_um {value} {
    return [expr {double($value) / [[ord::get_db] getDbuPerMicron]}]
}

proc site {name} {
    foreach lib [[ord::get_db] getLibs] {
        set found [$lib findSite $name]
        if {$found ne "NULL"} {
            return $found
        }
    }
    fail "no site $name"
}

proc master {name} {
    set found [[ord::get_db] findMaster $name]
    if {$found eq "NULL"} {
        fail "no master $name"
    }
    return $found
}

# Centre in x of a cell's pin shape on one layer, in um from the cell origin.
proc pin_centre_x {master_name pin layer_name} {
    set mterm [[master $master_name] findMTerm $pin]
    if {$mterm eq "NULL"} {
        fail "$master_name has no pin $pin"
    }
    set centres {}
    foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
            if {[[$box getTechLayer] getName] eq $layer_name} {
                lappend centres [expr {([$box xMin] + [$box xMax]) / 2}]
            }
        }
    }
    if {[llength $centres] != 1} {
        fail "$master_name $pin has [llength $centres] shapes on $layer_name, not one"
    }
    return [dbu_to_um [lindex $centres 0]]
}

# Runs a command and fails the step on any warning or error it prints,
# except the message ids that are passed as allowed.
proc clean {allowed args} {
    utl::redirectStringBegin
    set failed [catch {uplevel 1 $args} message]
    set log [utl::redirectStringEnd]
    set bad 0
    foreach line [split $log "\n"] {
        if {$line eq ""} {
            continue
        }
        puts $line
        if {[regexp {\[(WARNING|ERROR|CRITICAL) ([A-Z]+-[0-9]+)\]} $line -> level id]} {
            if {[lsearch -exact $allowed $id] < 0} {
                set bad 1
            }
        }
    }
    if {$failed} {
        fail "[lindex $args 0]: $message"
    }
    if {$bad} {
        fail "[lindex $args 0] printed a warning or error"
    }
    return $log
}

# ---- accepted messages ------------------------------------------------------------

# Every warning, error or critical message in a step's output fails the step
# unless its id is listed here with the steps that may print it, and so does
# any line without an id that says warning, error or critical.
#
# DRT-0349: OpenDB keeps each of the two ENCLOSURE statements of mcon and via
# to via4 in the kit's technology LEF as an enclosure rule without a cut
# class, which TritonRoute does not read. Its vias come from the same LEF's
# via definitions and rules, and sign-off's DRC of the routed block checks
# the enclosures.
set accepted_messages {
    DRT-0349  route
}

# The step's output from the marker on, as the file LOG holds it so far.
proc step_output {} {
    flush stdout
    if {[catch {open $::step_log} channel]} {
        fail "LOG $::step_log cannot be read ($channel)"
    }
    set text [read $channel]
    close $channel
    set start [string first $::step_marker $text]
    if {$start < 0} {
        fail "LOG $::step_log does not hold this run's output (no line '$::step_marker')"
    }
    return [split [string range $text [expr {$start + [string length $::step_marker]}] end] "\n"]
}

proc screen {} {
    set rejected {}
    set counts [dict create]
    foreach line [step_output] {
        if {[regexp {\[([A-Z]+) ([A-Z]+-[0-9]+)\]} $line -> level id]} {
            if {$level eq "INFO"} {
                continue
            }
            if {[dict exists $::accepted_messages $id] && $::step in [dict get $::accepted_messages $id]} {
                dict incr counts $id
                continue
            }
            lappend rejected $line
        } elseif {[regexp -nocase {\m(warning|error|critical)} $line]} {
            lappend rejected $line
        }
    }
    if {[llength $rejected] > 0} {
        foreach line $rejected {
            puts "block: $::step: not accepted: $line"
        }
        set more [expr {[llength $rejected] > 1 ? " and [expr {[llength $rejected] - 1}] more" : ""}]
        fail "not on the accepted list: [lindex $rejected 0]$more"
    }
    dict for {id count} $counts {
        note "accepted $count $id"
    }
}

# ---- step -------------------------------------------------------------------------

# The whole output of the step is screened at its end, so LOG must name the
# file that takes it.
if {$step_log eq ""} {
    fail "LOG must name the file that takes this step's output"
}
set step_marker "---- $step output, process [pid] at [clock microseconds] ----"
puts $step_marker

set index [lsearch -exact $steps $step]
if {$index < 0} {
    fail "unknown step '$step', expected one of $steps"
}
set database [file join $out_dir [expr {$index + 1}]_$step.odb]
file delete -force $database $database.part
set placement [file join $out_dir ${block}_placement.tcl]
if {![file isfile $placement]} {
    fail "$placement: no such file (escrow block writes it)"
}
source $placement

# The typical Liberty gives the placer and router the cells' timing and
# drive. It is not kept in the database, so every step reads it.
if {![file isfile $liberty]} {
    fail "$liberty: no such file"
}
read_liberty $liberty

if {$index == 0} {
    read_libraries
    set netlist [file join $out_dir $block.v]
    if {![file isfile $netlist]} {
        fail "$netlist: no such file"
    }
    read_verilog $netlist
    link_design $block
} else {
    set previous [file join $out_dir [expr {$index}]_[lindex $steps [expr {$index - 1}]].odb]
    if {![file isfile $previous]} {
        fail "$previous: no such file"
    }
    read_db $previous
}

set script [file join $source_dir $step.tcl]
if {![file isfile $script]} {
    fail "$script: no such file"
}
if {[catch {source $script} message] == 1} {
    puts $::errorInfo
    fail $message
}

write_db $database.part
screen
file rename -force $database.part $database
note "wrote $database"
