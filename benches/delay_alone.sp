matched delay on the bias generator and the window alone
.param vdd=1.2 vddd=1.2

* supplies, power-down released, bias generator and window on their own bias line
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vpda pda 0 0
xbias pda ibias vdda 0 onelac_bias
xcibias ibias 0 cparasitic C=10f

* window parked mid-way between its thresholds, as in the tracking loop
vin vin 0 0.3
vhi vth_hi 0 0.3125
vlo vth_lo 0 0.2875
xwindow vin vth_hi vth_lo ibias pda up dn vdda 0 onelac_window

* start once the bias has settled, through a kit buffer as the control drives it
vstart start_src 0 pwl(0 0 2u 0 2.001u {vddd})
xbstart start start_src vddd 0 sg13g2_buf_1
xdelay start done ibias pda vdda vddd 0 onelac_delay
xbdone done_s done vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(start) v(done) v(vddd)
tran 1n 2.6u 0 5n
let halfd = 0.5 * v(vddd)[0]
meas tran tstart when v(start)=halfd rise=1
meas tran tdone when v(done)=halfd rise=1
let d_ns = (tdone - tstart) * 1e9
echo "d_ns = $&d_ns"
.endc
.end
