clockless variant, supply ripple on a ramp across four levels
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/clockless_rig.inc"

* the locked ripple stimulus: 50 mVpp at 1 MHz plus 20 mVpp at 25 MHz on the
* analog supply, each with edges of about 1 ns
.param ripple_period=1u
vvdda vdda ripple1 {vdd}
bripple1 ripple1 ripple25 v = 25m * tanh(350 * sin(2 * pi * (time - 0.5n) / {ripple_period}))
bripple25 ripple25 0 v = 10m * tanh(14 * sin(2 * pi * 25e6 * (time - 0.5n)))

* parked at T(15.5) while the macro wakes and arms, then a ramp across four
* levels in 20 us from 3 us after the release, as sine_half starts its input
.param t_start={t_release + 3u}
.csparam t_end={t_start + 21u}
vsrc src 0 pwl(0 0.29375 {t_start} 0.29375 {t_start + 20u} 0.34375)
rin src vin 1k

.control
set num_threads=1
set filetype=binary
* the step and tolerances of the control's level come from the rig; the
* shunt keeps the floating nodes of off stacks defined
option rshunt=1e10
set xtrtol=$&xspice_trtol
tran 1n $&t_end 0 $&step_max
write clockless_ripple.raw
rusage time
.endc
