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
* Hold the step to 1 ns with reltol 1e-4 and abstol 1e-13. At 10 ns steps the
* solver carries the storage nodes of a kit flip-flop to the other state
* between two points, and with the default abstol the run stops at a
* comparator edge; the shunt keeps the floating nodes of off stacks defined.
option reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e10
tran 1n 7.5u 0 1n
write clockless_latency.raw
.endc
