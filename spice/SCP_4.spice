* ------------------------------------------------------------------------------
* SCP_4.spice : sleep charge pump from VPWR to VSSV
* ------------------------------------------------------------------------------

.subckt SCP_4 PULSE_B VPWR VSSV VGND VPB VNB
* four fingers, sources on VPWR, drains on VSSV
XM0 VSSV PULSE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15
XM1 VSSV PULSE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15
XM2 VSSV PULSE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15
XM3 VSSV PULSE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15
.ends
