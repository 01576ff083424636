# ------------------------------------------------------------------------------
# mag_to_gds.tcl : stream every .mag of a folder to GDS
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       scripts/magic/mag_to_gds.tcl   with MAG_DIR and GDS_DIR in the environment

set source $env(MAG_DIR)
set target $env(GDS_DIR)
file mkdir $target

set cells [lsort [glob -nocomplain -directory $source *.mag]]
if {[llength $cells] == 0} {
    puts stderr "mag_to_gds: no .mag in $source"
    quit -noprompt
}

# Magic keeps a loaded cell in memory, so every point is loaded under its own
# name and nothing is read twice.
addpath $source
set written 0
foreach path $cells {
    set name [file rootname [file tail $path]]
    load $name -dereference
    select top cell
    gds write [file join $target $name.gds]
    incr written
}
puts "mag_to_gds: wrote $written GDS files to $target"
quit -noprompt
