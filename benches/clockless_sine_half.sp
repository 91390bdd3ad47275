clockless variant, full-scale sine, half period about a peak
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/clockless_rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* input parked mid-step at T(15.5) while the macro wakes and arms; one half
* period about the upper peak (polarity -1: the lower peak) from 3 us after the
* release, then held for 1 us. The locked sine_half stimulus is 10 kHz; the
* fast sine is 20 kHz, and 40 kHz gives the stretch figure.
.param polarity=1 rsource=1k frequency=10k
.param t_start={t_release + 3u} t_stop={t_start + 0.5 / frequency}
.csparam t_end={t_stop + 1u}
bsrc src 0 v = 0.29375 + {polarity} * 0.2 * sin(2 * pi * {frequency} * min(max(time - {t_start}, 0), {t_stop - t_start}))
rin src vin {rsource}

.control
set num_threads=1
set filetype=binary
* the step and tolerances of the control's level come from the rig; the
* shunt keeps the floating nodes of off stacks defined
option rshunt=1e10
set xtrtol=$&xspice_trtol
tran 1n $&t_end 0 $&step_max
write clockless_sine_half.raw
rusage time
.endc
