comparator noise at mid-scale
.param vdd=1.2 vddd=1.2
.include "$ROOT/spice/onelac_analog.spice"

* KLU has no noise analysis
.options sparse

* supplies, references through 200 Ohm, power-down released
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrh rh 0 0.5
rrh rh vrefh 200
vrl rl 0 0.1
rrl rl vrefl 200
vpd pd_src 0 0
rpd pd_src pd 2k

* window at mid-scale, k = 16: sel_hi 16 selects T(17) and sel_lo 15 selects T(15)
vhigh high 0 {vddd}
vlow low 0 0
rsh0 low shi0 2k
rsh1 low shi1 2k
rsh2 low shi2 2k
rsh3 low shi3 2k
rsh4 high shi4 2k
rsl0 high slo0 2k
rsl1 high slo1 2k
rsl2 high slo2 2k
rsl3 high slo3 2k
rsl4 low slo4 2k

* Input through 1 kOhm, parked at T(16). The transient rises through T(17),
* returns, then falls through T(15), each time at 12.57 mV/us; the DC value is
* moved to each trip point for the noise runs.
vinput src 0 dc 0.3 ac 1 pwl(0 0.3 3u 0.3 4.5u 0.31886 6u 0.31886 7.5u 0.3 9u 0.3 10.5u 0.28114 12u 0.28114)
rin src vin 1k

* comparator outputs into kit buffers, which stand for the synchroniser inputs
xbup up_s up vddd 0 sg13g2_buf_1
xbdn dn_s dn vddd 0 sg13g2_buf_1

xdut vin vrefh vrefl pd shi0 shi1 shi2 shi3 shi4 slo0 slo1 slo2 slo3 slo4 up dn ibias pda vdda vddd 0 onelac_analog

* Isolated 10 kOhm whose thermal noise gives 4kT at the corner's temperature
iref 0 ref dc 0 ac 1
rref ref 0 10k

.control
set num_threads=1

* thresholds, and the bias diode to show that the bias runs
op
let ibias_mv = v(xdut.ibias) * 1e3
let vth_hi_mv = v(xdut.vth_hi) * 1e3
let vth_lo_mv = v(xdut.vth_lo) * 1e3
echo "ibias_mv = $&ibias_mv"
echo "vth_hi_mv = $&vth_hi_mv"
echo "vth_lo_mv = $&vth_lo_mv"
set vth_hi = "$&v(xdut.vth_hi)"
set vth_lo = "$&v(xdut.vth_lo)"

* measure both delays at 12.57 mV/us
save v(vin) v(up) v(dn) v(vdda)
tran 1n 12u 0 5n
let half = 0.5 * v(vdda)[0]
meas tran tinup when v(vin)=$vth_hi rise=1 from=3u
meas tran toutup when v(up)=$&half rise=1 from=3u
meas tran tindn when v(vin)=$vth_lo fall=1 from=9u
meas tran toutdn when v(dn)=$&half rise=1 from=9u
let delay_up_ns = (toutup - tinup) * 1e9
let delay_dn_ns = (toutdn - tindn) * 1e9
let band_up = 0.5 / (toutup - tinup)
let band_dn = 0.5 / (toutdn - tindn)
let band_up_mhz = band_up * 1e-6
let band_dn_mhz = band_dn * 1e-6
echo "delay_up_ns = $&delay_up_ns"
echo "delay_dn_ns = $&delay_dn_ns"
echo "band_up_mhz = $&band_up_mhz"
echo "band_dn_mhz = $&band_dn_mhz"
set band_up = "$&band_up"
set band_dn = "$&band_dn"
set half = "$&half"

* find each trip point, where the second stage crosses vdda/2
save all
let start = $vth_hi - 1m
let stop = $vth_hi + 1m
dc vinput $&start $&stop 2u
meas dc tripup when v(xdut.xwindow.stage2_up)=$half
set tripup = "$&tripup"
let start = $vth_lo - 1m
let stop = $vth_lo + 1m
dc vinput $&start $&stop 2u
meas dc tripdn when v(xdut.xwindow.stage2_dn)=$half
set tripdn = "$&tripdn"
let trip_up_mv = ($tripup - $vth_hi) * 1e3
let trip_dn_mv = ($tripdn - $vth_lo) * 1e3
echo "trip_up_mv = $&trip_up_mv"
echo "trip_dn_mv = $&trip_dn_mv"

* upper comparator, input-referred, 1 Hz to its band
alter vinput dc = $tripup
noise v(xdut.xwindow.stage2_up) vinput dec 20 1 $band_up
let noise_up_uv = inoise_total * 1e6
echo "noise_up_uv = $&noise_up_uv"
noise v(xdut.xwindow.stage1_up) vinput dec 20 1 $band_up
let noise_up_stage1_uv = inoise_total * 1e6
echo "noise_up_stage1_uv = $&noise_up_stage1_uv"

* lower comparator, the same
alter vinput dc = $tripdn
noise v(xdut.xwindow.stage2_dn) vinput dec 20 1 $band_dn
let noise_dn_uv = inoise_total * 1e6
echo "noise_dn_uv = $&noise_dn_uv"
noise v(xdut.xwindow.stage1_dn) vinput dec 20 1 $band_dn
let noise_dn_stage1_uv = inoise_total * 1e6
echo "noise_dn_stage1_uv = $&noise_dn_stage1_uv"

* Check that the rppd string makes noise: the threshold node's density at
* 100 kHz, as the resistance whose thermal noise it equals
noise v(ref) iref lin 11 100k 110k
set reference = "$&onoise_total"
noise v(xdut.vth_hi) vinput lin 11 100k 110k
let vth_noise_kohm = 10 * (onoise_total / $reference)^2
echo "vth_noise_kohm = $&vth_noise_kohm"
.endc
.end
