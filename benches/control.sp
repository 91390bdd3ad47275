Handshake control alone: kit transistor cells against the annotated netlist
.param vdd=1.2 vddd=1.2 liberty=1
.include sg13g2_stdcell.spice
.include "$ROOT/build/hctrl/onelac_hctrl.spice"
.include "$ROOT/build/hctrl/onelac_hctrl_mixed.spice"

* Matched delay stand-in of kit cells and devices: the ramp charges through a
* high-ohmic poly resistor into a MIM capacitor and trips a kit buffer, so D is
* about 10 ns in place of the cell's 240 ns. The solver takes steps of tens of
* ps for the whole ramp, so a shorter D is a shorter run; the intervals that the
* post compares are all shorter than 5 ns. The input is the delay cell's own
* start inverter, 0.9 um of gate, which flow/hctrl_loads.tcl assumes, and its
* output serves the host too, so that start carries no other load.
.subckt control_delay start done startb vddd vssa
xstartp startb start vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xstartn startb start vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrive drive startb vddd vssa sg13g2_inv_1
xres drive ramp vssa rhigh w=0.5u l=24u m=1 b=0
xcap ramp vssa cap_cmim w=10u l=10u m=1
xclear ramp startb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xtrip trip ramp vddd vssa sg13g2_buf_1
xdone done trip start_copy vddd vssa sg13g2_and2_1
xcopy start_copy startb vddd vssa sg13g2_inv_1
.ends control_delay

* Everything around one copy of the control: drives, decision latch, the two
* mutexes, the two delays, the host and the loads of flow/hctrl_loads.tcl
.subckt control_rig updrive dndrive rstdrive pddrive waitdrive rst_n pd inc dec done wake_done ev_ack
+ grant_step grant_watch grant_offer grant_release pd_ana en_up en_dn start wake_start step watch offer
+ release_req sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 ev_req ev_up
+ ev_level0 ev_level1 ev_level2 ev_level3 ev_level4 ev_lost armed vddd vssa

* drives of the bench through kit buffers
xbrst rst_n rstdrive vddd vssa sg13g2_buf_1
xbpd pd pddrive vddd vssa sg13g2_buf_1
xbup upbuf updrive vddd vssa sg13g2_buf_1
xbdn dnbuf dndrive vddd vssa sg13g2_buf_1
xbwait wait waitdrive vddd vssa sg13g2_buf_1

* decision latch, and the comparators' wires as the core has them
xlatch upbuf dnbuf en_up en_dn inc dec vddd vssa onelac_latch
xcup upbuf vssa cparasitic C=5f
xcdn dnbuf vssa cparasitic C=5f

* a step against a quiet watch, an offer against the host's release
xmstep step watch grant_step grant_watch vddd vssa onelac_mutex
xmoffer offer release_req grant_offer grant_release vddd vssa onelac_mutex

* loop delay and wake timer
xdelay start done startb vddd vssa control_delay
xwake wake_start wake_done wake_startb vddd vssa control_delay

* Host: each request is acknowledged two delay cells after it rises. While
* wait is high, a request is held until the next step's start, which a kit
* flip-flop notes, so that the release reaches the offer mutex just ahead of
* that step's offer. The acknowledge falls two delay cells after the request.
xhreq req_buf ev_req vddd vssa sg13g2_buf_1
xhreqn req_n ev_req vddd vssa sg13g2_inv_1
xhreq1 req_late1 req_buf vddd vssa sg13g2_dlygate4sd3_1
xhreq2 req_late req_late1 vddd vssa sg13g2_dlygate4sd3_1
xhwait wait_n wait vddd vssa sg13g2_inv_1
xhstart start_copy startb vddd vssa sg13g2_inv_1
xhtie host_on vddd vssa sg13g2_tiehi
xhnext next start_copy req_late host_on vddd vssa sg13g2_dfrbpq_1
xhgate ack_n wait_n next req_late vddd vssa sg13g2_o21ai_1
xhinv ack_mid ack_n vddd vssa sg13g2_inv_1
xhack ev_ack ack_mid vddd vssa sg13g2_buf_1

* wires of the control's outputs, as flow/hctrl_loads.tcl estimates them
xcenup en_up vssa cparasitic C=3f
xcendn en_dn vssa cparasitic C=3f
xcstart start vssa cparasitic C=3f
xcwake wake_start vssa cparasitic C=3f
xcstep step vssa cparasitic C=3f
xcwatch watch vssa cparasitic C=3f
xcoffer offer vssa cparasitic C=3f
xcrelease release_req vssa cparasitic C=3f
xcreq ev_req vssa cparasitic C=10f

* Load each output that goes nowhere here with a kit gate of about the input
* capacitance that flow/hctrl_loads.tcl assumes, on its wire: a buffer (2.3 fF)
* for the tree select inverter, an inverter (2.9 fF) for the level shifter,
* and for each host input a buffer on a wire, 10 fF in all
xlshi0 load_hi0 sel_hi0 vddd vssa sg13g2_buf_1
xlshi1 load_hi1 sel_hi1 vddd vssa sg13g2_buf_1
xlshi2 load_hi2 sel_hi2 vddd vssa sg13g2_buf_1
xlshi3 load_hi3 sel_hi3 vddd vssa sg13g2_buf_1
xlshi4 load_hi4 sel_hi4 vddd vssa sg13g2_buf_1
xlslo0 load_lo0 sel_lo0 vddd vssa sg13g2_buf_1
xlslo1 load_lo1 sel_lo1 vddd vssa sg13g2_buf_1
xlslo2 load_lo2 sel_lo2 vddd vssa sg13g2_buf_1
xlslo3 load_lo3 sel_lo3 vddd vssa sg13g2_buf_1
xlslo4 load_lo4 sel_lo4 vddd vssa sg13g2_buf_1
xcshi0 sel_hi0 vssa cparasitic C=10f
xcshi1 sel_hi1 vssa cparasitic C=10f
xcshi2 sel_hi2 vssa cparasitic C=10f
xcshi3 sel_hi3 vssa cparasitic C=10f
xcshi4 sel_hi4 vssa cparasitic C=10f
xcslo0 sel_lo0 vssa cparasitic C=10f
xcslo1 sel_lo1 vssa cparasitic C=10f
xcslo2 sel_lo2 vssa cparasitic C=10f
xcslo3 sel_lo3 vssa cparasitic C=10f
xcslo4 sel_lo4 vssa cparasitic C=10f
xlpdana load_pdana pd_ana vddd vssa sg13g2_inv_1
xcpdana pd_ana vssa cparasitic C=3f
xlup load_up ev_up vddd vssa sg13g2_buf_1
xllost load_lost ev_lost vddd vssa sg13g2_buf_1
xlarmed load_armed armed vddd vssa sg13g2_buf_1
xllevel0 load_level0 ev_level0 vddd vssa sg13g2_buf_1
xllevel1 load_level1 ev_level1 vddd vssa sg13g2_buf_1
xllevel2 load_level2 ev_level2 vddd vssa sg13g2_buf_1
xllevel3 load_level3 ev_level3 vddd vssa sg13g2_buf_1
xllevel4 load_level4 ev_level4 vddd vssa sg13g2_buf_1
xcup_ev ev_up vssa cparasitic C=7.7f
xclost ev_lost vssa cparasitic C=7.7f
xcarmed armed vssa cparasitic C=7.7f
xclevel0 ev_level0 vssa cparasitic C=7.7f
xclevel1 ev_level1 vssa cparasitic C=7.7f
xclevel2 ev_level2 vssa cparasitic C=7.7f
xclevel3 ev_level3 vssa cparasitic C=7.7f
xclevel4 ev_level4 vssa cparasitic C=7.7f
.ends control_rig

* supply
vvddd vddd 0 {vddd}

* Stimulus, shared by both copies: reset, power-down released, then three
* steps 40 ns apart once both copies have armed: up to 17,
* down to 16 and up to 17 again, which give every interval that the post
* compares. The host waits from before step 2 until after step 3, so that step
* 3's offer meets the release of step 2's event. Each comparator pulse lasts
* 5 ns, less than a loop cycle, so the latch takes it once.
.param edge=50p width=5n t_first=130n t_step=40n
.param t1={t_first} t2={t1 + t_step} t3={t2 + t_step}
vrst rstdrive 0 pwl(0 0 10n 0 {10n + edge} {vddd})
vpd pddrive 0 pwl(0 {vddd} 20n {vddd} {20n + edge} 0)
vup updrive 0 pwl(0 0
+ {t1} 0 {t1 + edge} {vddd} {t1 + width} {vddd} {t1 + width + edge} 0
+ {t3} 0 {t3 + edge} {vddd} {t3 + width} {vddd} {t3 + width + edge} 0)
vdn dndrive 0 pwl(0 0
+ {t2} 0 {t2 + edge} {vddd} {t2 + width} {vddd} {t2 + width + edge} 0)
vwait waitdrive 0 pwl(0 0 {t2 - 20n} 0 {t2 - 20n + edge} {vddd} {t3 + 40n} {vddd} {t3 + 40n + edge} 0)

* copy T, the control as the kit's transistor cells
xrt updrive dndrive rstdrive pddrive waitdrive t_rst_n t_pd t_inc t_dec t_done t_wake_done t_ev_ack t_grant_step
+ t_grant_watch t_grant_offer t_grant_release t_pd_ana t_en_up t_en_dn t_start t_wake_start t_step t_watch t_offer
+ t_release_req t_sel_hi0 t_sel_hi1 t_sel_hi2 t_sel_hi3 t_sel_hi4 t_sel_lo0 t_sel_lo1 t_sel_lo2 t_sel_lo3 t_sel_lo4
+ t_ev_req t_ev_up t_ev_level0 t_ev_level1 t_ev_level2 t_ev_level3 t_ev_level4 t_ev_lost t_armed vddd 0 control_rig
xt t_rst_n t_pd t_inc t_dec t_done t_wake_done t_ev_ack t_grant_step t_grant_watch t_grant_offer t_grant_release
+ t_pd_ana t_en_up t_en_dn t_start t_wake_start t_step t_watch t_offer t_release_req t_sel_hi0 t_sel_hi1 t_sel_hi2
+ t_sel_hi3 t_sel_hi4 t_sel_lo0 t_sel_lo1 t_sel_lo2 t_sel_lo3 t_sel_lo4 t_ev_req t_ev_up t_ev_level0 t_ev_level1
+ t_ev_level2 t_ev_level3 t_ev_level4 t_ev_lost t_armed vddd 0 onelac_hctrl

* copy M, the annotated netlist in Icarus with the Liberty that liberty names
xrm updrive dndrive rstdrive pddrive waitdrive m_rst_n m_pd m_inc m_dec m_done m_wake_done m_ev_ack m_grant_step
+ m_grant_watch m_grant_offer m_grant_release m_pd_ana m_en_up m_en_dn m_start m_wake_start m_step m_watch m_offer
+ m_release_req m_sel_hi0 m_sel_hi1 m_sel_hi2 m_sel_hi3 m_sel_hi4 m_sel_lo0 m_sel_lo1 m_sel_lo2 m_sel_lo3 m_sel_lo4
+ m_ev_req m_ev_up m_ev_level0 m_ev_level1 m_ev_level2 m_ev_level3 m_ev_level4 m_ev_lost m_armed vddd 0 control_rig
xm m_rst_n m_pd m_inc m_dec m_done m_wake_done m_ev_ack m_grant_step m_grant_watch m_grant_offer m_grant_release
+ m_pd_ana m_en_up m_en_dn m_start m_wake_start m_step m_watch m_offer m_release_req m_sel_hi0 m_sel_hi1 m_sel_hi2
+ m_sel_hi3 m_sel_hi4 m_sel_lo0 m_sel_lo1 m_sel_lo2 m_sel_lo3 m_sel_lo4 m_ev_req m_ev_up m_ev_level0 m_ev_level1
+ m_ev_level2 m_ev_level3 m_ev_level4 m_ev_lost m_armed vddd 0 onelac_hctrl_mixed

.control
set num_threads=1
set filetype=binary

* The shunt keeps the floating nodes of off stacks defined
option rshunt=1e10
save v(vddd) v(xm.timing_fault) v(xrt.upbuf) v(xrt.dnbuf) v(xrm.upbuf) v(xrm.dnbuf)
save v(t_inc) v(t_dec) v(t_step) v(t_grant_step) v(t_start) v(t_done) v(t_en_up) v(t_en_dn) v(t_offer)
save v(t_grant_offer) v(t_release_req) v(t_grant_release) v(t_ev_req) v(t_ev_ack) v(t_armed) v(t_ev_up) v(t_ev_lost)
save v(t_sel_hi0) v(t_sel_hi1) v(t_sel_hi2) v(t_sel_hi3) v(t_sel_hi4) v(t_sel_lo0) v(t_sel_lo1) v(t_sel_lo2) v(t_sel_lo3) v(t_sel_lo4)
save v(t_ev_level0) v(t_ev_level1) v(t_ev_level2) v(t_ev_level3) v(t_ev_level4)
save v(m_inc) v(m_dec) v(m_step) v(m_grant_step) v(m_start) v(m_done) v(m_en_up) v(m_en_dn) v(m_offer)
save v(m_grant_offer) v(m_release_req) v(m_grant_release) v(m_ev_req) v(m_ev_ack) v(m_armed) v(m_ev_up) v(m_ev_lost)
save v(m_sel_hi0) v(m_sel_hi1) v(m_sel_hi2) v(m_sel_hi3) v(m_sel_hi4) v(m_sel_lo0) v(m_sel_lo1) v(m_sel_lo2) v(m_sel_lo3) v(m_sel_lo4)
save v(m_ev_level0) v(m_ev_level1) v(m_ev_level2) v(m_ev_level3) v(m_ev_level4)
save v(t_rst_n) v(t_pd) v(t_wake_done) v(t_grant_watch) v(m_rst_n) v(m_pd) v(m_wake_done) v(m_grant_watch)
tran 10p 270n 0 1n
write control.raw
rusage time
.endc
.end
