* standby_settle : VSSV where footer and SCP leakage balance in standby
* ------------------------------------------------------------------------------
* standby_settle.sp : settled VSSV with FOOTER_8 and SCP_4 both off
* ------------------------------------------------------------------------------

* The operating point is the level that VSSV reaches after a long standby,
* when only leakage holds it. No VSSV-domain logic is attached yet.
vsupply vpwr 0 {vdd}
xfooter 0 vpwr vssv 0 vpwr 0 FOOTER_8
xpump vpwr vpwr vssv 0 vpwr 0 SCP_4
.nodeset v(vssv)={vdd/2}

.csparam supply = {vdd}
.control
set num_threads=1
op
let vssv_settled_pct = v(vssv) / supply * 100
print vssv_settled_pct
.endc
.end
