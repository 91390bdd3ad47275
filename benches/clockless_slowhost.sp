clockless variant, a host that acknowledges 2 us late on the full-scale 20 kHz sine
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/clockless_rig.inc"
.param t_ack=2u

* analog supply
vvdda vdda 0 {vdd}

* parked at T(15.5) while the macro wakes and arms, then the rising quarter
* period of the full-scale 20 kHz sine from mid-scale to the upper peak, held
* there while the last acknowledges come back
.param t_start={t_release + 2.5u}
bsrc src 0 v = 0.29375 + 0.2 * sin(2 * pi * 20k * min(max(time - {t_start}, 0), 12.5u))
rin src vin 1k

.control
set num_threads=1
set filetype=binary
* the step and tolerances of the control's level come from the rig; the
* shunt keeps the floating nodes of off stacks defined
option rshunt=1e10
set xtrtol=$&xspice_trtol
tran 1n 19.5u 0 $&step_max
write clockless_slowhost.raw
rusage time
.endc
