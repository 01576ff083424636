* margin LATCH_X : hand-written latch held against gate offsets
* ------------------------------------------------------------------------------
* margin_latch.sp : stimulus of the margin search for storage_latch.spice
* ------------------------------------------------------------------------------

* LATCH_X has no write path, so each copy starts from its stored value by .ic.
* The latch holds while C is low and CB high. VSSV reaches no device.

.param offset_start = 20n
.param offset_stop  = {offset_start + 1u}
.param tstop        = {offset_stop + 1u}

vsupply vpwr 0 {vdd}
vclock  c    0 0
vclockb cb   0 {vdd}
vvssv   vssv 0 pwl(0 0 {offset_stop} 0 {tstop - 100n} {vdd})

* ---- copy storing s1 high ----------------------------------------------------

xcopy_high c cb q_high vpwr 0 vpwr 0
+ s1_high s1__gate_high s2_high s2__gate_high LATCH_X

* ---- copy storing s1 low -----------------------------------------------------

xcopy_low c cb q_low vpwr 0 vpwr 0 s1_low s1__gate_low s2_low s2__gate_low LATCH_X

.ic v(s1_high)=1.8 v(s2_high)=0 v(s1_low)=0 v(s2_low)=1.8

* ---- analysis ----------------------------------------------------------------

.options method=gear
.tran 1n {tstop} 0 10n
.csparam hold_time = 1n
.csparam read_time = {tstop - 1n}
