* scp_dc : SCP_4 on-current into VSSV at 0 V
* ------------------------------------------------------------------------------
* scp_dc.sp : SCP_4 current with PULSE_B low and VSSV held at 0 V
* ------------------------------------------------------------------------------

vsupply vpwr 0 {vdd}
vprobe vssv 0 0
xpump 0 vpwr vssv 0 vpwr 0 SCP_4

.control
set num_threads=1
op
let ion_ma = i(vprobe) * 1e3
print ion_ma
.endc
.end
