Window comparators: delay, recovery, offset and supply current
.param vdd=1.2 vddd=1.2
.include $ROOT/build/netlist/onelac_window.spice
.include $ROOT/build/netlist/onelac_bias.spice
.include sg13g2_stdcell.spice

* supplies and power-down
vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}
vpower pdsrc 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 33u 0 33.001u {vdd})
rpower pdsrc pd 1k

* bias generator on the same power-down, sensed by a 0 V source
xbias pd ibias_out vdda 0 onelac_bias
vsense ibias_out ibias 0
xcibias ibias 0 cparasitic C=10f

* input through its source impedance
vinput vinsrc 0 pwl(
+ 0 0.29375 14u 0.29375 15u 0.30632 16.5u 0.30632 17.5u 0.29375
+ 18.5u 0.29375 21.5u 0.303125 22.5u 0.303125 24.5u 0.296875
+ 25u 0.296875 25.5u 0.10625 27u 0.10625 28.2935u 0.09
+ 29u 0.09 29.5u 0.49375 31u 0.49375 31.895u 0.505)
rinput vinsrc vin 1k

* thresholds through the tap and tree resistance
vhigh vhisrc 0 pwl(
+ 0 0.3 15u 0.3 15.001u 0.3125 16u 0.3125 16.001u 0.325 17.5u 0.325 17.501u 0.3125
+ 18u 0.3125 18.001u 0.3 22u 0.3 22.001u 0.3125
+ 25u 0.3125 25.5u 0.1125 29u 0.1125 29.5u 0.5)
vlow vlosrc 0 pwl(
+ 0 0.275 15u 0.275 15.001u 0.2875 16u 0.2875 16.001u 0.3 17.5u 0.3 17.501u 0.2875
+ 22u 0.2875 22.001u 0.3
+ 25u 0.3 25.5u 0.1 29u 0.1 29.5u 0.475)
rhigh vhisrc vth_hi 60k
chigh vth_hi 0 100f
rlow vlosrc vth_lo 60k
clow vth_lo 0 100f

* core and its synchroniser inputs
xdut vin vth_hi vth_lo ibias pd up dn vdda 0 onelac_window
xbufup upb up vddd 0 sg13g2_buf_1
xbufdn dnb dn vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vin) v(up) v(dn) v(vdda) i(vsupa) i(vsense)
tran 1n 42u 0 5n
let half = 0.5*v(vdda)[0]

* take the supply currents, bias generator included, and the bias current
meas tran iact avg i(vsupa) from=13u to=14u
meas tran ipd avg i(vsupa) from=40u to=42u
meas tran ibiasact avg i(vsense) from=13u to=14u
let idd_ua = -iact*1e6
let idd_pd_ua = -ipd*1e6
let ibias_ua = ibiasact*1e6

* check the outputs in power-down
meas tran upoff max v(up) from=34u to=42u
meas tran dnoff max v(dn) from=34u to=42u
let pd_output_mv = upoff*1e3
if dnoff > upoff
  let pd_output_mv = dnoff*1e3
end

* measure the mid-scale delays at 12.57 mV/us
meas tran tinup when v(vin)=0.3 rise=1 from=14u
meas tran toutup when v(up)=$&half rise=1 from=14u
let delay_up_ns = (toutup-tinup)*1e9
meas tran tindn when v(vin)=0.3 fall=1 from=16.5u
meas tran toutdn when v(dn)=$&half rise=1 from=16.5u
let delay_dn_ns = (toutdn-tindn)*1e9

* The thresholds step one LSB away from the input 0.5 us after each
* crossing, and the input stops there, as after a step of the loop.
meas tran tbackup when v(up)=$&half fall=1 from=15u
meas tran tbackdn when v(dn)=$&half fall=1 from=17.5u
let recovery_up_ns = (tbackup-15.001u)*1e9
let recovery_dn_ns = (tbackdn-17.501u)*1e9
let recovery_ns = recovery_up_ns
if recovery_dn_ns > recovery_up_ns
  let recovery_ns = recovery_dn_ns
end

* measure the slow ramp at 3.125 mV/us
meas tran tinslow when v(vin)=0.3 rise=1 from=18.5u
meas tran toutslow when v(up)=$&half rise=1 from=18.5u
meas tran vinslow find v(vin) when v(up)=$&half rise=1 from=18.5u
meas tran vinslowdn find v(vin) when v(dn)=$&half rise=1 from=22.5u
let delay_slow_ns = (toutslow-tinslow)*1e9
let offset_mv = (vinslow-0.3)*1e3
let offset_dn_mv = (vinslowdn-0.3)*1e3

* measure both ends of the input range
meas tran tinbot when v(vin)=0.1 fall=1 from=27u
meas tran toutbot when v(dn)=$&half rise=1 from=27u
meas tran tintop when v(vin)=0.5 rise=1 from=31u
meas tran touttop when v(up)=$&half rise=1 from=31u
let delay_bottom_ns = (toutbot-tinbot)*1e9
let delay_top_ns = (touttop-tintop)*1e9

echo "delay_up_ns = $&delay_up_ns"
echo "delay_dn_ns = $&delay_dn_ns"
echo "delay_slow_ns = $&delay_slow_ns"
echo "delay_bottom_ns = $&delay_bottom_ns"
echo "delay_top_ns = $&delay_top_ns"
echo "recovery_ns = $&recovery_ns"
echo "recovery_up_ns = $&recovery_up_ns"
echo "recovery_dn_ns = $&recovery_dn_ns"
echo "offset_mv = $&offset_mv"
echo "offset_dn_mv = $&offset_dn_mv"
echo "idd_ua = $&idd_ua"
echo "idd_pd_ua = $&idd_pd_ua"
echo "ibias_ua = $&ibias_ua"
echo "pd_output_mv = $&pd_output_mv"
.endc
.end
