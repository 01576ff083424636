# ------------------------------------------------------------------------------
# power.tcl : regfile4 power grid for VPWR, VSSV and VGND
# ------------------------------------------------------------------------------

set site_width  [dbu_to_um [[site $site_name] getWidth]]
set row_height  [dbu_to_um [[site $site_name] getHeight]]
set core        [[ord::get_db_block] getCoreArea]
set core_height [dbu_to_um [expr {[$core yMax] - [$core yMin]}]]

# ---- VGND track and landing from the LEF --------------------------------------------

# The filler's VGND pin is the bare track, and the footer's only met2 is the
# via1 landing of its source.
set track_pins [[[master $filler_master] findMTerm VGND] getMPins]
if {[llength $track_pins] != 1 || [llength [[lindex $track_pins 0] getGeometry]] != 1} {
    fail "$filler_master VGND is not one pin shape"
}
set track        [lindex [[lindex $track_pins 0] getGeometry] 0]
set track_centre [dbu_to_um [expr {([$track yMin] + [$track yMax]) / 2}]]
set track_width  [dbu_to_um [expr {[$track yMax] - [$track yMin]}]]

set footer_master [lindex [lsearch -inline -index 0 -glob $fixed_cells footer_*] 1]
set pump_master   [lindex [lsearch -inline -index 0 -glob $fixed_cells scp_*] 1]
set landing       [pin_centre_x $footer_master VGND met2]
set pump_centre   [expr {[dbu_to_um [[master $pump_master] getWidth]] / 2}]

# ---- domain -------------------------------------------------------------------------

set_voltage_domain -name CORE -power VPWR -ground VSSV -secondary_power VGND
define_pdn_grid -name block -voltage_domains CORE -pins met5

# ---- met1 ---------------------------------------------------------------------------

# Rows alternate R0 and MX from the bottom, so the VGND tracks repeat every two
# rows, at the track centre in an R0 row and mirrored in an MX row.
add_pdn_stripe -grid block -layer met1 -width 0.48 -followpins -nets {VPWR VSSV}
add_pdn_stripe -grid block -layer met1 -nets VGND -width $track_width \
    -pitch [expr {2 * $row_height}] -offset $track_centre
add_pdn_stripe -grid block -layer met1 -nets VGND -width $track_width \
    -pitch [expr {2 * $row_height}] -offset [expr {2 * $row_height - $track_centre}]

# ---- met2 ---------------------------------------------------------------------------

# Offsets are to the strap's centre. Each VGND strap is centred on the
# footers' via1 landing, so its own via1 cuts fall on the footer's cut. A
# strap 0.16 um off passed detailed routing and failed Magic's DRC.
set strap_width   1.6
set strap_spacing 0.5
add_pdn_stripe -grid block -layer met2 -nets VGND -width $strap_width \
    -pitch [expr {$footer_pitch_sites * $site_width}] \
    -offset [expr {[lindex $footer_columns 0] * $site_width + $landing}]

# VPWR and VSSV straps straddle the SCP column.
add_pdn_stripe -grid block -layer met2 -nets {VPWR VSSV} -width $strap_width -spacing $strap_spacing \
    -pitch [expr {$scp_pitch_sites * $site_width}] \
    -offset [expr {[lindex $scp_columns 0] * $site_width + $pump_centre - ($strap_width + $strap_spacing) / 2}]

# ---- met5 ---------------------------------------------------------------------------

# No met4: pdngen put no vias from met4 straps onto the 0.26 um VGND stripes
# and said nothing, so every supply climbs from met2 to met5 directly.
add_pdn_stripe -grid block -layer met5 -nets {VGND VPWR VSSV} -width 1.6 -spacing 1.7 \
    -pitch $core_height -offset [expr {$core_height / 2 - 3.3}]

add_pdn_connect -grid block -layers {met1 met2}
add_pdn_connect -grid block -layers {met2 met5}

pdngen
