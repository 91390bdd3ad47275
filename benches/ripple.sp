supply ripple on a ramp across four levels
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/rig.inc"

* analog supply with 50 mVpp at 1 MHz and 20 mVpp at 25 MHz, 1 ns edges, from time zero
.param ripple_delay=0
vvdda vdda ripple1 {vdd}
vripple1 ripple1 ripple25 pulse(-25m 25m {ripple_delay} 1n 1n 499n 1u)
vripple25 ripple25 0 pulse(-10m 10m 0 1n 1n 19n 40n)

* parked at T(15.5), then a ramp across four levels in 20 us
.param t_start={t_release + 10u}
vsrc src 0 pwl(0 0.29375 {t_start} 0.29375 {t_start + 20u} 0.34375)
rin src vin 1k

.control
set num_threads=1
set filetype=binary
tran 0.5n 32.5u 0 5n uic
write ripple.raw
.endc
