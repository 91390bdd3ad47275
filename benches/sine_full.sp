full-scale 10 kHz sine, one whole period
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
save vvdda#branch vrh#branch v(vdda)
tran 1n 110.5u 0 10n uic

* power over the period: analog supply plus reference
meas tran ivdda avg i(vvdda) from=10.5u to=110.5u
meas tran ivrefh avg i(vrh) from=10.5u to=110.5u
meas tran vsupply avg v(vdda) from=10.5u to=110.5u
let power_uw = -(vsupply * ivdda + 0.5 * ivrefh) * 1e6
print power_uw
write sine_full.raw
.endc
