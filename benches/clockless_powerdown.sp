clockless variant, power-down mid-sine with a handshake open, then released
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/clockless_rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* The host acknowledges 2 us after each request, so that a handshake is open
* for most of the time; the post fails the run if none is open as power-down
* is asserted. The input is parked at T(15.5) while the macro wakes and arms,
* then rises on the full-scale 10 kHz sine from 3 us after the release.
* Power-down is asserted 5 us into the sine for 4 us, and the run ends 30 us
* into it, after the upper peak.
.param t_ack=2u
.param t_start={t_release + 3u} t_assert={t_start + 5u} t_resume={t_assert + 4u}
.csparam t_end={t_start + 30u}
bsrc src 0 v = 0.29375 + 0.2 * sin(2 * pi * 10k * max(time - {t_start}, 0))
rin src vin 1k

.control
set num_threads=1
set filetype=binary
* the step and tolerances of the control's level come from the rig; the
* shunt keeps the floating nodes of off stacks defined
option rshunt=1e10
set xtrtol=$&xspice_trtol
tran 1n $&t_end 0 $&step_max
write clockless_powerdown.raw
rusage time
.endc
