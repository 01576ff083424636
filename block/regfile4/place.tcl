# ------------------------------------------------------------------------------
# place.tcl : regfile4 pins, placement and fillers
# ------------------------------------------------------------------------------

place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 1

global_placement -density 0.75
detailed_placement
check_placement -verbose

# The clock net has four RDFF_1 sinks and the library has no clock buffer
# yet, so the clock is routed as a plain net and timed as an ideal clock.

# The VGND stripes end at the outer straps, and cells beyond them reach VGND
# only through the VGND tracks of the cells they abut, so every gap is filled.
filler_placement $filler_master
check_placement -verbose
global_connect
