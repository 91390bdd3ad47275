* ONELAC clockless variant, mixed level
.include "$ROOT/spice/onelac_clockless.spice"
.include "$ROOT/build/hctrl/onelac_hctrl_mixed.spice"

* The same core, its control the synthesised netlist in Icarus with the
* Liberty delays of the corner that the parameter liberty names
.subckt onelac_clockless_mixed vin vrefh vrefl rst_n pd ev_ack ev_req ev_up ev_level0 ev_level1 ev_level2
+ ev_level3 ev_level4 ev_lost armed vdda vddd vssa
xcore vin vrefh vrefl pd_ana sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4
+ en_up en_dn start wake_start step watch offer release_req inc dec done wake_done grant_step grant_watch
+ grant_offer grant_release vdda vddd vssa onelac_clockless_core
xctrl rst_n pd inc dec done wake_done ev_ack grant_step grant_watch grant_offer grant_release pd_ana en_up_logic
+ en_dn_logic start wake_start step_logic watch_logic offer_logic release_logic sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_lo0 sel_lo1 sel_lo2
+ sel_lo3 sel_lo4 ev_req ev_up ev_level0 ev_level1 ev_level2 ev_level3 ev_level4 ev_lost armed vddd vssa
+ onelac_hctrl_mixed

* Add noise to the requests of the latch and both mutexes, 1 mV rms a
* request (the kT/C of a 4 fF node) as four tones with their phases spread
* across the requests, so that two bridges switching at one instant leave no
* exact tie. Only the difference of two requests at a tie matters, so the
* tones lie at a few MHz. Tones across the node's 4 GHz bandwidth held the
* solver to picosecond steps.
vnenup1 en_up_logic en_up_1 dc 0 sin(0 0.707m 1.1meg 0 0 0)
vnenup2 en_up_1 en_up_2 dc 0 sin(0 0.707m 2.9meg 0 0 45)
vnenup3 en_up_2 en_up_3 dc 0 sin(0 0.707m 4.7meg 0 0 90)
vnenup4 en_up_3 en_up dc 0 sin(0 0.707m 6.3meg 0 0 135)
vnendn1 en_dn_logic en_dn_1 dc 0 sin(0 0.707m 1.1meg 0 0 180)
vnendn2 en_dn_1 en_dn_2 dc 0 sin(0 0.707m 2.9meg 0 0 225)
vnendn3 en_dn_2 en_dn_3 dc 0 sin(0 0.707m 4.7meg 0 0 270)
vnendn4 en_dn_3 en_dn dc 0 sin(0 0.707m 6.3meg 0 0 315)
vnstep1 step_logic step_1 dc 0 sin(0 0.707m 1.1meg 0 0 30)
vnstep2 step_1 step_2 dc 0 sin(0 0.707m 2.9meg 0 0 75)
vnstep3 step_2 step_3 dc 0 sin(0 0.707m 4.7meg 0 0 120)
vnstep4 step_3 step dc 0 sin(0 0.707m 6.3meg 0 0 165)
vnwatch1 watch_logic watch_1 dc 0 sin(0 0.707m 1.1meg 0 0 210)
vnwatch2 watch_1 watch_2 dc 0 sin(0 0.707m 2.9meg 0 0 255)
vnwatch3 watch_2 watch_3 dc 0 sin(0 0.707m 4.7meg 0 0 300)
vnwatch4 watch_3 watch dc 0 sin(0 0.707m 6.3meg 0 0 345)
vnoffer1 offer_logic offer_1 dc 0 sin(0 0.707m 1.1meg 0 0 60)
vnoffer2 offer_1 offer_2 dc 0 sin(0 0.707m 2.9meg 0 0 105)
vnoffer3 offer_2 offer_3 dc 0 sin(0 0.707m 4.7meg 0 0 150)
vnoffer4 offer_3 offer dc 0 sin(0 0.707m 6.3meg 0 0 195)
vnrel1 release_logic release_1 dc 0 sin(0 0.707m 1.1meg 0 0 240)
vnrel2 release_1 release_2 dc 0 sin(0 0.707m 2.9meg 0 0 285)
vnrel3 release_2 release_3 dc 0 sin(0 0.707m 4.7meg 0 0 330)
vnrel4 release_3 release_req dc 0 sin(0 0.707m 6.3meg 0 0 15)
.ends onelac_clockless_mixed
