* scp_transient : SCP_4 charging VSSV with the footer off
* ------------------------------------------------------------------------------
* scp_transient.sp : VSSV after one PULSE_B low pulse
* ------------------------------------------------------------------------------

vsupply vpwr 0 {vdd}
vpulse pulse_b 0 pulse({vdd} 0 1n 50p 50p {pulse} 100n)
xpump pulse_b vpwr vssv 0 vpwr 0 SCP_4
xfooter 0 vpwr vssv 0 vpwr 0 FOOTER_8
cload vssv 0 {cvssv}
.ic v(vssv)=0

.tran 5p {pulse + 3n}
.csparam supply = {vdd}
.csparam width = {pulse}
.control
set num_threads=1
run
let release = width + 1.1e-9
meas tran vssv_end find v(vssv) at=$&release
let vssv_pct = vssv_end / supply * 100
print vssv_pct
.endc
.end
