* ONELAC bench rig
* The bench around the macro: references, clock, reset, control logic and kit buffers.
* A bench that includes it gives vdda (source vvdda), the input node vin and the stimulus.
.include "$ROOT/spice/onelac_analog.spice"
.param t_release=0.5u pd_after=0 t_assert=1

* references through 200 Ohm each, logic supply
vrh rh 0 0.5
rrh rh vrefh 200
vrl rl 0 0.1
rrl rl vrefl 200
vvddd vddd 0 {vddd}

* 8 MHz clock through 50 Ohm with 1 ns edges into a kit buffer. A smooth edge
* puts no breakpoints either side of it, which halves the time points of a run;
* the triangle source only sets a time point at each edge, so that the logic
* sees the edge within a nanosecond.
bclk clk_src 0 v = {vddd} * 0.5 * (1 - tanh(43.7 * sin(2 * pi * 8e6 * time)))
rclk clk_src clk_pad 50
vedge edges 0 pulse(0 1 62.5n 62.5n 62.5n 0 125n)
redge edges 0 1k
xbclk clk clk_pad vddd 0 sg13g2_buf_1

* reset, then power-down released at t_release and asserted again at t_assert
vrst rst_n 0 pwl(0 0 200n 0 201n {vddd})
vpd pd_req 0 pwl(0 {vddd} {t_release} {vddd} {t_release + 1n} {pd_after} {t_assert} {pd_after}
+ {t_assert + 1n} {vddd})

* comparator outputs into kit buffers, which stand for the synchroniser inputs
xbup up_s up vddd 0 sg13g2_buf_1
xbdn dn_s dn vddd 0 sg13g2_buf_1

* control logic through d_cosim, bridges with their delays set
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} input_load=1f t_rise=1n t_fall=1n
.model control d_cosim simulation="$ROOT/build/cosim/onelac_cosim.so" delay=1n
aindig [clk rst_n pd_req up_s dn_s] [d_clk d_rst_n d_pd d_up d_dn] to_digital
actrl [d_dn d_up d_pd d_rst_n d_clk]
+ [ d_armed d_ev_wrap d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2
+ d_t1 d_t0 d_ev_up d_ev_valid d_slo4 d_slo3 d_slo2 d_slo1 d_slo0 d_shi4 d_shi3 d_shi2 d_shi1 d_shi0
+ d_pd_ana ] control
aoutana
+ [ d_armed d_ev_wrap d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2
+ d_t1 d_t0 d_ev_up d_ev_valid d_slo4 d_slo3 d_slo2 d_slo1 d_slo0 d_shi4 d_shi3 d_shi2 d_shi1 d_shi0
+ d_pd_ana ]
+ [ armed ev_wrap ev_time15 ev_time14 ev_time13 ev_time12 ev_time11 ev_time10 ev_time9 ev_time8
+ ev_time7 ev_time6 ev_time5 ev_time4 ev_time3 ev_time2 ev_time1 ev_time0 ev_up ev_valid sel_lo4
+ sel_lo3 sel_lo2 sel_lo1 sel_lo0 sel_hi4 sel_hi3 sel_hi2 sel_hi1 sel_hi0 pd_ana ] to_analog

* The co-simulated outputs leave ev_level out. It equals sel_hi while ev_valid is
* asserted, so a second copy of the sel_hi bits is bridged under that name.
aevlevel [d_shi4 d_shi3 d_shi2 d_shi1 d_shi0] [ev_level4 ev_level3 ev_level2 ev_level1 ev_level0] to_analog

* Logic outputs into the core through 2 kOhm, the output resistance of a small
* cell, at vddd level with 1 ns edges. Kit buffers here cost an eighth of every
* run's time and would only stand for the same drive.
rpd pd_ana pd_core 2k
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

* the macro
xdut vin vrefh vrefl pd_core shi0 shi1 shi2 shi3 shi4 slo0 slo1 slo2 slo3 slo4 up dn ibias pda vdda vddd 0 onelac_analog

* vectors that the event extractor reads
.save v(src) v(vin) v(up) v(dn) v(ev_valid) v(ev_up) v(ev_wrap) v(armed) v(ev_time0) v(ev_time1) v(ev_time2) v(ev_time3)
+ v(ev_time4) v(ev_time5) v(ev_time6) v(ev_time7) v(ev_time8) v(ev_time9) v(ev_time10) v(ev_time11) v(ev_time12) v(ev_time13) v(ev_time14) v(ev_time15)
+ v(sel_hi0) v(sel_hi1) v(sel_hi2) v(sel_hi3) v(sel_hi4) v(ev_level0) v(ev_level1) v(ev_level2) v(ev_level3) v(ev_level4)
