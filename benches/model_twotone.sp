Event model: 50 us two-tone input on the whole circuit
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* input parked mid-step at T(15.5); 100 mV at 7 kHz plus 90 mV at 11 kHz from
* 10 us after the release for 50 us, then held, so that the last crossing's
* event falls in the run
.param t_start={t_release + 10u} t_stop={t_start + 50u}
bsrc src 0 v = 0.29375 + 0.1 * sin(2 * pi * 7k * min(max(time - {t_start}, 0), {t_stop - t_start}))
+ + 0.09 * sin(2 * pi * 11k * min(max(time - {t_start}, 0), {t_stop - t_start}))
rin src vin 1k

.control
set num_threads=1
set filetype=binary
tran 1n 61.5u 0 10n uic
write model_twotone.raw
.endc
