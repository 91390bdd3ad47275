supply ripple on a ramp across four levels
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/rig.inc"

* Analog supply with 50 mVpp at 1 MHz and 20 mVpp at 25 MHz, 1 ns edges, from
* time zero. Both square waves have smooth edges (10 to 90 % in 1 ns), which
* put no breakpoints. A ripple_period 6.25 ns longer than 1 us moves the slow
* wave's edges across the whole clock period in steps of 6.25 ns.
.param ripple_period=1u
vvdda vdda ripple1 {vdd}
bripple1 ripple1 ripple25 v = 25m * tanh(350 * sin(2 * pi * (time - 0.5n) / {ripple_period}))
bripple25 ripple25 0 v = 10m * tanh(14 * sin(2 * pi * 25e6 * (time - 0.5n)))

* parked at T(15.5), then a ramp across four levels in 20 us
.param t_start={t_release + 10u}
vsrc src 0 pwl(0 0.29375 {t_start} 0.29375 {t_start + 20u} 0.34375)
rin src vin 1k

.control
set num_threads=1
set filetype=binary
tran 1n 32.5u 0 5n uic
write ripple.raw
.endc
