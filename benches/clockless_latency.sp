clockless variant, quiet park, then latency on a 12.57 mV/us ramp through mid-scale
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/clockless_rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* parked at T(15.5) while the macro wakes and arms, and for t_quiet more (the
* quiet row sets 21 us: the control arms about 1.5 us after the release at tt,
* and the row watches 20 us from 50 ns after armed), then rising 12.57 mV/us
* through T(17), T(18) and T(19) and parked mid-step at T(19.5)
.param t_quiet=0
.param parked={t_quiet}
.param t_start={t_release + 2.5u + parked} t_stop={t_start + 50m / 12.57k}
.csparam t_end={t_stop + 0.5u}
vsrc src 0 pwl(0 0.29375 {t_start} 0.29375 {t_stop} 0.34375)
rin src vin 1k

.control
set num_threads=1
set filetype=binary
* the step and tolerances of the control's level come from the rig; the
* shunt keeps the floating nodes of off stacks defined
option rshunt=1e10
set xtrtol=$&xspice_trtol
tran 1n $&t_end 0 $&step_max
write clockless_latency.raw
* the analysis' CPU seconds, for the cost of each microsecond at this level
rusage time
.endc
