* ------------------------------------------------------------------------------
* FILL_1.spice : one-site filler with rails and the VGND track
* ------------------------------------------------------------------------------

.subckt FILL_1 VPWR VSSV VGND VPB VNB
.ends
