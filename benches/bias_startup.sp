bias start-up from zero current
.param vdd=1.2
.include $ROOT/build/netlist/onelac_bias.spice

* supply and power-down release at 1 us, 1 ns edge
vdda vdda 0 {vdd}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* load: the window's mirror diode, sensed by a 0 V source
xdut pd ibias vdda 0 onelac_bias
vsense ibias iload 0
xload iload iload 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

.control
set num_threads=1
tran 2n 8u uic

* settle: last time the current leaves a 2% band about its final value
meas tran ifinal avg i(vsense) from=7u to=8u
let band = abs(i(vsense) - ifinal) - 0.02 * ifinal
meas tran tsettle when band=0 cross=last
let settle_us = (tsettle - 1.001e-6) * 1e6
let ibias_ua = ifinal * 1e6
print settle_us ibias_ua
.endc
