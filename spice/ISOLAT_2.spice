* ------------------------------------------------------------------------------
* ISOLAT_2.spice : latch isolator with FENCE, all on VGND
* ------------------------------------------------------------------------------

.subckt ISOLAT_2 A FENCE X VPWR VSSV VGND VPB VNB

* fence inverter
XN0 FB FENCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 FB FENCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* G1, clocked inverter from A into N1, off while FENCE is high
XN1 N1A A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 N1 FB N1A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 P1A A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 N1 FENCE P1A VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* keeper, clocked inverter from N2 back into N1, on while FENCE is high
XN3 N1 FENCE N2A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 N2A N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 N1 FB P2A VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4 P2A N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* output stage, two fingers
XN5 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN6 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP5 X N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP6 X N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* keeper feedback inverter
XN7 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP7 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
