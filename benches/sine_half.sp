full-scale 10 kHz sine, half period about a peak
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* input parked mid-step at T(15.5); one half period about the upper peak (polarity
* -1: the lower peak) from 10 us after the release, then held mid-step for 1 us,
* so that the last crossing's event falls in the run; the source resistance is
* swept outside CI
.param polarity=1 rsource=1k
.param t_start={t_release + 10u} t_stop={t_start + 50u}
bsrc src 0 v = 0.29375 + {polarity} * 0.2 * sin(2 * pi * 10k * min(max(time - {t_start}, 0), {t_stop - t_start}))
rin src vin {rsource}

.control
set num_threads=1
set filetype=binary
tran 1n 61.5u 0 10n uic
write sine_half.raw
.endc
