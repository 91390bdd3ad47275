Event model: string taps and tree outputs
.param vdd=1.2 vddd=1.2
.include "$ROOT/spice/onelac_analog.spice"

* supplies, references through 200 Ohm
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrh rh 0 0.5
rrh rh vrefh 200
vrl rl 0 0.1
rrl rl vrefl 200

* power-down released, input mid-scale through 1 kOhm
vpd pd 0 0
vsrc src 0 0.29375
rin src vin 1k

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

xdut vin vrefh vrefl pd shi0 shi1 shi2 shi3 shi4 slo0 slo1 slo2 slo3 slo4 up dn vdda vddd 0 onelac_analog

.control
set num_threads=1

* read every tap with both trees on code 0
op
let k = 0
while k < 32
  let tap = v(xdut.tap{$&k})
  let tap$&k = tap
  print tap$&k
  let k = k + 1
end
let tap = v(vrefh)
let tap32 = tap
print tap32
let hi = v(xdut.vth_hi)
let lo = v(xdut.vth_lo)
let tree_hi0 = hi
print tree_hi0
let tree_lo0 = lo
print tree_lo0

* both trees on code 15, then on code 31
alter vshi0 dc = 1.2
alter vshi1 dc = 1.2
alter vshi2 dc = 1.2
alter vshi3 dc = 1.2
alter vslo0 dc = 1.2
alter vslo1 dc = 1.2
alter vslo2 dc = 1.2
alter vslo3 dc = 1.2
op
let hi = v(xdut.vth_hi)
let lo = v(xdut.vth_lo)
let tree_hi15 = hi
print tree_hi15
let tree_lo15 = lo
print tree_lo15
alter vshi4 dc = 1.2
alter vslo4 dc = 1.2
op
let hi = v(xdut.vth_hi)
let lo = v(xdut.vth_lo)
let tree_hi31 = hi
print tree_hi31
let tree_lo31 = lo
print tree_lo31
.endc
.end
