# ------------------------------------------------------------------------------
# floorplan.tcl : regfile4 rows, power-cell columns, taps and pins
# ------------------------------------------------------------------------------

set site        [site $site_name]
set site_width  [dbu_to_um [$site getWidth]]
set site_height [dbu_to_um [$site getHeight]]

# The core origin sits on whole sites in x and on a row height in y, which is
# 16 met1 tracks, so the VGND track centre of every row lands on a met1 track.
set core_x [expr {10 * $site_width}]
set core_y $site_height
set core_w [expr {$block_row_sites * $site_width}]
set core_h [expr {$block_rows * $site_height}]

# ---- supplies -----------------------------------------------------------------------

# The bodies join their rails: VPB to VPWR and VNB to VGND. The supplies are
# joined here so that pin placement leaves their ports to the power grid.
foreach net_name [fact supplies] {
    set type [expr {$net_name eq "VPWR" ? "-power" : "-ground"}]
    add_global_connection -net $net_name -pin_pattern "^$net_name\$" $type
}
foreach body {VPB VNB} {
    add_global_connection -net [fact bodies.$body] -pin_pattern "^$body\$"
}
global_connect

# The block's supply ports take their net's type. The power grid gives them
# their met5 pins.
foreach net_name [fact supplies] {
    set net [[ord::get_db_block] findNet $net_name]
    if {$net eq "NULL"} {
        fail "the netlist has no net $net_name"
    }
    foreach bterm [$net getBTerms] {
        $bterm setSigType [$net getSigType]
    }
}

# ---- rows -------------------------------------------------------------------------

initialize_floorplan -site $site_name \
    -die_area  [list 0 0 [expr {2 * $core_x + $core_w}] [expr {2 * $core_y + $core_h}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]]
make_tracks

set block_db [ord::get_db_block]
set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block_db getRows]]
if {[llength $rows] != $block_rows} {
    fail "the floorplan has [llength $rows] rows, not $block_rows"
}
note [format "core %.2f by %.2f um at (%.2f, %.2f), die %.2f by %.2f um" \
    $core_w $core_h $core_x $core_y [expr {2 * $core_x + $core_w}] [expr {2 * $core_y + $core_h}]]

# ---- footers and SCPs ---------------------------------------------------------------

# The power cells go in first, in the row's own orientation, so the placer
# fills the gaps between the columns. OpenDB's FIRM is FIXED in the DEF.
foreach cell $fixed_cells {
    lassign $cell name master_name row column_site
    set inst [$block_db findInst $name]
    if {$inst eq "NULL"} {
        fail "the netlist has no $name"
    }
    if {[[$inst getMaster] getName] ne $master_name} {
        fail "$name is a [[$inst getMaster] getName], not a $master_name"
    }
    set row_box [[lindex $rows $row] getBBox]
    $inst setOrient [[lindex $rows $row] getOrient]
    $inst setLocation [expr {[$row_box xMin] + $column_site * [$site getWidth]}] [$row_box yMin]
    $inst setPlacementStatus FIRM
}
note "placed [llength $fixed_cells] power cells, footer columns at sites $footer_columns\
    (pitch $footer_pitch_sites), SCP columns at sites $scp_columns (pitch $scp_pitch_sites)"

# ---- taps -------------------------------------------------------------------------

tapcell -distance [fact taps.tap_distance_um] -tapcell_master $tap_master
global_connect
