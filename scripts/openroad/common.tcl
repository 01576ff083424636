# ------------------------------------------------------------------------------
# common.tcl : environment and clean LEF reading for OpenROAD scripts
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
