* fill_isolation : FILL_1 keeps its three supplies and bodies apart
* ------------------------------------------------------------------------------
* fill_isolation.sp : supply currents of FILL_1 with VSSV at mid-rail
* ------------------------------------------------------------------------------

vpwr vpwr 0 {vdd}
vssv vssv 0 {vdd/2}
vgnd vgnd 0 0
vpb vpb 0 {vdd}
vnb vnb 0 0
xfill vpwr vssv vgnd vpb vnb FILL_1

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
if abs(i(vpb)) > worst
  let worst = abs(i(vpb))
end
if abs(i(vnb)) > worst
  let worst = abs(i(vnb))
end
let leak_na = worst * 1e9
print leak_na
.endc
.end
