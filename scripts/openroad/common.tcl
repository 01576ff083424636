# ------------------------------------------------------------------------------
# common.tcl : environment, library facts and clean LEF reading
# ------------------------------------------------------------------------------

proc env_or {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $fallback
}

# Any message above INFO from the LEF reader fails the run through the
# caller's fail, because OpenROAD only warns about many lines that it drops.
proc read_clean {tag path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    utl::redirectStringBegin
    set failed [catch {read_lef $path} message]
    set log [utl::redirectStringEnd]
    set rejected {}
    foreach line [split $log "\n"] {
        if {[regexp {\[(WARNING|ERROR|CRITICAL)} $line] || [regexp {LEFPARS} $line]} {
            lappend rejected $line
        }
    }
    if {$failed || [llength $rejected] > 0} {
        foreach line $rejected {
            puts "$tag: $path: $line"
        }
        if {$failed} {
            puts "$tag: $path: $message"
        }
        fail "$path is not read cleanly"
    }
}

# ---- OpenSTA inputs -------------------------------------------------------------

# Runs a read command and fails through the caller's fail on any warning or
# error that OpenSTA prints, because it only warns about much that it drops.
proc read_quietly {tag what args} {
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
            puts "$tag: $what: $line"
        }
        fail "$what is not read cleanly"
    }
}

# ---- library facts --------------------------------------------------------------

set facts_path [file normalize [file join [file dirname [info script]] .. facts.toml]]
set facts_keys {supplies bodies.VPB bodies.VNB kit.tech_lef kit.layer_map taps.tap_distance_um taps.latchup_um}

# The reader takes the few TOML forms that facts.toml uses (sections, quoted
# strings, numbers and lists of strings) and refuses any other line or key.
proc read_facts {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set facts [dict create]
    set section ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $line {\1}]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[([A-Za-z_]+)\]$} $line -> name]} {
            set section "$name."
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: facts: unparsed line '$line'"
        }
        set key $section$key
        if {[lsearch -exact $::facts_keys $key] < 0} {
            error "$path:$number: facts: unknown key $key"
        }
        if {[regexp {^"([^"]*)"$} $value -> string]} {
            dict set facts $key $string
        } elseif {[string is double -strict $value]} {
            dict set facts $key $value
        } elseif {[regexp {^\[\s*("[^"]*"\s*(,\s*"[^"]*"\s*)*)\]$} $value -> items]} {
            dict set facts $key [lmap item [regexp -all -inline {"[^"]*"} $items] {string trim $item {"}}]
        } else {
            error "$path:$number: facts: unparsed value '$value' of $key"
        }
    }
    foreach key $::facts_keys {
        if {![dict exists $facts $key]} {
            error "$path: facts: missing key $key"
        }
    }
    return $facts
}

proc fact {key} {
    if {![info exists ::facts]} {
        set ::facts [read_facts $::facts_path]
    }
    if {![dict exists $::facts $key]} {
        error "$::facts_path: facts: unknown key $key"
    }
    return [string trim [dict get $::facts $key]]
}

# A kit file from facts.toml, under PDK_ROOT.
proc kit_file {key} {
    set root [env_or PDK_ROOT ""]
    if {$root eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $root [fact $key]]
}
