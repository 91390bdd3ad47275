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
L 4 -80 830 80 830 {}
L 4 -80 -10 -80 830 {}
L 4 80 -10 80 830 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=in0 dir=in}
T {in0} -75 4 0 0 0.15 0.15 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=in1 dir=in}
T {in1} -75 24 0 0 0.15 0.15 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=in2 dir=in}
T {in2} -75 44 0 0 0.15 0.15 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=in3 dir=in}
T {in3} -75 64 0 0 0.15 0.15 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=in4 dir=in}
T {in4} -75 84 0 0 0.15 0.15 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=in5 dir=in}
T {in5} -75 104 0 0 0.15 0.15 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=in6 dir=in}
T {in6} -75 124 0 0 0.15 0.15 {}
L 7 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=in7 dir=in}
T {in7} -75 144 0 0 0.15 0.15 {}
L 7 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=in8 dir=in}
T {in8} -75 164 0 0 0.15 0.15 {}
L 7 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=in9 dir=in}
T {in9} -75 184 0 0 0.15 0.15 {}
L 7 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=in10 dir=in}
T {in10} -75 204 0 0 0.15 0.15 {}
L 7 -100 230 -80 230 {}
B 5 -102.5 227.5 -97.5 232.5 {name=in11 dir=in}
T {in11} -75 224 0 0 0.15 0.15 {}
L 7 -100 250 -80 250 {}
B 5 -102.5 247.5 -97.5 252.5 {name=in12 dir=in}
T {in12} -75 244 0 0 0.15 0.15 {}
L 7 -100 270 -80 270 {}
B 5 -102.5 267.5 -97.5 272.5 {name=in13 dir=in}
T {in13} -75 264 0 0 0.15 0.15 {}
L 7 -100 290 -80 290 {}
B 5 -102.5 287.5 -97.5 292.5 {name=in14 dir=in}
T {in14} -75 284 0 0 0.15 0.15 {}
L 7 -100 310 -80 310 {}
B 5 -102.5 307.5 -97.5 312.5 {name=in15 dir=in}
T {in15} -75 304 0 0 0.15 0.15 {}
L 7 -100 330 -80 330 {}
B 5 -102.5 327.5 -97.5 332.5 {name=in16 dir=in}
T {in16} -75 324 0 0 0.15 0.15 {}
L 7 -100 350 -80 350 {}
B 5 -102.5 347.5 -97.5 352.5 {name=in17 dir=in}
T {in17} -75 344 0 0 0.15 0.15 {}
L 7 -100 370 -80 370 {}
B 5 -102.5 367.5 -97.5 372.5 {name=in18 dir=in}
T {in18} -75 364 0 0 0.15 0.15 {}
L 7 -100 390 -80 390 {}
B 5 -102.5 387.5 -97.5 392.5 {name=in19 dir=in}
T {in19} -75 384 0 0 0.15 0.15 {}
L 7 -100 410 -80 410 {}
B 5 -102.5 407.5 -97.5 412.5 {name=in20 dir=in}
T {in20} -75 404 0 0 0.15 0.15 {}
L 7 -100 430 -80 430 {}
B 5 -102.5 427.5 -97.5 432.5 {name=in21 dir=in}
T {in21} -75 424 0 0 0.15 0.15 {}
L 7 -100 450 -80 450 {}
B 5 -102.5 447.5 -97.5 452.5 {name=in22 dir=in}
T {in22} -75 444 0 0 0.15 0.15 {}
L 7 -100 470 -80 470 {}
B 5 -102.5 467.5 -97.5 472.5 {name=in23 dir=in}
T {in23} -75 464 0 0 0.15 0.15 {}
L 7 -100 490 -80 490 {}
B 5 -102.5 487.5 -97.5 492.5 {name=in24 dir=in}
T {in24} -75 484 0 0 0.15 0.15 {}
L 7 -100 510 -80 510 {}
B 5 -102.5 507.5 -97.5 512.5 {name=in25 dir=in}
T {in25} -75 504 0 0 0.15 0.15 {}
L 7 -100 530 -80 530 {}
B 5 -102.5 527.5 -97.5 532.5 {name=in26 dir=in}
T {in26} -75 524 0 0 0.15 0.15 {}
L 7 -100 550 -80 550 {}
B 5 -102.5 547.5 -97.5 552.5 {name=in27 dir=in}
T {in27} -75 544 0 0 0.15 0.15 {}
L 7 -100 570 -80 570 {}
B 5 -102.5 567.5 -97.5 572.5 {name=in28 dir=in}
T {in28} -75 564 0 0 0.15 0.15 {}
L 7 -100 590 -80 590 {}
B 5 -102.5 587.5 -97.5 592.5 {name=in29 dir=in}
T {in29} -75 584 0 0 0.15 0.15 {}
L 7 -100 610 -80 610 {}
B 5 -102.5 607.5 -97.5 612.5 {name=in30 dir=in}
T {in30} -75 604 0 0 0.15 0.15 {}
L 7 -100 630 -80 630 {}
B 5 -102.5 627.5 -97.5 632.5 {name=in31 dir=in}
T {in31} -75 624 0 0 0.15 0.15 {}
L 7 -100 650 -80 650 {}
B 5 -102.5 647.5 -97.5 652.5 {name=sel0 dir=in}
T {sel0} -75 644 0 0 0.15 0.15 {}
L 7 -100 670 -80 670 {}
B 5 -102.5 667.5 -97.5 672.5 {name=sel1 dir=in}
T {sel1} -75 664 0 0 0.15 0.15 {}
L 7 -100 690 -80 690 {}
B 5 -102.5 687.5 -97.5 692.5 {name=sel2 dir=in}
T {sel2} -75 684 0 0 0.15 0.15 {}
L 7 -100 710 -80 710 {}
B 5 -102.5 707.5 -97.5 712.5 {name=sel3 dir=in}
T {sel3} -75 704 0 0 0.15 0.15 {}
L 7 -100 730 -80 730 {}
B 5 -102.5 727.5 -97.5 732.5 {name=sel4 dir=in}
T {sel4} -75 724 0 0 0.15 0.15 {}
L 7 -100 750 -80 750 {}
B 5 -102.5 747.5 -97.5 752.5 {name=pd dir=in}
T {pd} -75 744 0 0 0.15 0.15 {}
L 7 80 770 100 770 {}
B 5 97.5 767.5 102.5 772.5 {name=out dir=out}
T {out} 75 764 0 1 0.15 0.15 {}
L 7 -100 790 -80 790 {}
B 5 -102.5 787.5 -97.5 792.5 {name=vdda dir=inout}
T {vdda} -75 784 0 0 0.15 0.15 {}
L 7 -100 810 -80 810 {}
B 5 -102.5 807.5 -97.5 812.5 {name=vssa dir=inout}
T {vssa} -75 804 0 0 0.15 0.15 {}
