full-scale 10 kHz sine, one whole period
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* input parked mid-step at T(15.5); one whole period from 10 us after the release,
* then held mid-step for 1 us, so that the last crossing's event falls in the run
.param t_start={t_release + 10u} t_stop={t_start + 100u}
bsrc src 0 v = 0.29375 + 0.2 * sin(2 * pi * 10k * min(max(time - {t_start}, 0), {t_stop - t_start}))
rin src vin 1k

.control
set num_threads=1
set filetype=binary
save vvdda#branch vrh#branch v(vdda)
tran 1n 111.5u 0 10n uic

* power over the period: analog supply plus reference
meas tran ivdda avg i(vvdda) from=10.5u to=110.5u
meas tran ivrefh avg i(vrh) from=10.5u to=110.5u
meas tran vsupply avg v(vdda) from=10.5u to=110.5u
let power_uw = -(vsupply * ivdda + 0.5 * ivrefh) * 1e6
print power_uw
write sine_full.raw
.endc
