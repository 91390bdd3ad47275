v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vrefh}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=vrefl}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -880 0 0 {name=p4 lab=tap0}
C {opin.sym} -400 -840 0 0 {name=p5 lab=tap1}
C {opin.sym} -400 -800 0 0 {name=p6 lab=tap2}
C {opin.sym} -400 -760 0 0 {name=p7 lab=tap3}
C {opin.sym} -400 -720 0 0 {name=p8 lab=tap4}
C {opin.sym} -400 -680 0 0 {name=p9 lab=tap5}
C {opin.sym} -400 -640 0 0 {name=p10 lab=tap6}
C {opin.sym} -400 -600 0 0 {name=p11 lab=tap7}
C {opin.sym} -400 -560 0 0 {name=p12 lab=tap8}
C {opin.sym} -400 -520 0 0 {name=p13 lab=tap9}
C {opin.sym} -400 -480 0 0 {name=p14 lab=tap10}
C {opin.sym} -400 -440 0 0 {name=p15 lab=tap11}
C {opin.sym} -400 -400 0 0 {name=p16 lab=tap12}
C {opin.sym} -400 -360 0 0 {name=p17 lab=tap13}
C {opin.sym} -400 -320 0 0 {name=p18 lab=tap14}
C {opin.sym} -400 -280 0 0 {name=p19 lab=tap15}
C {opin.sym} -400 -240 0 0 {name=p20 lab=tap16}
C {opin.sym} -400 -200 0 0 {name=p21 lab=tap17}
C {opin.sym} -400 -160 0 0 {name=p22 lab=tap18}
C {opin.sym} -400 -120 0 0 {name=p23 lab=tap19}
C {opin.sym} -400 -80 0 0 {name=p24 lab=tap20}
C {opin.sym} -400 -40 0 0 {name=p25 lab=tap21}
C {opin.sym} -400 0 0 0 {name=p26 lab=tap22}
C {opin.sym} -400 40 0 0 {name=p27 lab=tap23}
C {opin.sym} -400 80 0 0 {name=p28 lab=tap24}
C {opin.sym} -400 120 0 0 {name=p29 lab=tap25}
C {opin.sym} -400 160 0 0 {name=p30 lab=tap26}
C {opin.sym} -400 200 0 0 {name=p31 lab=tap27}
C {opin.sym} -400 240 0 0 {name=p32 lab=tap28}
C {opin.sym} -400 280 0 0 {name=p33 lab=tap29}
C {opin.sym} -400 320 0 0 {name=p34 lab=tap30}
C {opin.sym} -400 360 0 0 {name=p35 lab=tap31}
C {iopin.sym} -400 560 0 0 {name=p36 lab=vdda}
C {iopin.sym} -400 600 0 0 {name=p37 lab=vssa}
T {32 equal rppd segments, 6.25 kOhm each (w 1u, l 24u, about 24 squares at 260 Ohm/sq)} 0 -1120 0 0 0.2 0.2 {}
T {w = 1u keeps each segment near 24 um2, so its random error stays well below 0.5 mV at the middle tap} 0 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -1000 0 0 {name=R31 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1030 0 1 {name=l38 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 0 -970 0 1 {name=l39 sig_type=std_logic lab=tap31}
C {sg13g2_pr/rppd.sym} 0 -930 0 0 {name=R30 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -960 0 1 {name=l40 sig_type=std_logic lab=tap31}
C {lab_pin.sym} 0 -900 0 1 {name=l41 sig_type=std_logic lab=tap30}
C {sg13g2_pr/rppd.sym} 0 -860 0 0 {name=R29 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -890 0 1 {name=l42 sig_type=std_logic lab=tap30}
C {lab_pin.sym} 0 -830 0 1 {name=l43 sig_type=std_logic lab=tap29}
C {sg13g2_pr/rppd.sym} 0 -790 0 0 {name=R28 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -820 0 1 {name=l44 sig_type=std_logic lab=tap29}
C {lab_pin.sym} 0 -760 0 1 {name=l45 sig_type=std_logic lab=tap28}
C {sg13g2_pr/rppd.sym} 0 -720 0 0 {name=R27 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -750 0 1 {name=l46 sig_type=std_logic lab=tap28}
C {lab_pin.sym} 0 -690 0 1 {name=l47 sig_type=std_logic lab=tap27}
C {sg13g2_pr/rppd.sym} 0 -650 0 0 {name=R26 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -680 0 1 {name=l48 sig_type=std_logic lab=tap27}
C {lab_pin.sym} 0 -620 0 1 {name=l49 sig_type=std_logic lab=tap26}
C {sg13g2_pr/rppd.sym} 0 -580 0 0 {name=R25 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -610 0 1 {name=l50 sig_type=std_logic lab=tap26}
C {lab_pin.sym} 0 -550 0 1 {name=l51 sig_type=std_logic lab=tap25}
C {sg13g2_pr/rppd.sym} 0 -510 0 0 {name=R24 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -540 0 1 {name=l52 sig_type=std_logic lab=tap25}
C {lab_pin.sym} 0 -480 0 1 {name=l53 sig_type=std_logic lab=tap24}
C {sg13g2_pr/rppd.sym} 0 -440 0 0 {name=R23 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -470 0 1 {name=l54 sig_type=std_logic lab=tap24}
C {lab_pin.sym} 0 -410 0 1 {name=l55 sig_type=std_logic lab=tap23}
C {sg13g2_pr/rppd.sym} 0 -370 0 0 {name=R22 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -400 0 1 {name=l56 sig_type=std_logic lab=tap23}
C {lab_pin.sym} 0 -340 0 1 {name=l57 sig_type=std_logic lab=tap22}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R21 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l58 sig_type=std_logic lab=tap22}
C {lab_pin.sym} 0 -270 0 1 {name=l59 sig_type=std_logic lab=tap21}
C {sg13g2_pr/rppd.sym} 0 -230 0 0 {name=R20 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -260 0 1 {name=l60 sig_type=std_logic lab=tap21}
C {lab_pin.sym} 0 -200 0 1 {name=l61 sig_type=std_logic lab=tap20}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R19 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -190 0 1 {name=l62 sig_type=std_logic lab=tap20}
C {lab_pin.sym} 0 -130 0 1 {name=l63 sig_type=std_logic lab=tap19}
C {sg13g2_pr/rppd.sym} 0 -90 0 0 {name=R18 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -120 0 1 {name=l64 sig_type=std_logic lab=tap19}
C {lab_pin.sym} 0 -60 0 1 {name=l65 sig_type=std_logic lab=tap18}
C {sg13g2_pr/rppd.sym} 0 -20 0 0 {name=R17 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -50 0 1 {name=l66 sig_type=std_logic lab=tap18}
C {lab_pin.sym} 0 10 0 1 {name=l67 sig_type=std_logic lab=tap17}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R16 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 20 0 1 {name=l68 sig_type=std_logic lab=tap17}
C {lab_pin.sym} 0 80 0 1 {name=l69 sig_type=std_logic lab=tap16}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R15 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 90 0 1 {name=l70 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 0 150 0 1 {name=l71 sig_type=std_logic lab=tap15}
C {sg13g2_pr/rppd.sym} 0 190 0 0 {name=R14 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 160 0 1 {name=l72 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 0 220 0 1 {name=l73 sig_type=std_logic lab=tap14}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R13 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l74 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 0 290 0 1 {name=l75 sig_type=std_logic lab=tap13}
C {sg13g2_pr/rppd.sym} 0 330 0 0 {name=R12 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 300 0 1 {name=l76 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 0 360 0 1 {name=l77 sig_type=std_logic lab=tap12}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R11 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l78 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 0 430 0 1 {name=l79 sig_type=std_logic lab=tap11}
C {sg13g2_pr/rppd.sym} 0 470 0 0 {name=R10 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 440 0 1 {name=l80 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 0 500 0 1 {name=l81 sig_type=std_logic lab=tap10}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=R9 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 510 0 1 {name=l82 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 0 570 0 1 {name=l83 sig_type=std_logic lab=tap9}
C {sg13g2_pr/rppd.sym} 0 610 0 0 {name=R8 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 580 0 1 {name=l84 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 0 640 0 1 {name=l85 sig_type=std_logic lab=tap8}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=R7 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 650 0 1 {name=l86 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 0 710 0 1 {name=l87 sig_type=std_logic lab=tap7}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R6 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 720 0 1 {name=l88 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 0 780 0 1 {name=l89 sig_type=std_logic lab=tap6}
C {sg13g2_pr/rppd.sym} 0 820 0 0 {name=R5 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 790 0 1 {name=l90 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 0 850 0 1 {name=l91 sig_type=std_logic lab=tap5}
C {sg13g2_pr/rppd.sym} 0 890 0 0 {name=R4 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 860 0 1 {name=l92 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 0 920 0 1 {name=l93 sig_type=std_logic lab=tap4}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R3 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 1 {name=l94 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 0 990 0 1 {name=l95 sig_type=std_logic lab=tap3}
C {sg13g2_pr/rppd.sym} 0 1030 0 0 {name=R2 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1000 0 1 {name=l96 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 0 1060 0 1 {name=l97 sig_type=std_logic lab=tap2}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R1 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l98 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 0 1130 0 1 {name=l99 sig_type=std_logic lab=tap1}
C {sg13g2_pr/rppd.sym} 0 1170 0 0 {name=R0 w=1u l=24u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1140 0 1 {name=l100 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 0 1200 0 1 {name=l101 sig_type=std_logic lab=tap0}
T {switch at the vrefl end: about 1 V of gate drive at every corner, Vgs = -0.1 V when off} 120 1300 0 0 0.2 0.2 {}
T {w 20u l 0.13u: under 100 Ohm on, so tap0 moves by 0.2 mV at 2 uA} 120 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MSW l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l102 sig_type=std_logic lab=tap0}
C {lab_pin.sym} -20 1400 0 0 {name=l103 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1430 0 1 {name=l104 sig_type=std_logic lab=vrefl}
C {lab_pin.sym} 20 1400 0 1 {name=l105 sig_type=std_logic lab=vssa}
T {switch driver: minimum devices, since short devices leak least in this kit when held off} 300 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=MP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l106 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1560 0 0 {name=l107 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 1590 0 1 {name=l108 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 1560 0 1 {name=l109 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1660 0 0 {name=MN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1630 0 1 {name=l110 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 1660 0 0 {name=l111 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 1690 0 1 {name=l112 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 1660 0 1 {name=l113 sig_type=std_logic lab=vssa}
