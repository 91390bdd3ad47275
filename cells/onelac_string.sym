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
L 4 -80 750 80 750 {}
L 4 -80 -10 -80 750 {}
L 4 80 -10 80 750 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vrefh dir=inout}
T {vrefh} -75 4 0 0 0.15 0.15 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vrefl dir=inout}
T {vrefl} -75 24 0 0 0.15 0.15 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pd dir=in}
T {pd} -75 44 0 0 0.15 0.15 {}
L 7 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=tap0 dir=out}
T {tap0} 75 64 0 1 0.15 0.15 {}
L 7 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=tap1 dir=out}
T {tap1} 75 84 0 1 0.15 0.15 {}
L 7 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=tap2 dir=out}
T {tap2} 75 104 0 1 0.15 0.15 {}
L 7 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=tap3 dir=out}
T {tap3} 75 124 0 1 0.15 0.15 {}
L 7 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=tap4 dir=out}
T {tap4} 75 144 0 1 0.15 0.15 {}
L 7 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=tap5 dir=out}
T {tap5} 75 164 0 1 0.15 0.15 {}
L 7 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=tap6 dir=out}
T {tap6} 75 184 0 1 0.15 0.15 {}
L 7 80 210 100 210 {}
B 5 97.5 207.5 102.5 212.5 {name=tap7 dir=out}
T {tap7} 75 204 0 1 0.15 0.15 {}
L 7 80 230 100 230 {}
B 5 97.5 227.5 102.5 232.5 {name=tap8 dir=out}
T {tap8} 75 224 0 1 0.15 0.15 {}
L 7 80 250 100 250 {}
B 5 97.5 247.5 102.5 252.5 {name=tap9 dir=out}
T {tap9} 75 244 0 1 0.15 0.15 {}
L 7 80 270 100 270 {}
B 5 97.5 267.5 102.5 272.5 {name=tap10 dir=out}
T {tap10} 75 264 0 1 0.15 0.15 {}
L 7 80 290 100 290 {}
B 5 97.5 287.5 102.5 292.5 {name=tap11 dir=out}
T {tap11} 75 284 0 1 0.15 0.15 {}
L 7 80 310 100 310 {}
B 5 97.5 307.5 102.5 312.5 {name=tap12 dir=out}
T {tap12} 75 304 0 1 0.15 0.15 {}
L 7 80 330 100 330 {}
B 5 97.5 327.5 102.5 332.5 {name=tap13 dir=out}
T {tap13} 75 324 0 1 0.15 0.15 {}
L 7 80 350 100 350 {}
B 5 97.5 347.5 102.5 352.5 {name=tap14 dir=out}
T {tap14} 75 344 0 1 0.15 0.15 {}
L 7 80 370 100 370 {}
B 5 97.5 367.5 102.5 372.5 {name=tap15 dir=out}
T {tap15} 75 364 0 1 0.15 0.15 {}
L 7 80 390 100 390 {}
B 5 97.5 387.5 102.5 392.5 {name=tap16 dir=out}
T {tap16} 75 384 0 1 0.15 0.15 {}
L 7 80 410 100 410 {}
B 5 97.5 407.5 102.5 412.5 {name=tap17 dir=out}
T {tap17} 75 404 0 1 0.15 0.15 {}
L 7 80 430 100 430 {}
B 5 97.5 427.5 102.5 432.5 {name=tap18 dir=out}
T {tap18} 75 424 0 1 0.15 0.15 {}
L 7 80 450 100 450 {}
B 5 97.5 447.5 102.5 452.5 {name=tap19 dir=out}
T {tap19} 75 444 0 1 0.15 0.15 {}
L 7 80 470 100 470 {}
B 5 97.5 467.5 102.5 472.5 {name=tap20 dir=out}
T {tap20} 75 464 0 1 0.15 0.15 {}
L 7 80 490 100 490 {}
B 5 97.5 487.5 102.5 492.5 {name=tap21 dir=out}
T {tap21} 75 484 0 1 0.15 0.15 {}
L 7 80 510 100 510 {}
B 5 97.5 507.5 102.5 512.5 {name=tap22 dir=out}
T {tap22} 75 504 0 1 0.15 0.15 {}
L 7 80 530 100 530 {}
B 5 97.5 527.5 102.5 532.5 {name=tap23 dir=out}
T {tap23} 75 524 0 1 0.15 0.15 {}
L 7 80 550 100 550 {}
B 5 97.5 547.5 102.5 552.5 {name=tap24 dir=out}
T {tap24} 75 544 0 1 0.15 0.15 {}
L 7 80 570 100 570 {}
B 5 97.5 567.5 102.5 572.5 {name=tap25 dir=out}
T {tap25} 75 564 0 1 0.15 0.15 {}
L 7 80 590 100 590 {}
B 5 97.5 587.5 102.5 592.5 {name=tap26 dir=out}
T {tap26} 75 584 0 1 0.15 0.15 {}
L 7 80 610 100 610 {}
B 5 97.5 607.5 102.5 612.5 {name=tap27 dir=out}
T {tap27} 75 604 0 1 0.15 0.15 {}
L 7 80 630 100 630 {}
B 5 97.5 627.5 102.5 632.5 {name=tap28 dir=out}
T {tap28} 75 624 0 1 0.15 0.15 {}
L 7 80 650 100 650 {}
B 5 97.5 647.5 102.5 652.5 {name=tap29 dir=out}
T {tap29} 75 644 0 1 0.15 0.15 {}
L 7 80 670 100 670 {}
B 5 97.5 667.5 102.5 672.5 {name=tap30 dir=out}
T {tap30} 75 664 0 1 0.15 0.15 {}
L 7 80 690 100 690 {}
B 5 97.5 687.5 102.5 692.5 {name=tap31 dir=out}
T {tap31} 75 684 0 1 0.15 0.15 {}
L 7 -100 710 -80 710 {}
B 5 -102.5 707.5 -97.5 712.5 {name=vdda dir=inout}
T {vdda} -75 704 0 0 0.15 0.15 {}
L 7 -100 730 -80 730 {}
B 5 -102.5 727.5 -97.5 732.5 {name=vssa dir=inout}
T {vssa} -75 724 0 0 0.15 0.15 {}
