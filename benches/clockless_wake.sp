clockless variant, wake from power-down with the bias at zero
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/clockless_rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* parked at T(24.5), falling 0.5 LSB/us from the release itself; the parked
* cases hold the input beyond either end of the range (slope 0)
.param park=0.40625 slope=-6.25e3 t_stop=14.5u
vsrc src 0 pwl(0 {park} {t_release} {park} {t_stop} {park + slope * (t_stop - t_release)})
rin src vin 1k

.control
set num_threads=1
set filetype=binary
* the step and tolerances of the control's level come from the rig; the
* shunt keeps the floating nodes of off stacks defined
option rshunt=1e10
set xtrtol=$&xspice_trtol
tran 1n 14.5u 0 $&step_max
write clockless_wake.raw
rusage time
.endc
