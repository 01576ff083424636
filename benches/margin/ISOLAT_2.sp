* margin ISOLAT_2 : latch against gate offsets ramped in retention
* ------------------------------------------------------------------------------
* ISOLAT_2.sp : retention setting of ISOLAT_2 for the margin search
* ------------------------------------------------------------------------------

* escrow margin adds the models, the cell opened at its storage gates and
* the offset sources. Copy high stores N1 high (X low), copy low N1 low.

* ---- sequence ----------------------------------------------------------------

* The sources stay at zero until offset_start and reach their full offset at
* offset_stop, when VSSV starts to rise.
.param tedge        = 50p
.param thold        = 5n
.param offset_start = 100n
.param offset_stop  = {offset_start + 1u}
.param tslow        = 10u
.param tstop        = {offset_stop + tslow + 1u}

* ---- supply and controls -----------------------------------------------------

* VSSV is forced, so the INV_4 on it lifts A with the ramp whatever it drives.
vsupply vpwr  0 {vdd}
vvssv   vssv  0 pwl(0 0 {offset_stop} 0 {offset_stop + tslow} {vdd})
vfence  fence 0 pwl(0 0 {thold} 0 {thold + tedge} {vdd})

* ---- copy storing N1 high ----------------------------------------------------

vdata_high   data_high 0 {vdd}
xdriver_high data_high a_high vpwr vssv 0 vpwr 0 INV_4
xdut_high    a_high fence x_high vpwr vssv 0 vpwr 0 n1_high n1__gate_high n2_high n2__gate_high ISOLAT_2

* ---- copy storing N1 low -----------------------------------------------------

vdata_low   data_low 0 0
xdriver_low data_low a_low vpwr vssv 0 vpwr 0 INV_4
xdut_low    a_low fence x_low vpwr vssv 0 vpwr 0 n1_low n1__gate_low n2_low n2__gate_low ISOLAT_2

* ---- analysis ----------------------------------------------------------------

.options method=gear
.tran 1n {tstop} 0 20n
.csparam hold_time = {thold}
.csparam read_time = {tstop - 1n}
