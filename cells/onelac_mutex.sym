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
L 4 -80 90 80 90 {}
L 4 -80 -10 -80 90 {}
L 4 80 -10 80 90 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=r1 dir=in}
T {r1} -75 4 0 0 0.15 0.15 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=r2 dir=in}
T {r2} -75 24 0 0 0.15 0.15 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=g1 dir=out}
T {g1} 75 4 0 1 0.15 0.15 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=g2 dir=out}
T {g2} 75 24 0 1 0.15 0.15 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vddd dir=inout}
T {vddd} -75 44 0 0 0.15 0.15 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vssa dir=inout}
T {vssa} -75 64 0 0 0.15 0.15 {}
