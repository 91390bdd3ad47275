slow ramp for the thresholds
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* parked at 0.0875 V, one LSB below T(0); 3.125 mV/us up to 0.5 V and back
.param t_start={t_release + 10u}
vsrc src 0 pwl(0 0.0875 {t_start} 0.0875 {t_start + 132u} 0.5 {t_start + 264u} 0.0875)
rin src vin 1k

.control
set num_threads=1
set filetype=binary
tran 1n 276.5u 0 10n uic
write ramp.raw
.endc
