Offer mutex and output register: the host's acknowledge races the next offer
.param vdd=1.2 vddd=1.2
.include sg13g2_stdcell.spice
.include "$ROOT/build/hctrl/onelac_hreg.spice"

* Each case takes three level steps 8 ns apart from a reset of its own, the
* first 2 ns after it: the first step's event fills the register, the second's
* offer races the host's acknowledge of that event at the mutex, and the third
* offers once more, so that a dropped event's flag shows. The reset puts every
* flop of the register back, so each race meets the parity bits and the
* release gate in the state of the calibration below; a case that followed a
* drop met them inverted, and its release came 40 ps earlier than planned.
* The reset follows the third step's start by 9.2 ns, time for its whole
* handshake at the slow corner.
* The sweep plans its offsets from arb_lowest (at half the supply, after the
* calibration below) in steps of spacing. The mutex decides at another planned
* offset at each corner, so each corner sets its own arb_lowest
* (signoff/clockless.toml), which puts the decision mid-sweep.
* The first race after the operating point came 2.8 ps off the others' trend at
* slow_cold, so the first case races at the middle offset, which a later case
* repeats, and the six cases after it step from arb_lowest. Every case is judged.
.param step_period=8n period={3*step_period + 4n} cases=7 spacing=3.5p arb_lowest=-14.5p
.csparam period={period}
.csparam spacing={spacing}
.csparam lowest={arb_lowest}
.csparam step_period={step_period}
.csparam cases={cases}
.csparam supply={vddd}

* Skip gmin stepping, which fails on this circuit and costs 15 s before every
* transient; source stepping finds the operating point. The offsets are set to
* 5 ps, so the edges are solved to reltol 1e-4: at reltol 1e-3 the calibrated
* offset lay 9 ps from a run at abstol 1e-13 and chgtol 1e-16, and at 1e-4 1.2
* ps, at a third of that run's cost.
.option noopiter gminsteps=0
.option reltol=1e-4

* supplies, reset, and the drives of the level register
vsupd vddd 0 {vddd}
vsupa vdda 0 {vdd}
vrst rst_drive 0 pwl(0 0 0.2n 0 0.23n {vddd})
* The first step comes 1.8 ns after the reset is released: at slow_cold a step
* 0.4 ns after it did not clock the direction flop, inside its recovery time.
vstep step_drive 0 pwl(0 0 1.6n 0 1.63n {vddd} 2.6n {vddd} 2.63n 0)
vstart start_drive 0 pwl(0 0 2n 0 2.03n {vddd} 5n {vddd} 5.03n 0)

* the host's drives, drawn for the sweep below
vrace race_drive 0 pwl(0 0 1n 0)
vhost host_drive 0 pwl(0 0 1n 0)
xbrst rst_n rst_drive vddd 0 sg13g2_buf_1
xbstep step step_drive vddd 0 sg13g2_buf_1
xbstart start start_drive vddd 0 sg13g2_buf_1
xbrace race_ack race_drive vddd 0 sg13g2_buf_1
xbhost host_on host_drive vddd 0 sg13g2_buf_1
xarmed armed vddd 0 sg13g2_tiehi

* The level register as in onelac_hctrl: flip-flops clocked through a delay
* cell after start, bit 4 stored inverted so that reset gives 16. Every bit
* toggles at each step, so the levels run 16, 15, 16, 15, and so does the
* direction, whose flop is clocked ahead of start as by the step grant there.
* Capacitors stand for the Liberty input capacitance of the other gates that
* each bit drives there, and each bit drives the tree's select inverter.
xclock level_clock start vddd 0 sg13g2_dlygate4sd3_1
xup up_n step up rst_n vddd 0 sg13g2_dfrbpq_1
xupinv up up_n vddd 0 sg13g2_inv_1
xlevel0 level0 level_clock level0_n rst_n vddd 0 sg13g2_dfrbpq_1
xlevel1 level1 level_clock level1_n rst_n vddd 0 sg13g2_dfrbpq_1
xlevel2 level2 level_clock level2_n rst_n vddd 0 sg13g2_dfrbpq_1
xlevel3 level3 level_clock level3_n rst_n vddd 0 sg13g2_dfrbpq_1
xlevel4 level4_n level_clock level4 rst_n vddd 0 sg13g2_dfrbpq_1
xtoggle0 level0_n level0 vddd 0 sg13g2_inv_1
xtoggle1 level1_n level1 vddd 0 sg13g2_inv_1
xtoggle2 level2_n level2 vddd 0 sg13g2_inv_1
xtoggle3 level3_n level3 vddd 0 sg13g2_inv_1
xtoggle4 level4 level4_n vddd 0 sg13g2_inv_1
cclock level_clock 0 4f
cup up 0 21f
clevel0 level0 0 18f
clevel1 level1 0 15f
clevel2 level2 0 17f
clevel3 level3 0 14f
clevel4 level4_n 0 18f
xtreep0 tree0 level0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtreen0 tree0 level0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtreep1 tree1 level1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtreen1 tree1 level1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtreep2 tree2 level2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtreen2 tree2 level2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtreep3 tree3 level3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtreen3 tree3 level3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtreep4 tree4 level4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xtreen4 tree4 level4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* The host acknowledges the first event at the swept time, and every later
* request after two delay cells once host_on is high.
xhdelay1 req_late1 ev_req vddd 0 sg13g2_dlygate4sd3_1
xhdelay2 req_late2 req_late1 vddd 0 sg13g2_dlygate4sd3_1
xhgate ack_drive req_late2 host_on race_ack vddd 0 sg13g2_a21o_1
xhack ev_ack ack_drive vddd 0 sg13g2_buf_1

* host inputs, estimated
cev_req ev_req 0 10f
cev_up ev_up 0 10f
cev_lost ev_lost 0 10f
cev_level0 ev_level0 0 10f
cev_level1 ev_level1 0 10f
cev_level2 ev_level2 0 10f
cev_level3 ev_level3 0 10f
cev_level4 ev_level4 0 10f

* Add the mutex bench's thermal noise to each request, 1 mV rms as four
* tones drawn from seeded gaussians, so that an exact tie leaves the balance
* point. The tones reach the requests only while the window is high, from
* 0.3 ns before the offer reaches the mutex to 1 ns after it, longer than the
* mutex's slowest resolution in its own testbench (0.72 ns at slow_cold),
* because elsewhere they only cost time steps. The cases lie 28 ns apart, so
* each meets the tones at another phase.
vtone1a noise1 noise1b dc 0 sin(0 0 1.1g 0 0 0)
vtone1b noise1b noise1c dc 0 sin(0 0 2.9g 0 0 0)
vtone1c noise1c noise1d dc 0 sin(0 0 4.7g 0 0 0)
vtone1d noise1d 0 dc 0 sin(0 0 6.3g 0 0 0)
vtone2a noise2 noise2b dc 0 sin(0 0 1.1g 0 0 0)
vtone2b noise2b noise2c dc 0 sin(0 0 2.9g 0 0 0)
vtone2c noise2c noise2d dc 0 sin(0 0 4.7g 0 0 0)
vtone2d noise2d 0 dc 0 sin(0 0 6.3g 0 0 0)
vwindow window 0 pwl(0 0 1n 0)
bnoise1 r1 offer v = v(noise1)*v(window)
bnoise2 r2 release_req v = v(noise2)*v(window)

* the offer mutex and the output register
xmutex r1 r2 grant_offer grant_release vddd 0 onelac_mutex
xreg rst_n level_clock armed up level0 level1 level2 level3 level4 ev_ack grant_offer grant_release offer
+ release_req ev_req ev_up ev_level0 ev_level1 ev_level2 ev_level3 ev_level4 ev_lost vddd 0 onelac_hreg

.control
set num_threads=1
set filetype=binary
let half = 0.5*supply
let edge = 30e-12
* The planned offsets step 3.5 ps, because the offset measured at the mutex's
* inputs moved up to 6.4 ps for a planned 4 ps between the first two cases;
* the post fails any measured step over 5 ps.
compose tones values 1.1e9 2.9e9 4.7e9 6.3e9

save v(vddd) v(rst_n) v(level_clock) v(up) v(level0) v(level1) v(level2) v(level3) v(level4) v(offer)
+ v(release_req) v(r1) v(r2) v(grant_offer) v(grant_release) v(race_ack) v(host_on) v(ev_ack) v(ev_req)
+ v(ev_up) v(ev_lost) v(ev_level0) v(ev_level1) v(ev_level2) v(ev_level3) v(ev_level4) v(xreg.full)
+ v(xreg.loaded) v(xreg.released) v(xreg.acked) v(xreg.lost) v(xreg.released_n) v(xreg.up_next)
+ v(xreg.load_clock) v(xreg.lost_next) v(xreg.level_next0) v(xreg.level_next1) v(xreg.level_next2) v(xreg.level_next3)
+ v(xreg.level_next4)

* Calibrate on the first event alone: time its offer from the middle of its
* start's edge, and release_req from the middle of an acknowledge's edge,
* each at the mutex input, before any later step.
let acknowledge = 6e-9
let acknowledge_end = acknowledge + edge
alter @vrace[pwl] = [ 0 0 $&acknowledge 0 $&acknowledge_end $&supply ]
tran 1p 8n 0 300p
meas tran offer_at when v(r1)=$&half rise=1 td=1n
meas tran release_at when v(r2)=$&half rise=1 td=$&acknowledge
let offer_delay = offer_at - 2e-9 - 0.5*edge
let release_delay = release_at - acknowledge - 0.5*edge
set offer_delay = "$&offer_delay"
set release_delay = "$&release_delay"
destroy
let offer_delay = $offer_delay
let release_delay = $release_delay
let offer_ps = offer_delay*1e12
let release_ps = release_delay*1e12
echo calibration: start to offer $&offer_ps ps, acknowledge to release_req $&release_ps ps

* Case c resets 0.8 ns before c period and steps at 2, 10 and 18 ns after it,
* the direction 0.4 ns ahead of each start. Its acknowledge is timed so that
* release_req crosses half the supply its planned offset after the offer. The
* host acknowledges later requests from 2 ns after that until the next case's
* first step, so the reset meets no request open.
set reset = ( 0 0 0.2e-9 0 0.23e-9 $&supply )
set steps = ( 0 0 )
set starts = ( 0 0 )
set race = ( 0 0 )
set host = ( 0 0 )
set window = ( 0 0 )
let case = 0
while case < cases
  let offered = 2e-9 + step_period + case*period
  let step = 0
  while step < 3
    let begin = case*period + 2e-9 + step*step_period
    let step_at = begin - 0.4e-9
    let step_end = step_at + edge
    let step_fall = step_at + 1e-9
    let step_fall_end = step_fall + edge
    set steps = ( $steps $&step_at 0 $&step_end $&supply $&step_fall $&supply $&step_fall_end 0 )
    let begin_end = begin + edge
    let begin_fall = begin + 3e-9
    let begin_fall_end = begin_fall + edge
    set starts = ( $starts $&begin 0 $&begin_end $&supply $&begin_fall $&supply $&begin_fall_end 0 )
    let step = step + 1
  end
  if case > 0
    let reset_at = case*period - 0.8e-9
    let reset_end = reset_at + edge
    let reset_off = case*period + 0.2e-9
    let reset_off_end = reset_off + edge
    set reset = ( $reset $&reset_at $&supply $&reset_end 0 $&reset_off 0 $&reset_off_end $&supply )
  end
  let planned = lowest + (case - 1)*spacing
  if case eq 0
    let planned = lowest + 0.5*(cases - 2)*spacing
  end
  let acknowledge = offered + 0.5*edge + offer_delay + planned - release_delay - 0.5*edge
  let acknowledge_end = acknowledge + edge
  let acknowledge_fall = acknowledge + 1.5e-9
  let acknowledge_fall_end = acknowledge_fall + edge
  set race = ( $race $&acknowledge 0 $&acknowledge_end $&supply $&acknowledge_fall $&supply $&acknowledge_fall_end 0 )
  let host_at = acknowledge + 2e-9
  let host_end = host_at + edge
  let host_fall = offered - step_period + period - 0.4e-9
  let host_fall_end = host_fall + edge
  set host = ( $host $&host_at 0 $&host_end $&supply $&host_fall $&supply $&host_fall_end 0 )
  let window_at = offered + offer_delay - 0.3e-9
  let window_end = window_at + 100e-12
  let window_fall = window_at + 1.3e-9
  let window_fall_end = window_fall + 100e-12
  set window = ( $window $&window_at 0 $&window_end 1 $&window_fall 1 $&window_fall_end 0 )
  let case = case + 1
end
alter @vrst[pwl] = [ $reset ]
alter @vstep[pwl] = [ $steps ]
alter @vstart[pwl] = [ $starts ]
alter @vrace[pwl] = [ $race ]
alter @vhost[pwl] = [ $host ]
alter @vwindow[pwl] = [ $window ]

* draw each tone as two seeded gaussians in quadrature, 0.5 mV rms a tone
let draw = sgauss(vector(16))
let tone = 0
foreach source vtone1a vtone1b vtone1c vtone1d vtone2a vtone2b vtone2c vtone2d
  let inphase = draw[2*tone]
  let quadrature = draw[2*tone + 1]
  let amplitude = 0.5e-3*sqrt(inphase^2 + quadrature^2)
  let phase = atan(quadrature/inphase)*180/pi + 180*(inphase lt 0)
  let frequency = tones[tone - 4*floor(tone/4)]
  alter $source sin = [ 0 $&amplitude $&frequency 0 0 $&phase ]
  let tone = tone + 1
end

let stop = cases*period - 1e-9
tran 1p $&stop 0 300p
write arbitration.raw
rusage time
.endc
.end
