* ONELAC clockless bench rig
* The bench around the clockless macro: references, reset, power-down and the host.
* A bench that includes it gives vdda (source vvdda), the input node vin and the stimulus.
.include "$ROOT/spice/onelac_clockless_mixed.spice"
.param t_release=0.5u pd_after=0 t_assert=1 t_resume=2 t_ack=50n

* The control is the annotated netlist in Icarus (mixed level) unless the
* configuration sets cells = 1, which runs it as the kit's transistor cells.
.param cells=0

* Hold the transistor control to 1 ns steps with reltol 1e-4 and abstol 1e-13.
* At 10 ns steps the solver carries the storage nodes of a kit flip-flop to the
* other state between two points, and with the default abstol the run stops at
* a comparator edge. The mixed level has no such nodes and takes 10 ns steps.
.if (cells == 1)
.options reltol=1e-4 abstol=1e-13 chgtol=1e-16
.endif
.csparam step_max={cells == 1 ? 1e-9 : 1e-8}
* ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices. The mixed
* level sets it back to 7, as every transistor bench runs: at 20, as the
* clocked macro's benches run, the solver carried the decision latch's storage
* node to the other state within one 0.47 ns step at slow_cold, with no grant
* (doc/failures.rst). The transistor control keeps 1.
.csparam xspice_trtol={cells == 1 ? 1 : 7}

* references through 200 Ohm each, logic supply
vrh rh 0 0.5
rrh rh vrefh 200
vrl rl 0 0.1
rrl rl vrefl 200
vvddd vddd 0 {vddd}

* reset, then power-down released at t_release, asserted again at t_assert and
* released again at t_resume
vrst rst_n 0 pwl(0 0 200n 0 201n {vddd})
vpd pd_req 0 pwl(0 {vddd} {t_release} {vddd} {t_release + 1n} {pd_after} {t_assert} {pd_after}
+ {t_assert + 1n} {vddd} {t_resume} {vddd} {t_resume + 1n} {pd_after})

* host: acknowledge t_ack after each request rises, through an RC of 1 pF
* between kit buffers, so that the acknowledge has the edges of a cell. The RC
* is emptied as soon as the request falls, so that every acknowledge takes the
* whole t_ack whatever the last handshake left on the capacitor.
xhreq req_host ev_req vddd 0 sg13g2_buf_1
xhreqn req_host_n ev_req vddd 0 sg13g2_inv_1
rhost req_host ack_rc {t_ack / 0.693 / 1p}
chost ack_rc 0 1p
xhclear ack_rc req_host_n 0 0 sg13_lv_nmos w=1u l=0.13u
xhack ack_mid ack_rc vddd 0 sg13g2_buf_1
xhout ev_ack ack_mid vddd 0 sg13g2_buf_1

* host inputs, estimated
cev_req ev_req 0 10f
cev_up ev_up 0 10f
cev_lost ev_lost 0 10f
cev_level0 ev_level0 0 10f
cev_level1 ev_level1 0 10f
cev_level2 ev_level2 0 10f
cev_level3 ev_level3 0 10f
cev_level4 ev_level4 0 10f
carmed armed 0 10f

* the macro
.if (cells == 1)
xdut vin vrefh vrefl rst_n pd_req ev_ack ev_req ev_up ev_level0 ev_level1 ev_level2 ev_level3 ev_level4 ev_lost
+ armed vdda vddd 0 onelac_clockless
.else
xdut vin vrefh vrefl rst_n pd_req ev_ack ev_req ev_up ev_level0 ev_level1 ev_level2 ev_level3 ev_level4 ev_lost
+ armed vdda vddd 0 onelac_clockless_mixed
.save v(xdut.xctrl.timing_fault) v(rst_n) v(pd_req)
.endif

* vectors that the event extractor reads
.save v(src) v(vin) v(ev_req) v(ev_ack) v(ev_up) v(ev_lost) v(armed) v(ev_level0) v(ev_level1) v(ev_level2)
+ v(ev_level3) v(ev_level4) v(xdut.sel_hi0) v(xdut.sel_hi1) v(xdut.sel_hi2) v(xdut.sel_hi3) v(xdut.sel_hi4)
+ v(xdut.start) v(xdut.done) v(xdut.inc) v(xdut.dec) v(xdut.en_up) v(xdut.en_dn) v(xdut.up) v(xdut.dn)
+ v(xdut.offer) v(xdut.grant_offer) v(xdut.release_req) v(xdut.grant_release) v(xdut.wake_start) v(xdut.wake_done)
+ v(xdut.watch) v(xdut.grant_watch) v(xdut.grant_step) v(xdut.step) v(xdut.pd_ana) v(xdut.sel_lo0) v(xdut.sel_lo1)
+ v(xdut.sel_lo2) v(xdut.sel_lo3) v(xdut.sel_lo4) i(vvddd) i(vvdda) i(vrh) i(vrl) v(vdda)
