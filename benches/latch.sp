Decision latch: input races, enable edges, one-sided enable, hold and clear
.param vdd=1.2 vddd=1.2
.include sg13g2_stdcell.spice

* supplies, comparator outputs at vdda and enables at vddd, redrawn for each case
vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}
vup updrive 0 pwl(0 0 1n 0)
vdn dndrive 0 pwl(0 0 1n 0)
venup en_up 0 pwl(0 0 1n 0)
vendn en_dn 0 pwl(0 0 1n 0)

* Add thermal noise to each comparator output so that an exact tie leaves the
* balance point, which a noiseless run of the symmetric pair never does. Each
* input gets kT/C of a 4 fF node at 0 C, 1 mV rms, as four tones spread over
* that node's 4 GHz bandwidth, each drawn for every case from two seeded
* gaussians. Tones set no breakpoints. Seeded steps of trrandom stopped runs
* with a timestep too small at request edges.
vtone1a up uptone1 dc 0 sin(0 0 1.1g 0 0 0)
vtone1b uptone1 uptone2 dc 0 sin(0 0 2.9g 0 0 0)
vtone1c uptone2 uptone3 dc 0 sin(0 0 4.7g 0 0 0)
vtone1d uptone3 updrive dc 0 sin(0 0 6.3g 0 0 0)
vtone2a dn dntone1 dc 0 sin(0 0 1.1g 0 0 0)
vtone2b dntone1 dntone2 dc 0 sin(0 0 2.9g 0 0 0)
vtone2c dntone2 dntone3 dc 0 sin(0 0 4.7g 0 0 0)
vtone2d dntone3 dndrive dc 0 sin(0 0 6.3g 0 0 0)

* cell, each output loaded by one kit inverter
xdut up dn en_up en_dn inc dec vddd 0 onelac_latch
xload1 incload inc vddd 0 sg13g2_inv_1
xload2 decload dec vddd 0 sg13g2_inv_1

.control
set num_threads=1

* read the supplies, keeping the vectors below in the constant plot
op
let level = v(vdda)
let supply = v(vddd)
set level = "$&level"
set supply = "$&supply"
destroy
let level = $level
let supply = $supply
let half = 0.5*supply
let edge = 30e-12
let never = 5e-9
compose tones values 1.1e9 2.9e9 4.7e9 6.3e9
set both = 0
set unresolved = 0
set wrong = 0
set resolve = 0
set clear = 0
set cases = 0

* Cases 0 to 20 race dn against up from 50 ps early to 50 ps late, 21 to 41
* raise the enables against up, and 42 to 62 lower them against up while dec
* is set. Case 63 raises up with only en_dn high, 64 dn with only en_up, and
* 65 lets up fall and dn rise while inc is set. A time past the run's end
* means the edge never comes.
let case = 0
while case < 66
  let step = 5e-12*(case - 10 - 21*floor(case/21))
  let up_rise = 0.6e-9
  let up_fall = 3.0e-9
  let dn_rise = never
  let dn_fall = never + 1e-9
  let enup_rise = 0.2e-9
  let endn_rise = 0.2e-9
  let en_fall = 2.7e-9
  let want_inc = 1
  let want_dec = 0
  let start = up_rise
  let hold = 0
  if case < 21
    let dn_rise = up_rise + step
    let dn_fall = up_fall
    let want_inc = -1
    let want_dec = -1
    if step < 0
      let start = dn_rise
    end
  end
  if case > 20
    if case < 42
      let enup_rise = up_rise + step
      let endn_rise = enup_rise
      if step > 0
        let start = enup_rise
      end
    end
  end
  if case > 41
    if case < 63
      let dn_rise = 0.4e-9
      let dn_fall = up_fall
      let up_rise = 1.6e-9
      let en_fall = up_rise + step
      let want_inc = 0
      let want_dec = 1
      let start = dn_rise
    end
  end
  if case = 63
    let enup_rise = never
    let want_inc = 0
  end
  if case = 64
    let up_rise = never
    let up_fall = never + 1e-9
    let dn_rise = 0.6e-9
    let dn_fall = 3.0e-9
    let endn_rise = never
    let want_inc = 0
  end
  if case = 65
    let up_fall = 1.2e-9
    let dn_rise = 1.5e-9
    let dn_fall = 3.0e-9
    let hold = 1
  end
  let enup_fall = en_fall
  let endn_fall = en_fall
  if enup_rise > en_fall
    let enup_fall = never + 1e-9
  end
  if endn_rise > en_fall
    let endn_fall = never + 1e-9
  end
  let up_a = up_rise + edge
  let up_b = up_fall + edge
  let dn_a = dn_rise + edge
  let dn_b = dn_fall + edge
  let enup_a = enup_rise + edge
  let enup_b = enup_fall + edge
  let endn_a = endn_rise + edge
  let endn_b = endn_fall + edge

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
  alter @vup[pwl] = [ 0 0 $&up_rise 0 $&up_a $&level $&up_fall $&level $&up_b 0 ]
  alter @vdn[pwl] = [ 0 0 $&dn_rise 0 $&dn_a $&level $&dn_fall $&level $&dn_b 0 ]
  alter @venup[pwl] = [ 0 0 $&enup_rise 0 $&enup_a $&supply $&enup_fall $&supply $&enup_b 0 ]
  alter @vendn[pwl] = [ 0 0 $&endn_rise 0 $&endn_a $&supply $&endn_fall $&supply $&endn_b 0 ]
  save v(inc) v(dec)
  tran 1p 3.5n 0 20p

  * find each output's first rising crossing, 1 s where none
  let high_inc = v(inc) gt half
  let high_dec = v(dec) gt half
  let rose_inc = vecmax(high_inc)
  let rose_dec = vecmax(high_dec)
  let cross_inc = vecmin(time + 1 - high_inc)
  let cross_dec = vecmin(time + 1 - high_dec)
  let first = cross_inc
  if cross_dec < cross_inc
    let first = cross_dec
  end

  * count both outputs high at once, or both high at some time in one case
  let bad_both = (vecmax(high_inc*high_dec) + rose_inc*rose_dec) gt 0

  * time the first output from the edge that completes the first request
  let set_any = rose_inc + rose_dec gt 0
  let must_set = (want_inc ne 0) + (want_dec ne 0) gt 0
  let delay = first - start - 0.5*edge
  let bad_resolve = must_set*(delay gt 2e-9)

  * time the clear from the enables' mid edge to both outputs low for good,
  * 1 s where an output is still high at the end
  let settled = length(time) - 1
  let stuck = (v(inc)[settled] gt half) + (v(dec)[settled] gt half) gt 0
  let last_high = vecmax(time*((high_inc + high_dec) gt 0))
  let cleared = set_any*(last_high - en_fall - 0.5*edge) + stuck

  * count an output that rose where it must not, failed to rise where it
  * must, stayed high, or fell before the enables did while inc was held
  let bad_wrong = stuck + (want_inc eq 0)*rose_inc + (want_dec eq 0)*rose_dec
  let bad_wrong = bad_wrong + (want_inc eq 1)*(1 - rose_inc) + (want_dec eq 1)*(1 - rose_dec)
  if hold
    let dropped = vecmax((time gt cross_inc + 0.1e-9)*(time lt en_fall)*(1 - high_inc))
    let bad_wrong = bad_wrong + dropped
  end
  let bad_wrong = bad_wrong gt 0
  echo case $&case step $&step s: set after $&delay s, clear $&cleared s, inc $&rose_inc dec $&rose_dec, both $&bad_both, unresolved $&bad_resolve, wrong $&bad_wrong

  * add the case to the totals, a case that must set and did not counting
  * its 1 s in the resolution time
  let total = $both + bad_both
  set both = "$&total"
  let total = $unresolved + bad_resolve
  set unresolved = "$&total"
  let total = $wrong + bad_wrong
  set wrong = "$&total"
  let total = $resolve
  let counted = (set_any + must_set gt 0)*delay
  if counted > total
    let total = counted
  end
  set resolve = "$&total"
  let total = $clear
  if cleared > total
    let total = cleared
  end
  set clear = "$&total"
  let total = $cases + 1
  set cases = "$&total"
  destroy
  let case = case + 1
end

let resolve_ns = $resolve*1e9
let clear_ns = $clear*1e9
echo cases = $cases
echo both_cases = $both
echo unresolved_cases = $unresolved
echo wrong_cases = $wrong
echo resolve_ns = $&resolve_ns
echo clear_ns = $&clear_ns
.endc
.end
