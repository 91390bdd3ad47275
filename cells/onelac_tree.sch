v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=in0}
C {ipin.sym} -600 -1160 0 0 {name=p2 lab=in1}
C {ipin.sym} -600 -1120 0 0 {name=p3 lab=in2}
C {ipin.sym} -600 -1080 0 0 {name=p4 lab=in3}
C {ipin.sym} -600 -1040 0 0 {name=p5 lab=in4}
C {ipin.sym} -600 -1000 0 0 {name=p6 lab=in5}
C {ipin.sym} -600 -960 0 0 {name=p7 lab=in6}
C {ipin.sym} -600 -920 0 0 {name=p8 lab=in7}
C {ipin.sym} -600 -880 0 0 {name=p9 lab=in8}
C {ipin.sym} -600 -840 0 0 {name=p10 lab=in9}
C {ipin.sym} -600 -800 0 0 {name=p11 lab=in10}
C {ipin.sym} -600 -760 0 0 {name=p12 lab=in11}
C {ipin.sym} -600 -720 0 0 {name=p13 lab=in12}
C {ipin.sym} -600 -680 0 0 {name=p14 lab=in13}
C {ipin.sym} -600 -640 0 0 {name=p15 lab=in14}
C {ipin.sym} -600 -600 0 0 {name=p16 lab=in15}
C {ipin.sym} -600 -560 0 0 {name=p17 lab=in16}
C {ipin.sym} -600 -520 0 0 {name=p18 lab=in17}
C {ipin.sym} -600 -480 0 0 {name=p19 lab=in18}
C {ipin.sym} -600 -440 0 0 {name=p20 lab=in19}
C {ipin.sym} -600 -400 0 0 {name=p21 lab=in20}
C {ipin.sym} -600 -360 0 0 {name=p22 lab=in21}
C {ipin.sym} -600 -320 0 0 {name=p23 lab=in22}
C {ipin.sym} -600 -280 0 0 {name=p24 lab=in23}
C {ipin.sym} -600 -240 0 0 {name=p25 lab=in24}
C {ipin.sym} -600 -200 0 0 {name=p26 lab=in25}
C {ipin.sym} -600 -160 0 0 {name=p27 lab=in26}
C {ipin.sym} -600 -120 0 0 {name=p28 lab=in27}
C {ipin.sym} -600 -80 0 0 {name=p29 lab=in28}
C {ipin.sym} -600 -40 0 0 {name=p30 lab=in29}
C {ipin.sym} -600 0 0 0 {name=p31 lab=in30}
C {ipin.sym} -600 40 0 0 {name=p32 lab=in31}
C {ipin.sym} -600 200 0 0 {name=p33 lab=sel0}
C {ipin.sym} -600 240 0 0 {name=p34 lab=sel1}
C {ipin.sym} -600 280 0 0 {name=p35 lab=sel2}
C {ipin.sym} -600 320 0 0 {name=p36 lab=sel3}
C {ipin.sym} -600 360 0 0 {name=p37 lab=sel4}
C {ipin.sym} -600 420 0 0 {name=p38 lab=pd}
C {opin.sym} -600 460 0 0 {name=p39 lab=out}
C {iopin.sym} -600 500 0 0 {name=p40 lab=vdda}
C {iopin.sym} -600 540 0 0 {name=p41 lab=vssa}
T {transmission-gate switches w 1u l 0.5u: long enough to sit below the 0.13u threshold rise, on both halves at slow_cold} 0 -1400 0 0 0.2 0.2 {}
T {five in series with the worst 50 kOhm tap settle in well under 100 ns} 0 -1370 0 0 0.2 0.2 {}
T {level 1, sel0} 400 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1200 0 0 {name=MN0L1[15:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1230 0 1 {name=l42 sig_type=std_logic lab=in30,in28,in26,in24,in22,in20,in18,in16,in14,in12,in10,in8,in6,in4,in2,in0}
C {lab_pin.sym} 380 -1200 0 0 {name=l43 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 420 -1170 0 1 {name=l44 sig_type=std_logic lab=n1_15,n1_14,n1_13,n1_12,n1_11,n1_10,n1_9,n1_8,n1_7,n1_6,n1_5,n1_4,n1_3,n1_2,n1_1,n1_0}
C {lab_pin.sym} 420 -1200 0 1 {name=l45 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1000 0 0 {name=MP0L1[15:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 1 {name=l46 sig_type=std_logic lab=in30,in28,in26,in24,in22,in20,in18,in16,in14,in12,in10,in8,in6,in4,in2,in0}
C {lab_pin.sym} 380 -1000 0 0 {name=l47 sig_type=std_logic lab=s0}
C {lab_pin.sym} 420 -970 0 1 {name=l48 sig_type=std_logic lab=n1_15,n1_14,n1_13,n1_12,n1_11,n1_10,n1_9,n1_8,n1_7,n1_6,n1_5,n1_4,n1_3,n1_2,n1_1,n1_0}
C {lab_pin.sym} 420 -1000 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=MN1L1[15:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l50 sig_type=std_logic lab=in31,in29,in27,in25,in23,in21,in19,in17,in15,in13,in11,in9,in7,in5,in3,in1}
C {lab_pin.sym} 380 -800 0 0 {name=l51 sig_type=std_logic lab=s0}
C {lab_pin.sym} 420 -770 0 1 {name=l52 sig_type=std_logic lab=n1_15,n1_14,n1_13,n1_12,n1_11,n1_10,n1_9,n1_8,n1_7,n1_6,n1_5,n1_4,n1_3,n1_2,n1_1,n1_0}
C {lab_pin.sym} 420 -800 0 1 {name=l53 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP1L1[15:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l54 sig_type=std_logic lab=in31,in29,in27,in25,in23,in21,in19,in17,in15,in13,in11,in9,in7,in5,in3,in1}
C {lab_pin.sym} 380 -600 0 0 {name=l55 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 420 -570 0 1 {name=l56 sig_type=std_logic lab=n1_15,n1_14,n1_13,n1_12,n1_11,n1_10,n1_9,n1_8,n1_7,n1_6,n1_5,n1_4,n1_3,n1_2,n1_1,n1_0}
C {lab_pin.sym} 420 -600 0 1 {name=l57 sig_type=std_logic lab=vdda}
T {level 2, sel1} 800 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1200 0 0 {name=MN0L2[7:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -1230 0 1 {name=l58 sig_type=std_logic lab=n1_14,n1_12,n1_10,n1_8,n1_6,n1_4,n1_2,n1_0}
C {lab_pin.sym} 780 -1200 0 0 {name=l59 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 820 -1170 0 1 {name=l60 sig_type=std_logic lab=n2_7,n2_6,n2_5,n2_4,n2_3,n2_2,n2_1,n2_0}
C {lab_pin.sym} 820 -1200 0 1 {name=l61 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1000 0 0 {name=MP0L2[7:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1030 0 1 {name=l62 sig_type=std_logic lab=n1_14,n1_12,n1_10,n1_8,n1_6,n1_4,n1_2,n1_0}
C {lab_pin.sym} 780 -1000 0 0 {name=l63 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 -970 0 1 {name=l64 sig_type=std_logic lab=n2_7,n2_6,n2_5,n2_4,n2_3,n2_2,n2_1,n2_0}
C {lab_pin.sym} 820 -1000 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -800 0 0 {name=MN1L2[7:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 1 {name=l66 sig_type=std_logic lab=n1_15,n1_13,n1_11,n1_9,n1_7,n1_5,n1_3,n1_1}
C {lab_pin.sym} 780 -800 0 0 {name=l67 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 -770 0 1 {name=l68 sig_type=std_logic lab=n2_7,n2_6,n2_5,n2_4,n2_3,n2_2,n2_1,n2_0}
C {lab_pin.sym} 820 -800 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MP1L2[7:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l70 sig_type=std_logic lab=n1_15,n1_13,n1_11,n1_9,n1_7,n1_5,n1_3,n1_1}
C {lab_pin.sym} 780 -600 0 0 {name=l71 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 820 -570 0 1 {name=l72 sig_type=std_logic lab=n2_7,n2_6,n2_5,n2_4,n2_3,n2_2,n2_1,n2_0}
C {lab_pin.sym} 820 -600 0 1 {name=l73 sig_type=std_logic lab=vdda}
T {level 3, sel2} 1200 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1200 0 0 {name=MN0L3[3:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1230 0 1 {name=l74 sig_type=std_logic lab=n2_6,n2_4,n2_2,n2_0}
C {lab_pin.sym} 1180 -1200 0 0 {name=l75 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1220 -1170 0 1 {name=l76 sig_type=std_logic lab=n3_3,n3_2,n3_1,n3_0}
C {lab_pin.sym} 1220 -1200 0 1 {name=l77 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=MP0L3[3:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 1 {name=l78 sig_type=std_logic lab=n2_6,n2_4,n2_2,n2_0}
C {lab_pin.sym} 1180 -1000 0 0 {name=l79 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1220 -970 0 1 {name=l80 sig_type=std_logic lab=n3_3,n3_2,n3_1,n3_0}
C {lab_pin.sym} 1220 -1000 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=MN1L3[3:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l82 sig_type=std_logic lab=n2_7,n2_5,n2_3,n2_1}
C {lab_pin.sym} 1180 -800 0 0 {name=l83 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1220 -770 0 1 {name=l84 sig_type=std_logic lab=n3_3,n3_2,n3_1,n3_0}
C {lab_pin.sym} 1220 -800 0 1 {name=l85 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MP1L3[3:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l86 sig_type=std_logic lab=n2_7,n2_5,n2_3,n2_1}
C {lab_pin.sym} 1180 -600 0 0 {name=l87 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1220 -570 0 1 {name=l88 sig_type=std_logic lab=n3_3,n3_2,n3_1,n3_0}
C {lab_pin.sym} 1220 -600 0 1 {name=l89 sig_type=std_logic lab=vdda}
T {level 4, sel3} 1600 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1200 0 0 {name=MN0L4[1:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -1230 0 1 {name=l90 sig_type=std_logic lab=n3_2,n3_0}
C {lab_pin.sym} 1580 -1200 0 0 {name=l91 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 1620 -1170 0 1 {name=l92 sig_type=std_logic lab=n4_1,n4_0}
C {lab_pin.sym} 1620 -1200 0 1 {name=l93 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1000 0 0 {name=MP0L4[1:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1030 0 1 {name=l94 sig_type=std_logic lab=n3_2,n3_0}
C {lab_pin.sym} 1580 -1000 0 0 {name=l95 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1620 -970 0 1 {name=l96 sig_type=std_logic lab=n4_1,n4_0}
C {lab_pin.sym} 1620 -1000 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -800 0 0 {name=MN1L4[1:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l98 sig_type=std_logic lab=n3_3,n3_1}
C {lab_pin.sym} 1580 -800 0 0 {name=l99 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1620 -770 0 1 {name=l100 sig_type=std_logic lab=n4_1,n4_0}
C {lab_pin.sym} 1620 -800 0 1 {name=l101 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MP1L4[1:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l102 sig_type=std_logic lab=n3_3,n3_1}
C {lab_pin.sym} 1580 -600 0 0 {name=l103 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 1620 -570 0 1 {name=l104 sig_type=std_logic lab=n4_1,n4_0}
C {lab_pin.sym} 1620 -600 0 1 {name=l105 sig_type=std_logic lab=vdda}
T {level 5, sel4} 2000 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1200 0 0 {name=MN0L5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -1230 0 1 {name=l106 sig_type=std_logic lab=n4_0}
C {lab_pin.sym} 1980 -1200 0 0 {name=l107 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 2020 -1170 0 1 {name=l108 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 -1200 0 1 {name=l109 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1000 0 0 {name=MP0L5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1030 0 1 {name=l110 sig_type=std_logic lab=n4_0}
C {lab_pin.sym} 1980 -1000 0 0 {name=l111 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2020 -970 0 1 {name=l112 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 -1000 0 1 {name=l113 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -800 0 0 {name=MN1L5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 1 {name=l114 sig_type=std_logic lab=n4_1}
C {lab_pin.sym} 1980 -800 0 0 {name=l115 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2020 -770 0 1 {name=l116 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 -800 0 1 {name=l117 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=MP1L5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l118 sig_type=std_logic lab=n4_1}
C {lab_pin.sym} 1980 -600 0 0 {name=l119 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 2020 -570 0 1 {name=l120 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 -600 0 1 {name=l121 sig_type=std_logic lab=vdda}
T {select buffers on the header rail vh: sel to sb, sb to s} 400 -200 0 0 0.2 0.2 {}
T {n 0.5u, p 1u at 0.13u: the LSB pair drives 32 gates of 1u x 0.5u in a few ns} 400 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l122 sig_type=std_logic lab=vh}
C {lab_pin.sym} 380 0 0 0 {name=l123 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 420 30 0 1 {name=l124 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 420 0 0 1 {name=l125 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l126 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 380 100 0 0 {name=l127 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 420 130 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 100 0 1 {name=l129 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MPB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l130 sig_type=std_logic lab=vh}
C {lab_pin.sym} 380 250 0 0 {name=l131 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 420 280 0 1 {name=l132 sig_type=std_logic lab=s0}
C {lab_pin.sym} 420 250 0 1 {name=l133 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l134 sig_type=std_logic lab=s0}
C {lab_pin.sym} 380 350 0 0 {name=l135 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 420 380 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 350 0 1 {name=l137 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l138 sig_type=std_logic lab=vh}
C {lab_pin.sym} 680 0 0 0 {name=l139 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 720 30 0 1 {name=l140 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 720 0 0 1 {name=l141 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l142 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 680 100 0 0 {name=l143 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 720 130 0 1 {name=l144 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 100 0 1 {name=l145 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l146 sig_type=std_logic lab=vh}
C {lab_pin.sym} 680 250 0 0 {name=l147 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 720 280 0 1 {name=l148 sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 250 0 1 {name=l149 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 350 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 320 0 1 {name=l150 sig_type=std_logic lab=s1}
C {lab_pin.sym} 680 350 0 0 {name=l151 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 720 380 0 1 {name=l152 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 350 0 1 {name=l153 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l154 sig_type=std_logic lab=vh}
C {lab_pin.sym} 980 0 0 0 {name=l155 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1020 30 0 1 {name=l156 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1020 0 0 1 {name=l157 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l158 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 980 100 0 0 {name=l159 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1020 130 0 1 {name=l160 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 100 0 1 {name=l161 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l162 sig_type=std_logic lab=vh}
C {lab_pin.sym} 980 250 0 0 {name=l163 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1020 280 0 1 {name=l164 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 250 0 1 {name=l165 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l166 sig_type=std_logic lab=s2}
C {lab_pin.sym} 980 350 0 0 {name=l167 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1020 380 0 1 {name=l168 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 350 0 1 {name=l169 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l170 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1280 0 0 0 {name=l171 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 1320 30 0 1 {name=l172 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 1320 0 0 1 {name=l173 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l174 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 1280 100 0 0 {name=l175 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 1320 130 0 1 {name=l176 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1320 100 0 1 {name=l177 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 250 0 0 {name=MPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l178 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1280 250 0 0 {name=l179 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 1320 280 0 1 {name=l180 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1320 250 0 1 {name=l181 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 350 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 320 0 1 {name=l182 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1280 350 0 0 {name=l183 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 1320 380 0 1 {name=l184 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1320 350 0 1 {name=l185 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l186 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1580 0 0 0 {name=l187 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1620 30 0 1 {name=l188 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 1620 0 0 1 {name=l189 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MNA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l190 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 1580 100 0 0 {name=l191 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1620 130 0 1 {name=l192 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 100 0 1 {name=l193 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MPB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l194 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1580 250 0 0 {name=l195 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 1620 280 0 1 {name=l196 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1620 250 0 1 {name=l197 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 350 0 0 {name=MNB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 320 0 1 {name=l198 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1580 350 0 0 {name=l199 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 1620 380 0 1 {name=l200 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 350 0 1 {name=l201 sig_type=std_logic lab=vssa}
T {header: one minimum PMOS that pd turns off, so the ten buffers leak through one device in power-down} 400 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l202 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 600 0 0 {name=l203 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 630 0 1 {name=l204 sig_type=std_logic lab=vh}
C {lab_pin.sym} 420 600 0 1 {name=l205 sig_type=std_logic lab=vdda}
