v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback, wide:
sets tau} 30 -305 0 0 0.2 0.2 {}
T {feedback} 30 -125 0 0 0.2 0.2 {}
T {request,
only releases} 150 -305 0 0 0.2 0.2 {}
T {request switch,
wide, low degeneration} 150 -45 0 0 0.2 0.2 {}
T {feedback, wide:
sets tau} 350 -305 0 0 0.2 0.2 {}
T {feedback} 350 -125 0 0 0.2 0.2 {}
T {request,
only releases} 470 -305 0 0 0.2 0.2 {}
T {request switch,
wide, low degeneration} 470 -45 0 0 0.2 0.2 {}
T {filter: on only when
o2 - o1 > |Vtp|,
small load on o1, o2} 670 -305 0 0 0.2 0.2 {}
T {holds y1 low,
minimum} 670 -55 0 0 0.2 0.2 {}
T {filter, as MPF1} 870 -305 0 0 0.2 0.2 {}
T {holds y2 low,
minimum} 870 -55 0 0 0.2 0.2 {}
T {minimum, small
load on the filter} 1070 -305 0 0 0.2 0.2 {}
T {drives one
kit cell input} 1230 -305 0 0 0.2 0.2 {}
T {as MP1} 1390 -305 0 0 0.2 0.2 {}
T {as MP2} 1550 -305 0 0 0.2 0.2 {}
T {Seitz mutual exclusion with metastability filter} -140 -570 0 0 0.4 0.4 {}
N 20 -450 20 -300 {}
N 20 -270 20 -240 {}
N -20 -300 -20 -120 {}
N 20 -120 50 -120 {}
N 20 -90 140 -90 {}
N 140 -90 140 -70 {}
N 20 -240 20 -150 {}
N 140 -450 140 -300 {}
N 140 -270 140 -240 {}
N 100 -300 100 -40 {}
N 140 -40 140 120 {}
N 20 -240 180 -240 {}
N 340 -450 340 -300 {}
N 340 -270 340 -240 {}
N 300 -300 300 -120 {}
N 340 -120 370 -120 {}
N 340 -90 460 -90 {}
N 460 -90 460 -70 {}
N 340 -240 340 -150 {}
N 460 -450 460 -300 {}
N 460 -270 460 -240 {}
N 420 -300 420 -40 {}
N 460 -40 460 120 {}
N 340 -240 500 -240 {}
N 660 -300 680 -300 {}
N 660 -330 700 -330 {}
N 660 -50 660 120 {}
N 660 -270 660 -80 {}
N 620 -300 620 -50 {}
N 660 -175 730 -175 {}
N 860 -300 880 -300 {}
N 860 -330 900 -330 {}
N 860 -50 860 120 {}
N 860 -270 860 -80 {}
N 820 -300 820 -50 {}
N 860 -175 930 -175 {}
N 1060 -450 1060 -300 {}
N 1060 -50 1060 120 {}
N 1060 -270 1060 -80 {}
N 1020 -300 1020 -50 {}
N 1060 -175 1100 -175 {}
N 1220 -450 1220 -300 {}
N 1220 -50 1220 120 {}
N 1220 -270 1220 -80 {}
N 1180 -300 1180 -50 {}
N 1220 -175 1260 -175 {}
N 1380 -450 1380 -300 {}
N 1380 -50 1380 120 {}
N 1380 -270 1380 -80 {}
N 1340 -300 1340 -50 {}
N 1380 -175 1420 -175 {}
N 1540 -450 1540 -300 {}
N 1540 -50 1540 120 {}
N 1540 -270 1540 -80 {}
N 1500 -300 1500 -50 {}
N 1540 -175 1580 -175 {}
N -140 -450 1700 -450 {}
N -140 120 1700 120 {}
N 100 -40 100 200 {}
N -140 200 100 200 {}
N 420 -40 420 230 {}
N -140 230 420 230 {}
N 180 -240 180 260 {}
N 300 -120 300 260 {}
N 620 -50 620 260 {}
N 900 -330 900 260 {}
N 180 260 900 260 {}
N -20 -120 -20 290 {}
N 500 -240 500 290 {}
N 700 -330 700 290 {}
N 820 -50 820 290 {}
N -20 290 820 290 {}
N 730 -175 730 320 {}
N 1020 -50 1020 320 {}
N 730 320 1020 320 {}
N 930 -175 930 350 {}
N 1340 -50 1340 350 {}
N 930 350 1340 350 {}
N 1100 -175 1100 380 {}
N 1180 -50 1180 380 {}
N 1100 380 1180 380 {}
N 1420 -175 1420 410 {}
N 1500 -50 1500 410 {}
N 1420 410 1500 410 {}
N 1260 -175 1260 440 {}
N 1260 440 1700 440 {}
N 1580 -175 1580 470 {}
N 1580 470 1700 470 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 50 -120 0 0 {name=l1 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 80 -90 0 0 {name=l2 sig_type=std_logic lab=sa}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -300 0 0 {name=MPA2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -40 0 0 {name=MNA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -120 0 0 {name=MNB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -120 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 400 -90 0 0 {name=l4 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=MPB2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -40 0 0 {name=MNB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=MPF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -50 0 0 {name=MNF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l5 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -300 0 0 {name=MPF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -50 0 0 {name=MNF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l6 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -50 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MN2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -300 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -50 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -300 0 0 {name=MP4 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -50 0 0 {name=MN4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} -140 -450 0 1 {name=p1 lab=vddd}
C {iopin.sym} -140 120 0 1 {name=p2 lab=vssa}
C {ipin.sym} -140 200 0 0 {name=p3 lab=r1}
C {ipin.sym} -140 230 0 0 {name=p4 lab=r2}
C {lab_wire.sym} 185 260 0 0 {name=l7 sig_type=std_logic lab=o1}
C {lab_wire.sym} -15 290 0 0 {name=l8 sig_type=std_logic lab=o2}
C {lab_wire.sym} 735 320 0 0 {name=l9 sig_type=std_logic lab=y1}
C {lab_wire.sym} 935 350 0 0 {name=l10 sig_type=std_logic lab=y2}
C {lab_wire.sym} 1105 380 0 0 {name=l11 sig_type=std_logic lab=g1b}
C {lab_wire.sym} 1425 410 0 0 {name=l12 sig_type=std_logic lab=g2b}
C {opin.sym} 1700 440 0 0 {name=p5 lab=g1}
C {opin.sym} 1700 470 0 0 {name=p6 lab=g2}
