clockless variant, full-scale 10 kHz sine, one whole period, for the power
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/clockless_rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* input parked mid-step at T(15.5) while the macro wakes and arms; one whole
* period of the full-scale 10 kHz sine from 3 us after the release, then held
* for 1 us; the post averages the vdda and vrefh power over the period
.param t_start={t_release + 3u} t_stop={t_start + 100u}
.csparam t_end={t_stop + 1u}
bsrc src 0 v = 0.29375 + 0.2 * sin(2 * pi * 10k * min(max(time - {t_start}, 0), {t_stop - t_start}))
rin src vin 1k

.control
set num_threads=1
set filetype=binary
* the step and tolerances of the control's level come from the rig; the
* shunt keeps the floating nodes of off stacks defined
option rshunt=1e10
set xtrtol=$&xspice_trtol
tran 1n $&t_end 0 $&step_max
write clockless_power.raw
rusage time
.endc
