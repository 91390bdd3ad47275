v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
T {onelac_window} -60 -170 0 0 0.3 0.3 {}
T {@name} -60 150 0 0 0.3 0.3 {}
L 7 -140 -100 -120 -100 {}
T {vin} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vin dir=in}
L 7 -140 -60 -120 -60 {}
T {vth_hi} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vth_hi dir=in}
L 7 -140 -20 -120 -20 {}
T {vth_lo} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vth_lo dir=in}
L 7 -140 20 -120 20 {}
T {ibias} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=ibias dir=in}
L 7 -140 60 -120 60 {}
T {pd} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=pd dir=in}
L 7 120 -40 140 -40 {}
T {up} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=up dir=out}
L 7 120 40 140 40 {}
T {dn} 115 34 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=dn dir=out}
L 7 0 -160 0 -140 {}
T {vdda} 5 -138 0 0 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdda dir=inout}
L 7 0 160 0 140 {}
T {vssa} 5 126 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vssa dir=inout}
