* ONELAC clockless variant
.include "$ROOT/spice/onelac_analog.spice"
.include "$ROOT/build/hctrl/onelac_hctrl.spice"
.include "$ROOT/build/netlist/onelac_latch.spice"
.include "$ROOT/build/netlist/onelac_mutex.spice"
.include "$ROOT/build/netlist/onelac_delay.spice"

.subckt onelac_clockless vin vrefh vrefl rst_n pd ev_ack ev_req ev_up ev_level0 ev_level1 ev_level2 ev_level3
+ ev_level4 ev_lost armed vdda vddd vssa

* analog core, its selects straight from the control
xana vin vrefh vrefl pd_ana sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4
+ up dn ibias pda vdda vddd vssa onelac_analog

* decision latch
xlatch up dn en_up en_dn inc dec vddd vssa onelac_latch

* loop delay, and the wake timer on the same bias line
xdelay start done ibias pda vdda vddd vssa onelac_delay
xwake wake_start wake_done ibias pda vdda vddd vssa onelac_delay

* a step against a quiet watch, an offer against the host's release
xmstep step watch grant_step grant_watch vddd vssa onelac_mutex
xmoffer offer release_req grant_offer grant_release vddd vssa onelac_mutex

xctrl rst_n pd inc dec done wake_done ev_ack grant_step grant_watch grant_offer grant_release pd_ana en_up en_dn
+ start wake_start step watch offer release_req sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_lo0 sel_lo1 sel_lo2
+ sel_lo3 sel_lo4 ev_req ev_up ev_level0 ev_level1 ev_level2 ev_level3 ev_level4 ev_lost armed vddd vssa
+ onelac_hctrl

* wire loads, estimated
xcup up vssa cparasitic C=5f
xcdn dn vssa cparasitic C=5f
.ends onelac_clockless
