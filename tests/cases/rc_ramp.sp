RC low-pass driven by a 1 V/us ramp
vsrc src 0 pwl(0 0 1u 1 2u 1)
r1 src vin 1k
c1 vin 0 1n
.options method=gear reltol=1e-4
.control
set num_threads=1
set filetype=binary
tran 5n 2u
write rc_ramp.raw v(src) v(vin) i(vsrc)
.endc
.end
