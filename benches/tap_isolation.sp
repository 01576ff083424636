* tap_isolation : TAP keeps VSSV apart from VGND and VPWR
* ------------------------------------------------------------------------------
* tap_isolation.sp : supply currents of TAP with VSSV at mid-rail
* ------------------------------------------------------------------------------

vpwr vpwr 0 {vdd}
vssv vssv 0 {vdd/2}
vgnd vgnd 0 0
xtap vpwr vssv vgnd TAP

.control
set num_threads=1
op
let worst = abs(i(vpwr))
if abs(i(vssv)) > worst
  let worst = abs(i(vssv))
end
if abs(i(vgnd)) > worst
  let worst = abs(i(vgnd))
end
let leak_na = worst * 1e9
print leak_na
.endc
.end
