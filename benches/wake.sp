wake from power-down with the bias at zero
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/rig.inc"

* analog supply
vvdda vdda 0 {vdd}

* parked at T(24.5), falling 0.5 LSB/us from the release itself
vsrc src 0 pwl(0 0.40625 {t_release} 0.40625 {t_release + 14u} 0.31875)
rin src vin 1k

.control
set num_threads=1
set filetype=binary
tran 1n 14.5u 0 10n uic
write wake.raw
.endc
