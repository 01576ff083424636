# ------------------------------------------------------------------------------
# cell_power.tcl : report_power of one cell under a stated activity
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. scripts openroad common.tcl]

set liberty [env_or LIBERTY ""]
set netlist [env_or NETLIST ""]
set top     [env_or TOP ""]
set sdc     [env_or SDC ""]
set report  [env_or REPORT ""]

proc fail {message} {
    puts "power: FAIL $message"
    exit 1
}

if {$liberty eq "" || $netlist eq "" || $top eq "" || $sdc eq "" || $report eq ""} {
    fail "LIBERTY, NETLIST, TOP, SDC and REPORT must be set"
}
foreach path [list $liberty $netlist $sdc] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}
file delete -force $report

# ---- inputs -------------------------------------------------------------------------

# A warning while reading fails the run, so that a pin, port or activity that
# the tool drops is not taken as zero power.
read_quietly power $liberty read_liberty $liberty
read_quietly power $netlist read_verilog $netlist
read_quietly power $netlist link_design $top
read_quietly power $sdc read_sdc $sdc

# ---- report -------------------------------------------------------------------------

set instances [get_cells *]
if {[llength $instances] != 1} {
    fail "$netlist must hold exactly one instance, not [llength $instances]"
}
foreach pin [get_pins -of_objects $instances] {
    puts "power: activity [get_full_name $pin] [get_property $pin activity]"
}
sta::redirect_file_begin $report
report_power -instances $instances -digits 9
sta::redirect_file_end
puts "power: report in $report"
