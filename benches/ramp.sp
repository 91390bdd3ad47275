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

* power-down released at t_release, through a kit buffer as from the logic
vpd pd_req 0 pwl(0 {vddd} {t_release} {vddd} {t_release + 1n} 0)
xbpd pd_core pd_req vddd 0 sg13g2_buf_1

* The logic is left out. The selects hold k half an LSB past each threshold,
* so each comparator is judged at its own threshold on the 3.125 mV/us ramp.
* They reach the core through kit buffers on vddd, as from the logic. The ramp
* starts 2.5 us after the release, when the bias has settled.
xbsh0 shi0 sel_hi0 vddd 0 sg13g2_buf_1
xbsh1 shi1 sel_hi1 vddd 0 sg13g2_buf_1
xbsh2 shi2 sel_hi2 vddd 0 sg13g2_buf_1
xbsh3 shi3 sel_hi3 vddd 0 sg13g2_buf_1
xbsh4 shi4 sel_hi4 vddd 0 sg13g2_buf_1
xbsl0 slo0 sel_lo0 vddd 0 sg13g2_buf_1
xbsl1 slo1 sel_lo1 vddd 0 sg13g2_buf_1
xbsl2 slo2 sel_lo2 vddd 0 sg13g2_buf_1
xbsl3 slo3 sel_lo3 vddd 0 sg13g2_buf_1
xbsl4 slo4 sel_lo4 vddd 0 sg13g2_buf_1

* input through 1 kOhm, comparator outputs into kit buffers as the synchronisers
rin src vin 1k
xbup up_s up vddd 0 sg13g2_buf_1
xbdn dn_s dn vddd 0 sg13g2_buf_1

* the macro
xdut vin vrefh vrefl pd_core shi0 shi1 shi2 shi3 shi4 slo0 slo1 slo2 slo3 slo4 up dn vdda vddd 0 onelac_analog

* Relax the truncation-error tolerance from 7 to 20. With 50 ns steps and the
* default, the time step collapses below 1e-19 s at some comparator edges, while
* trtol 20 gave the 62 thresholds of a 10 ns run within 0.05 mV.
.options trtol=20

.control
set num_threads=1
set filetype=binary
save v(src) v(vin) v(up) v(dn) v(sel_hi0) v(sel_hi1) v(sel_hi2) v(sel_hi3) v(sel_hi4)
+ v(sel_lo0) v(sel_lo1) v(sel_lo2) v(sel_lo3) v(sel_lo4)
tran 10n 268u 0 50n uic
write ramp.raw
.endc
