* margin RDFF_1 : slave against gate offsets ramped in retention
* ------------------------------------------------------------------------------
* RDFF_1.sp : retention setting of RDFF_1 for the margin search
* ------------------------------------------------------------------------------

* escrow margin adds the models, the cell opened at its storage gates and
* the offset sources. Copy high stores S1 high (Q high), copy low S1 low.

* ---- sequence ----------------------------------------------------------------

* One CLK pulse with RET low writes the slave, which holds from the falling
* edge. RET then rises and keeps the internal clock low through both ramps.
* The sources stay at zero until offset_start and reach their full offset at
* offset_stop, when VSSV starts to rise.
.param tedge        = 50p
.param tclock       = 2n
.param thigh        = 3n
.param thold        = {tclock + thigh}
.param tret         = 8n
.param offset_start = 100n
.param offset_stop  = {offset_start + 1u}
.param tslow        = 10u
.param tstop        = {offset_stop + tslow + 1u}

* ---- supply and controls -----------------------------------------------------

* VSSV is forced, so the INV_4 on it, the master and the first clock inverter
* all follow the ramp.
vsupply vpwr  0 {vdd}
vvssv   vssv  0 pwl(0 0 {offset_stop} 0 {offset_stop + tslow} {vdd})
vclock  clk   0 pwl(0 0 {tclock} 0 {tclock + tedge} {vdd} {thold} {vdd} {thold + tedge} 0)
vret    ret   0 pwl(0 0 {tret} 0 {tret + tedge} {vdd})

* ---- copy storing S1 high ----------------------------------------------------

vdata_high   data_high 0 0
xdriver_high data_high d_high vpwr vssv 0 vpwr 0 INV_4
xdut_high    clk d_high ret q_high vpwr vssv 0 vpwr 0 s1_high s1__gate_high s2_high s2__gate_high RDFF_1

* ---- copy storing S1 low -----------------------------------------------------

vdata_low   data_low 0 {vdd}
xdriver_low data_low d_low vpwr vssv 0 vpwr 0 INV_4
xdut_low    clk d_low ret q_low vpwr vssv 0 vpwr 0 s1_low s1__gate_low s2_low s2__gate_low RDFF_1

* ---- analysis ----------------------------------------------------------------

.options method=gear
.tran 1n {tstop} 0 20n
.csparam hold_time = {thold}
.csparam read_time = {tstop - 1n}
