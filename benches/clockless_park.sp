clockless variant, wake with the input parked beyond an end of the range
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/clockless_rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* parked below T(0) or above T(31), where one comparator stays high
.param park=0.09 slope=0 t_stop=10.5u
vsrc src 0 pwl(0 {park} {t_release} {park} {t_stop} {park + slope * (t_stop - t_release)})
rin src vin 1k

.control
set num_threads=1
set filetype=binary
* the step and tolerances of the control's level come from the rig; the
* shunt keeps the floating nodes of off stacks defined
option rshunt=1e10
set xtrtol=$&xspice_trtol
tran 1n 10.5u 0 $&step_max
write clockless_park.raw
rusage time
.endc
