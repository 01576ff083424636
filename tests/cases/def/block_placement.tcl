# ------------------------------------------------------------------------------
# block_placement.tcl : description of the hand-written DEF cases
# ------------------------------------------------------------------------------

set block_name          block
set block_rows          3
set block_row_sites     80
set footer_pitch_sites  20
set scp_pitch_sites     20
set footer_columns      {2 22 42}
set scp_columns         {13 33 53}
set tap_master          TAP
set tap_sites           {{0 20 40 60} {0 20 40 60} {0 20 40 60}}
set filler_master       FILL_1

# The check places nothing, so the cases list no fixed cells.
set fixed_cells {}
