* footer_transient : FOOTER_8 wake time into a precharged VSSV
* ------------------------------------------------------------------------------
* footer_transient.sp : SLEEP_B rising until VSSV is below 5% of VDD
* ------------------------------------------------------------------------------

vsupply vpwr 0 {vdd}
vsleep sleep 0 pulse(0 {vdd} 1n 50p 50p 20n 40n)
xfooter sleep vpwr vssv 0 vpwr 0 FOOTER_8
cload vssv 0 {cvssv}
.ic v(vssv)={vdd}

.tran 2p 10n
.csparam supply = {vdd}
.control
set num_threads=1
run
let half = supply / 2
let low = supply * 0.05
meas tran wake_s trig v(sleep) val=$&half rise=1 targ v(vssv) val=$&low fall=1
let wake_ns = wake_s * 1e9
print wake_ns
.endc
.end
