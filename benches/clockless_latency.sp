clockless variant, latency on a 12.57 mV/us ramp through mid-scale
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/clockless_rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* parked at T(15.5) while the macro wakes and arms, then rising 12.57 mV/us
* through T(17), T(18) and T(19) and parked mid-step at T(19.5)
.param t_start={t_release + 2.5u} t_stop={t_start + 50m / 12.57k}
vsrc src 0 pwl(0 0.29375 {t_start} 0.29375 {t_stop} 0.34375)
rin src vin 1k

.control
set num_threads=1
set filetype=binary
* the step and tolerances of the control's level come from the rig; the
* shunt keeps the floating nodes of off stacks defined
option rshunt=1e10
tran 1n 7.5u 0 $&step_max
write clockless_latency.raw
* the analysis' CPU seconds, for the cost of each microsecond at this level
rusage time
.endc
