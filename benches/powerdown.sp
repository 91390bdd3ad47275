powerdown current, after running and from a cold start
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/rig.inc"
.param t_assert=10u

* analog supply, input parked mid-scale
vvdda vdda 0 {vdd}
vsrc src 0 0.29375
rin src vin 1k

.control
set num_threads=1
save v(armed) v(pd_ana) vvdda#branch vrh#branch vrl#branch

* Release at 0.5 us, armed near 6.5 us, power-down asserted at 10 us. pd_ana
* follows about 0.4 us later. The slowest nodes after that are the floating
* string, whose last millivolts up to vrefh come through leakage, and the tree
* select rails behind their headers, which sag over tens of us. Both drifts
* lower the sum of the three currents, so a 1 us window (8 clock periods)
* from 1.5 us after the request reads high, not low.
tran 2n 12.5u 0 10n uic
meas tran tarmed when v(armed)=0.6 rise=1
meas tran pdana find v(pd_ana) at=11.5u
meas tran ivdda avg i(vvdda) from=11.5u to=12.5u
meas tran ivrefh avg i(vrh) from=11.5u to=12.5u
meas tran ivrefl avg i(vrl) from=11.5u to=12.5u
let armed_us = (tarmed - 0.5e-6) * 1e6
let pd_ana_v = pdana
let vdda_ua = -ivdda * 1e6
let vrefh_ua = -ivrefh * 1e6
let vrefl_ua = ivrefl * 1e6
let current_ua = (abs(ivdda) + abs(ivrefh) + abs(ivrefl)) * 1e6
print armed_us pd_ana_v vdda_ua vrefh_ua vrefl_ua current_ua

* Hold power-down from time zero with every node at zero: release and
* request move past the end of the run. The second run's vectors have their
* own names, so a measure that fails leaves its vector undefined instead of
* keeping the first run's value.
alterparam t_release=1
alterparam t_assert=2
reset
save v(pd_ana) vvdda#branch vrh#branch vrl#branch
tran 2n 2.5u 0 20n uic
meas tran pdana_cold min v(pd_ana) from=0.1u to=2.5u
meas tran ivdda_cold avg i(vvdda) from=1.5u to=2.5u
meas tran ivrefh_cold avg i(vrh) from=1.5u to=2.5u
meas tran ivrefl_cold avg i(vrl) from=1.5u to=2.5u
let pd_ana_cold_v = pdana_cold
let vdda_cold_ua = -ivdda_cold * 1e6
let vrefh_cold_ua = -ivrefh_cold * 1e6
let vrefl_cold_ua = ivrefl_cold * 1e6
let current_cold_ua = (abs(ivdda_cold) + abs(ivrefh_cold) + abs(ivrefl_cold)) * 1e6
print pd_ana_cold_v vdda_cold_ua vrefh_cold_ua vrefl_cold_ua current_cold_ua
.endc
