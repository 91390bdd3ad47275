* ONELAC analog core
.include "$ROOT/build/netlist/onelac_string.spice"
.include "$ROOT/build/netlist/onelac_tree.spice"
.include "$ROOT/build/netlist/onelac_bias.spice"
.include "$ROOT/build/netlist/onelac_window.spice"
.include "$ROOT/build/netlist/onelac_pdshift.spice"

* ibias and pda are brought out for the matched delay of the clockless variant
.subckt onelac_analog vin vrefh vrefl pd sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 up dn ibias pda vdda vddd vssa

* power-down request shifted from vddd to vdda
xshift pd pda vddd vdda vssa onelac_pdshift

* string, whose top tap is vrefh itself
xstring vrefh vrefl pda tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vdda vssa onelac_string

* upper tree on tap1..tap32, lower tree on tap0..tap31
xtree_hi tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vrefh
+ sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 pda vth_hi vdda vssa onelac_tree
xtree_lo tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 pda vth_lo vdda vssa onelac_tree

xbias pda ibias vdda vssa onelac_bias
* wire loads, estimated
xcvin vin vssa cparasitic C=20f
xcvthhi vth_hi vssa cparasitic C=20f
xcvthlo vth_lo vssa cparasitic C=20f
xcibias ibias vssa cparasitic C=10f
xcpda pda vssa cparasitic C=10f

xwindow vin vth_hi vth_lo ibias pda up dn vdda vssa onelac_window
.ends onelac_analog
