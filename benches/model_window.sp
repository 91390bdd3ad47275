Event model: comparator thresholds, delays and supply coupling
.param vdd=1.2 vddd=1.2
.include $ROOT/build/netlist/onelac_window.spice
.include $ROOT/build/netlist/onelac_bias.spice
.include sg13g2_stdcell.spice

* supplies, the analog one shifted by dvdd for the coupling
.param dvdd=0
vsupa vdda 0 {vdd + dvdd}
vsupd vddd 0 {vddd}
vpower pd 0 0

* bias generator as in the macro
xbias pd ibias vdda 0 onelac_bias
xcibias ibias 0 cparasitic C=10f

* Input through 1 kOhm: parked mid-step, then up through the upper threshold,
* down through both, and back, each ramp at the slope under test. Each
* threshold steps one LSB away after its comparator has fired, as after a
* step of the loop, and back again.
.param slope=12.5 rise={12.5m / (slope * 1e3)}
.param ta={3u + rise + 1.5u} tb={ta + 2u + 2 * rise + 1.5u} tend={tb + 2u + rise + 0.5u}
vinput vinsrc 0 pwl(0 0.29375 3u 0.29375 {3u + rise} 0.30625 {ta + 2u} 0.30625
+ {ta + 2u + 2 * rise} 0.28125 {tb + 2u} 0.28125 {tb + 2u + rise} 0.29375)
rinput vinsrc vin 1k

* thresholds through the tap and tree resistance
.param vhi=0.3 vlo=0.2875
vhigh vhisrc 0 pwl(0 {vhi} {ta} {vhi} {ta + 1n} {vhi + 12.5m} {ta + 1u} {vhi + 12.5m} {ta + 1u + 1n} {vhi})
vlow vlosrc 0 pwl(0 {vlo} {tb} {vlo} {tb + 1n} {vlo - 12.5m} {tb + 1u} {vlo - 12.5m} {tb + 1u + 1n} {vlo})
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

* static thresholds at the bottom (1), middle (2) and top (3) of the range
foreach place 1 2 3
  if $place = 1
    alterparam vhi=0.1125
    alterparam vlo=0.1
    set first = 0.093
  end
  if $place = 2
    alterparam vhi=0.3
    alterparam vlo=0.2875
    set first = 0.28
  end
  if $place = 3
    alterparam vhi=0.5
    alterparam vlo=0.4875
    set first = 0.48
  end
  reset
  let last = $first + 0.027
  dc vinput $first $&last 0.05m
  let half = 0.5 * v(vdda)[0]
  meas dc trip_up find v(vin) when v(up)=half rise=1
  meas dc trip_dn find v(vin) when v(dn)=half fall=1
  let trip_up_$place = trip_up
  print trip_up_$place
  let trip_dn_$place = trip_dn
  print trip_dn_$place
end

* static thresholds mid-scale with vdda 25 mV high, then low
alterparam vhi=0.3
alterparam vlo=0.2875
alterparam dvdd=0.025
  reset
  dc vinput 0.28 0.307 0.05m
  let half = 0.5 * v(vdda)[0]
  meas dc trip_up find v(vin) when v(up)=half rise=1
  meas dc trip_dn find v(vin) when v(dn)=half fall=1
let trip_up_high = trip_up
print trip_up_high
let trip_dn_high = trip_dn
print trip_dn_high
alterparam dvdd=-0.025
  reset
  dc vinput 0.28 0.307 0.05m
  let half = 0.5 * v(vdda)[0]
  meas dc trip_up find v(vin) when v(up)=half rise=1
  meas dc trip_dn find v(vin) when v(dn)=half fall=1
let trip_up_low = trip_up
print trip_up_low
let trip_dn_low = trip_dn
print trip_dn_low
alterparam dvdd=0

* delays at each slope, in mV/us, and recovery after each threshold step
foreach index 1 2 3 4
  if $index = 1
    alterparam slope=3.125
    let rate = 3.125
  end
  if $index = 2
    alterparam slope=6.25
    let rate = 6.25
  end
  if $index = 3
    alterparam slope=12.5
    let rate = 12.5
  end
  if $index = 4
    alterparam slope=25
    let rate = 25
  end
  reset
  let stop = 11u + 4 * 12.5e-3 / (rate * 1e3)
  tran 1n $&stop 0 5n
  let half = 0.5 * v(vdda)[0]
  meas tran up_rise when v(up)=half rise=1 from=3u
  meas tran up_back when v(up)=half fall=1 from=3u
  meas tran dn_rise when v(dn)=half rise=1 from=3u
  meas tran dn_back when v(dn)=half fall=1 from=3u
  let up_rise_$index = up_rise
  print up_rise_$index
  let up_back_$index = up_back
  print up_back_$index
  let dn_rise_$index = dn_rise
  print dn_rise_$index
  let dn_back_$index = dn_back
  print dn_back_$index
end
.endc
.end
