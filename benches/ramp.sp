slow ramp for the thresholds
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* parked at 0.0875 V, one LSB below T(0); 3.125 mV/us up to 0.5 V and back
.param t_start={t_release + 10u}
vsrc src 0 pwl(0 0.0875 {t_start} 0.0875 {t_start + 132u} 0.5 {t_start + 264u} 0.0875)
rin src vin 1k


.control
set num_threads=1
set filetype=binary
save v(src) v(vin) v(up) v(dn) v(ev_valid) v(ev_up) v(ev_wrap) v(armed) v(ev_time0) v(ev_time1) v(ev_time2) v(ev_time3) v(ev_time4) v(ev_time5) v(ev_time6) v(ev_time7) v(ev_time8) v(ev_time9) v(ev_time10) v(ev_time11) v(ev_time12) v(ev_time13) v(ev_time14) v(ev_time15) v(sel_hi0) v(sel_hi1) v(sel_hi2) v(sel_hi3) v(sel_hi4) 
tran 1n 276.5u 0 10n uic
* the level of an event is sel_hi while ev_valid is asserted
let ev_level0 = v(sel_hi0)
let ev_level1 = v(sel_hi1)
let ev_level2 = v(sel_hi2)
let ev_level3 = v(sel_hi3)
let ev_level4 = v(sel_hi4)
write ramp.raw ev_level0 ev_level1 ev_level2 ev_level3 ev_level4 v(src) v(vin) v(up) v(dn) v(ev_valid) v(ev_up) v(ev_wrap) v(armed) v(ev_time0) v(ev_time1) v(ev_time2) v(ev_time3) v(ev_time4) v(ev_time5) v(ev_time6) v(ev_time7) v(ev_time8) v(ev_time9) v(ev_time10) v(ev_time11) v(ev_time12) v(ev_time13) v(ev_time14) v(ev_time15) v(sel_hi0) v(sel_hi1) v(sel_hi2) v(sel_hi3) v(sel_hi4)
.endc
