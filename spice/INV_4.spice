* ------------------------------------------------------------------------------
* INV_4.spice : inverter on VSSV, drive 4
* ------------------------------------------------------------------------------

.subckt INV_4 A Y VPWR VSSV VGND VPB VNB
XN0 Y A VSSV VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XN1 Y A VSSV VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.9 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.9 l=0.15
.ends
