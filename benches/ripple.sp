supply ripple on a ramp across four levels
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/rig.inc"

* analog supply with 50 mVpp at 1 MHz and 20 mVpp at 25 MHz, 1 ns edges, from time zero
.param ripple_delay=0
vvdda vdda ripple1 {vdd}
vripple1 ripple1 ripple25 pulse(-25m 25m {ripple_delay} 1n 1n 499n 1u)
vripple25 ripple25 0 pulse(-10m 10m 0 1n 1n 19n 40n)

* parked at T(15.5), then a ramp across four levels in 20 us
.param t_start={t_release + 10u}
vsrc src 0 pwl(0 0.29375 {t_start} 0.29375 {t_start + 20u} 0.34375)
rin src vin 1k


.control
set num_threads=1
set filetype=binary
save v(src) v(vin) v(up) v(dn) v(ev_valid) v(ev_up) v(ev_wrap) v(armed) v(ev_time0) v(ev_time1) v(ev_time2) v(ev_time3) v(ev_time4) v(ev_time5) v(ev_time6) v(ev_time7) v(ev_time8) v(ev_time9) v(ev_time10) v(ev_time11) v(ev_time12) v(ev_time13) v(ev_time14) v(ev_time15) v(sel_hi0) v(sel_hi1) v(sel_hi2) v(sel_hi3) v(sel_hi4) 
tran 0.5n 32.5u 0 5n uic
* the level of an event is sel_hi while ev_valid is asserted
let ev_level0 = v(sel_hi0)
let ev_level1 = v(sel_hi1)
let ev_level2 = v(sel_hi2)
let ev_level3 = v(sel_hi3)
let ev_level4 = v(sel_hi4)
write ripple.raw ev_level0 ev_level1 ev_level2 ev_level3 ev_level4 v(src) v(vin) v(up) v(dn) v(ev_valid) v(ev_up) v(ev_wrap) v(armed) v(ev_time0) v(ev_time1) v(ev_time2) v(ev_time3) v(ev_time4) v(ev_time5) v(ev_time6) v(ev_time7) v(ev_time8) v(ev_time9) v(ev_time10) v(ev_time11) v(ev_time12) v(ev_time13) v(ev_time14) v(ev_time15) v(sel_hi0) v(sel_hi1) v(sel_hi2) v(sel_hi3) v(sel_hi4)
.endc
