full-scale 10 kHz sine, half period about the upper peak
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* input parked mid-step at T(15.5); the sine starts 10 us after the release
.param t_start={t_release + 10u}
vsrc src 0 sin(0.29375 0.2 10k {t_start})
rin src vin 1k

.control
set num_threads=1
set filetype=binary
tran 1n 60.5u 0 10n uic
write sine_half.raw
.endc
