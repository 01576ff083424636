* footer_dc : FOOTER_8 on-resistance and off current
* ------------------------------------------------------------------------------
* footer_dc.sp : FOOTER_8 DC on-resistance and off current
* ------------------------------------------------------------------------------

* ---- on: 1 mA forced from VSSV into VGND, SLEEP_B at VDD ----------------------
vsupply_on vpwr_on 0 {vdd}
isink vpwr_on vssv_on 1m
xon vpwr_on vpwr_on vssv_on 0 vpwr_on 0 FOOTER_8

* ---- off: VSSV held at VDD, SLEEP_B low ----------------------------------------
vsupply_off vpwr_off 0 {vdd}
vprobe vpwr_off vssv_off 0
xoff 0 vpwr_off vssv_off 0 vpwr_off 0 FOOTER_8

.control
set num_threads=1
op
let ron_ohm = v(vssv_on) / 1e-3
let ioff_na = i(vprobe) * 1e9
print ron_ohm
print ioff_na
.endc
.end
