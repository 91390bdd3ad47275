String taps and tree outputs at every code
.param vdd=1.2 vddd=1.2
.include $ROOT/build/netlist/onelac_string.spice
.include $ROOT/build/netlist/onelac_tree.spice

* supplies, references through 200 Ohm
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrh rh 0 0.5
rrh rh vrefh 200
vrl rl 0 0.1
rrl rl vrefl 200

* power-down released at vdda level, as the level shifter drives it
vpd pda 0 0

* selects, set by the control script below
vshi0 shi0 0 0
vshi1 shi1 0 0
vshi2 shi2 0 0
vshi3 shi3 0 0
vshi4 shi4 0 0
vslo0 slo0 0 0
vslo1 slo1 0 0
vslo2 slo2 0 0
vslo3 slo3 0 0
vslo4 slo4 0 0

* string and both trees as onelac_analog wires them; at DC the window's gates draw nothing
xstring vrefh vrefl pda tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vdda 0 onelac_string
xtree_hi tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vrefh
+ shi0 shi1 shi2 shi3 shi4 pda vth_hi vdda 0 onelac_tree
xtree_lo tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ slo0 slo1 slo2 slo3 slo4 pda vth_lo vdda 0 onelac_tree

.control
set num_threads=1

* read every tap of the string
op
let high = v(vdda)
set high = "$&high"
let k = 0
while k < 32
  let tap = v(tap{$&k})
  let tap$&k = tap
  print tap$&k
  let k = k + 1
end
let tap32 = v(vrefh)
print tap32

* Step both trees through every code; the upper one passes T(k+1), the lower
* T(k). Each op starts a new plot, so the worst errors are carried in shell
* variables.
set tree_worst = 0
set tap_worst = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $k
  let bit = 0
  while bit < 5
    let level = (rest - 2 * floor(rest / 2)) * $high
    alter vshi{$&bit} dc = $&level
    alter vslo{$&bit} dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let tree_hi$k = v(vth_hi)
  let tree_lo$k = v(vth_lo)
  print tree_hi$k tree_lo$k
  if $k < 31
    let next = $k + 1
    let above = v(tap{$&next})
  else
    let above = v(vrefh)
  end
  let worst = $tree_worst
  let error = abs(v(vth_hi) - above) * 1e3
  if error > worst
    let worst = error
  end
  let error = abs(v(vth_lo) - v(tap$k)) * 1e3
  if error > worst
    let worst = error
  end
  set tree_worst = "$&worst"
  let worst = $tap_worst
  let error = abs(v(tap$k) - 0.1 - 0.0125 * $k) * 1e3
  if error > worst
    let worst = error
  end
  set tap_worst = "$&worst"
end
let tree_error_mv = $tree_worst
let tap_error_mv = $tap_worst
let error = abs(v(vrefh) - 0.5) * 1e3
if error > tap_error_mv
  let tap_error_mv = error
end
print tree_error_mv tap_error_mv
.endc
.end
