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

* Decouple each reference with three 67 x 67 um kit MIM capacitors, 20.2 pF and
* 13467 um2 a pin, 26934 um2 for both. A select edge draws up to 33 fC from a
* reference within a nanosecond, a 10.8 mV dip on vrefl through its 200 Ohm
* feed. 20 pF holds that to about 1.1 mV, so that the edges of two channels on
* the same pins together move a threshold by less than the quarter LSB at which
* the other channel is parked.
xcrefh0 vrefh vssa cap_cmim w=67u l=67u m=1
xcrefh1 vrefh vssa cap_cmim w=67u l=67u m=1
xcrefh2 vrefh vssa cap_cmim w=67u l=67u m=1
xcrefl0 vrefl vssa cap_cmim w=67u l=67u m=1
xcrefl1 vrefl vssa cap_cmim w=67u l=67u m=1
xcrefl2 vrefl vssa cap_cmim w=67u l=67u m=1
.ends onelac_analog
