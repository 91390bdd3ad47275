clockless variant, full-scale 10 kHz sine, half period about a peak
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/clockless_rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* input parked mid-step at T(15.5) while the macro wakes and arms; one half
* period about the upper peak (polarity -1: the lower peak) from 3 us after the
* release, then held for 1 us
.param polarity=1 rsource=1k
.param t_start={t_release + 3u} t_stop={t_start + 50u}
bsrc src 0 v = 0.29375 + {polarity} * 0.2 * sin(2 * pi * 10k * min(max(time - {t_start}, 0), {t_stop - t_start}))
rin src vin {rsource}

.control
set num_threads=1
set filetype=binary
* the step and tolerances of the control's level come from the rig; the
* shunt keeps the floating nodes of off stacks defined
option rshunt=1e10
tran 1n 54.5u 0 $&step_max
write clockless_sine_half.raw
.endc
