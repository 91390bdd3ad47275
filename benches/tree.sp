tree settling after a select step
.param vdd=1.2 vddd=1.2
.include $ROOT/build/netlist/onelac_string.spice
.include $ROOT/build/netlist/onelac_tree.spice

* supplies and references through 200 Ohm
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrh rh 0 0.5
vrl rl 0 0.1
rrh rh vrefh 200
rrl rl vrefl 200
vpd pd 0 0

xstring vrefh vrefl pd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vdda 0 onelac_string

* select steps 15 to 16 at 1 us (all five bits move) and back at 3 us, through kit buffers on vddd
vs0 s0 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 3u 0 3.001u {vddd})
vs4 s4 0 pwl(0 0 1u 0 1.001u {vddd} 3u {vddd} 3.001u 0)
xb0 sel0 s0 vddd 0 sg13g2_buf_1
xb1 sel1 s0 vddd 0 sg13g2_buf_1
xb2 sel2 s0 vddd 0 sg13g2_buf_1
xb3 sel3 s0 vddd 0 sg13g2_buf_1
xb4 sel4 s4 vddd 0 sg13g2_buf_1

xdut tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vrefh
+ sel0 sel1 sel2 sel3 sel4 pd out vdda 0 onelac_tree
* comparator input and wire
cload out 0 100f

.control
set num_threads=1
tran 1n 5u
meas tran v16 avg v(out) from=2.8u to=3u
meas tran v15 avg v(out) from=4.8u to=5u
let band_up = abs(v(out) - v16) - 0.5e-3
let band_dn = abs(v(out) - v15) - 0.5e-3
meas tran tup when band_up=0 cross=last from=1u to=3u
meas tran tdn when band_dn=0 cross=last from=3u to=5u
let settle_up_ns = (tup - 1e-6) * 1e9
let settle_dn_ns = (tdn - 3e-6) * 1e9
print settle_up_ns settle_dn_ns
meas tran vt0 avg v(tap0) from=4.8u to=5u
meas tran vt31 avg v(tap31) from=4.8u to=5u
let tap0_error_mv = (vt0 - 0.1) * 1e3
let tap31_error_mv = (vt31 - 0.4875) * 1e3
print tap0_error_mv tap31_error_mv
.endc
