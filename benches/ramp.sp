slow ramp for the thresholds, tree selects stepped by the bench
.param vdd=1.2 vddd=1.2
.include "$ROOT/spice/onelac_analog.spice"
.include "$ROOT/build/benches/ramp_stimulus.inc"
.param t_release=0.5u

* supplies, and references through 200 Ohm each
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrh rh 0 0.5
rrh rh vrefh 200
vrl rl 0 0.1
rrl rl vrefl 200

* power-down released at t_release, through 2 kOhm as from the logic
vpd pd_req 0 pwl(0 {vddd} {t_release} {vddd} {t_release + 1n} 0)
rpd pd_req pd_core 2k

* The logic is left out. The selects hold k half an LSB past each threshold,
* so each comparator is judged at its own threshold on the 3.125 mV/us ramp.
* They reach the core through 2 kOhm with 1 ns edges, as from the logic. The
* ramp starts 2.5 us after the release, when the bias has settled.
rsh0 sel_hi0 shi0 2k
rsh1 sel_hi1 shi1 2k
rsh2 sel_hi2 shi2 2k
rsh3 sel_hi3 shi3 2k
rsh4 sel_hi4 shi4 2k
rsl0 sel_lo0 slo0 2k
rsl1 sel_lo1 slo1 2k
rsl2 sel_lo2 slo2 2k
rsl3 sel_lo3 slo3 2k
rsl4 sel_lo4 slo4 2k

* input through 1 kOhm, comparator outputs into kit buffers as the synchronisers
rin src vin 1k
xbup up_s up vddd 0 sg13g2_buf_1
xbdn dn_s dn vddd 0 sg13g2_buf_1

* the macro
xdut vin vrefh vrefl pd_core shi0 shi1 shi2 shi3 shi4 slo0 slo1 slo2 slo3 slo4 up dn ibias pda vdda vddd 0 onelac_analog

* Relax the truncation-error tolerance from 7 to 20 for steps of up to 100 ns,
* which gave the 62 thresholds of a 10 ns run within 0.14 mV. Such a run can
* still stop with "timestep too small" at a comparator edge; onelac.posts.clocked_ramp
* then resumes it with shorter steps.
.options trtol=20

.control
set num_threads=1
set filetype=binary
save v(src) v(vin) v(up) v(dn) v(sel_hi0) v(sel_hi1) v(sel_hi2) v(sel_hi3) v(sel_hi4)
+ v(sel_lo0) v(sel_lo1) v(sel_lo2) v(sel_lo3) v(sel_lo4)
tran 10n 268u 0 100n uic
write ramp.raw
.endc
