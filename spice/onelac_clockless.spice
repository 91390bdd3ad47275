* ONELAC clockless variant
.include "$ROOT/spice/onelac_analog.spice"
.include "$ROOT/build/hctrl/onelac_hctrl.spice"
.include "$ROOT/build/netlist/onelac_latch.spice"
.include "$ROOT/build/netlist/onelac_mutex.spice"
.include "$ROOT/build/netlist/onelac_delay.spice"

* Everything but the handshake control, with the control's pins. The
* mixed-level view in onelac_clockless_mixed.spice uses the same core.
.subckt onelac_clockless_core vin vrefh vrefl pd_ana sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_lo0 sel_lo1
+ sel_lo2 sel_lo3 sel_lo4 en_up en_dn start wake_start step watch offer release_req inc dec done wake_done
+ grant_step grant_watch grant_offer grant_release vdda vddd vssa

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

* wire loads, estimated; the control's timing takes the same wires (flow/hctrl_loads.tcl)
xcup up vssa cparasitic C=5f
xcdn dn vssa cparasitic C=5f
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
xcenup en_up vssa cparasitic C=3f
xcendn en_dn vssa cparasitic C=3f
xcstart start vssa cparasitic C=3f
xcwake wake_start vssa cparasitic C=3f
xcstep step vssa cparasitic C=3f
xcwatch watch vssa cparasitic C=3f
xcoffer offer vssa cparasitic C=3f
xcrelease release_req vssa cparasitic C=3f
xcpdana pd_ana vssa cparasitic C=3f
.ends onelac_clockless_core

* the macro, its control as the kit's transistor cells
.subckt onelac_clockless vin vrefh vrefl rst_n pd ev_ack ev_req ev_up ev_level0 ev_level1 ev_level2 ev_level3
+ ev_level4 ev_lost armed vdda vddd vssa
xcore vin vrefh vrefl pd_ana sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4
+ en_up en_dn start wake_start step watch offer release_req inc dec done wake_done grant_step grant_watch
+ grant_offer grant_release vdda vddd vssa onelac_clockless_core
xctrl rst_n pd inc dec done wake_done ev_ack grant_step grant_watch grant_offer grant_release pd_ana en_up en_dn
+ start wake_start step watch offer release_req sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_lo0 sel_lo1 sel_lo2
+ sel_lo3 sel_lo4 ev_req ev_up ev_level0 ev_level1 ev_level2 ev_level3 ev_level4 ev_lost armed vddd vssa
+ onelac_hctrl
.ends onelac_clockless
