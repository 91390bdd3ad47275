Mutual exclusion: request races, withdrawn request and release
.param vdd=1.2 vddd=1.2
.include sg13g2_stdcell.spice

* supply and requests, redrawn for each case below
vsupd vddd 0 {vddd}
vr1 r1drive 0 pwl(0 0 1n 0)
vr2 r2drive 0 pwl(0 0 1n 0)

* Add thermal noise to each request so that an exact tie leaves the
* balance point, which a noiseless run of the symmetric pair never does. Each
* input gets kT/C of a 4 fF node at 0 C, 1 mV rms, as four tones spread over
* that node's 4 GHz bandwidth, each drawn for every case from two seeded
* gaussians. Tones set no breakpoints. Seeded steps of trrandom stopped runs
* with a timestep too small at request edges.
vtone1a r1 r1tone1 dc 0 sin(0 0 1.1g 0 0 0)
vtone1b r1tone1 r1tone2 dc 0 sin(0 0 2.9g 0 0 0)
vtone1c r1tone2 r1tone3 dc 0 sin(0 0 4.7g 0 0 0)
vtone1d r1tone3 r1drive dc 0 sin(0 0 6.3g 0 0 0)
vtone2a r2 r2tone1 dc 0 sin(0 0 1.1g 0 0 0)
vtone2b r2tone1 r2tone2 dc 0 sin(0 0 2.9g 0 0 0)
vtone2c r2tone2 r2tone3 dc 0 sin(0 0 4.7g 0 0 0)
vtone2d r2tone3 r2drive dc 0 sin(0 0 6.3g 0 0 0)

* cell, each grant loaded by one kit inverter
xdut r1 r2 g1 g2 vddd 0 onelac_mutex
xload1 g1load g1 vddd 0 sg13g2_inv_1
xload2 g2load g2 vddd 0 sg13g2_inv_1

.control
set num_threads=1

* read the supply, keeping the vectors below in the constant plot
op
let supply = v(vddd)
set supply = "$&supply"
destroy
let supply = $supply
let half = 0.5*supply
let edge = 30e-12
let release = 2.6e-9
compose tones values 1.1e9 2.9e9 4.7e9 6.3e9
set both = 0
set unresolved = 0
set wrong = 0
set resolve = 0
set cases = 0

* Run the races from r2 100 ps early to 100 ps late, then a 150 ps request
* on r1 with r2 low and with r2 already granted. A request set past the
* run's end never rises.
let case = 0
while case < 43
  let rise1 = 0.4e-9
  let fall1 = release
  let rise2 = rise1 + (case - 20)*5e-12
  let fall2 = release
  if case = 41
    let fall1 = rise1 + 150e-12
    let rise2 = 5e-9
    let fall2 = 6e-9
  end
  if case = 42
    let fall1 = rise1 + 150e-12
    let rise2 = 0.2e-9
  end
  let rise1_end = rise1 + edge
  let fall1_end = fall1 + edge
  let rise2_end = rise2 + edge
  let fall2_end = fall2 + edge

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
  alter @vr1[pwl] = [ 0 0 $&rise1 0 $&rise1_end $&supply $&fall1 $&supply $&fall1_end 0 ]
  alter @vr2[pwl] = [ 0 0 $&rise2 0 $&rise2_end $&supply $&fall2 $&supply $&fall2_end 0 ]
  save v(g1) v(g2)
  tran 1p 3n 0 5p

  * find the grants' first rising crossings, 1 s where none
  let high1 = v(g1) gt half
  let high2 = v(g2) gt half
  let rose1 = vecmax(high1)
  let rose2 = vecmax(high2)
  let settled = length(time) - 1
  let stuck = (v(g1)[settled] gt half) + (v(g2)[settled] gt half)
  let cross1 = vecmin(time + 1 - high1)
  let cross2 = vecmin(time + 1 - high2)
  let granted = cross1
  if cross2 < cross1
    let granted = cross2
  end

  * count both grants high at once, or both high at some time in one case
  let bad_both = (vecmax(high1*high2) + rose1*rose2) gt 0

  * time the grant from the later request's mid edge
  let later = rise1
  if rise2 > rise1
    let later = rise2
  end
  if case = 42
    let later = rise2
  end
  let must_grant = case ne 41
  let delay = granted - later - 0.5*edge
  let bad_resolve = must_grant*(delay gt 2e-9)

  * count a grant left high, a withdrawn request that moved r2's grant,
  * and r2's grant lost while r1's short request came and went
  let bad_wrong = stuck gt 0
  if case = 41
    let bad_wrong = bad_wrong + rose2
  end
  if case = 42
    let held = vecmax(time + 1 - (time gt 0.3e-9)*(time lt 2.5e-9)*(high2 eq 0))
    let bad_wrong = bad_wrong + (held lt 1)
  end
  let bad_wrong = bad_wrong gt 0
  echo case $&case r2 $&rise2 s: grant after $&delay s, both $&bad_both, unresolved $&bad_resolve, wrong $&bad_wrong

  * add the case to the totals, a case with no grant counting its 1 s in
  * the resolution time
  let total = $both + bad_both
  set both = "$&total"
  let total = $unresolved + bad_resolve
  set unresolved = "$&total"
  let total = $wrong + bad_wrong
  set wrong = "$&total"
  let total = $resolve
  let counted = must_grant*delay
  if counted > total
    let total = counted
  end
  set resolve = "$&total"
  let total = $cases + 1
  set cases = "$&total"
  destroy
  let case = case + 1
end

let resolve_ns = $resolve*1e9
echo cases = $cases
echo both_cases = $both
echo unresolved_cases = $unresolved
echo wrong_cases = $wrong
echo resolve_ns = $&resolve_ns
rusage time
.endc
.end
