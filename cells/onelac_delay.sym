v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 150 80 150 {}
L 4 -80 -10 -80 150 {}
L 4 80 -10 80 150 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=start dir=in}
T {start} -75 4 0 0 0.15 0.15 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=done dir=out}
T {done} 75 4 0 1 0.15 0.15 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ibias dir=in}
T {ibias} -75 24 0 0 0.15 0.15 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pd dir=in}
T {pd} -75 44 0 0 0.15 0.15 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vdda dir=inout}
T {vdda} -75 84 0 0 0.15 0.15 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vddd dir=inout}
T {vddd} -75 104 0 0 0.15 0.15 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vssa dir=inout}
T {vssa} -75 124 0 0 0.15 0.15 {}
