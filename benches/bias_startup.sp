bias start-up from zero current
.param vdd=1.2 vddd=1.2
.include $ROOT/build/netlist/onelac_bias.spice
.include $ROOT/build/netlist/onelac_window.spice

* supplies and power-down release at 1 us, 1 ns edge
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* bias, sensed by a 0 V source
xdut pd ibias_out vdda 0 onelac_bias
vsense ibias_out ibias 0
xcibias ibias 0 cparasitic C=10f

* load: the window itself, inputs parked mid-scale
vinput vinsrc 0 0.29375
rinput vinsrc vin 1k
vhigh vhisrc 0 0.3
rhigh vhisrc vth_hi 60k
vlow vlosrc 0 0.2875
rlow vlosrc vth_lo 60k
xload vin vth_hi vth_lo ibias pd up dn vdda 0 onelac_window
xbufup upb up vddd 0 sg13g2_buf_1
xbufdn dnb dn vddd 0 sg13g2_buf_1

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
