* ------------------------------------------------------------------------------
* TAP.spice : n-well to VPWR and substrate to VGND
* ------------------------------------------------------------------------------

* The taps are wires from the bodies to the rails, so the cell has no devices.
.subckt TAP VPWR VSSV VGND
.ends
