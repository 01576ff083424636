* footer_burst : VSSV bounce when a cycle's charge arrives in one burst
* ------------------------------------------------------------------------------
* footer_burst.sp : peak VSSV over one FOOTER_8 for a 0.3 ns burst
* ------------------------------------------------------------------------------

* The burst carries the charge of a 10 ns cycle whose average current drops
* 1% of VDD across the footer's on-resistance, which the second footer
* measures at 1 mA in the same run.
vsupply vpwr 0 {vdd}
xfooter vpwr vpwr vssv 0 vpwr 0 FOOTER_8
cvssv vssv 0 1p
isense vpwr sense 1m
xsense vpwr vpwr sense 0 vpwr 0 FOOTER_8
vshape shape 0 pulse(0 1 1n 10p 10p 0.29n 10n)
bburst 0 vssv i = 0.01 * {vdd} / (v(sense) / 1e-3) * (10 / 0.3) * v(shape)

.tran 2p 21n
.csparam supply = {vdd}
.control
set num_threads=1
run
meas tran peak max v(vssv) from=1n to=21n
let peak_pct = peak / supply * 100
print peak_pct
.endc
.end
