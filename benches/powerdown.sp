powerdown current with the request held
.param vdd=1.2 vddd=1.2
.include "$ROOT/benches/rig.inc"
.param pd_after={vddd}

* analog supply, input parked mid-scale
vvdda vdda 0 {vdd}
vsrc src 0 0.29375
rin src vin 1k

.control
set num_threads=1
save vvdda#branch vrh#branch vrl#branch
tran 2n 15u 0 20n uic

* currents 10 us after 5 us of settling, from the transient
meas tran ivdda avg i(vvdda) from=5u to=15u
meas tran ivrefh avg i(vrh) from=5u to=15u
meas tran ivrefl avg i(vrl) from=5u to=15u
let vdda_ua = -ivdda * 1e6
let vrefh_ua = -ivrefh * 1e6
let vrefl_ua = ivrefl * 1e6
let current_ua = (abs(ivdda) + abs(ivrefh) + abs(ivrefl)) * 1e6
print vdda_ua vrefh_ua vrefl_ua current_ua
.endc
