v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p_vin lab=vin}
C {ipin.sym} -400 100 0 0 {name=p_vth_hi lab=vth_hi}
C {ipin.sym} -400 160 0 0 {name=p_vth_lo lab=vth_lo}
C {ipin.sym} -400 220 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -400 280 0 0 {name=p_pd lab=pd}
C {opin.sym} -400 340 0 0 {name=p_up lab=up}
C {opin.sym} -400 400 0 0 {name=p_dn lab=dn}
C {iopin.sym} -400 460 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 520 0 0 {name=p_vssa lab=vssa}
T {bias, header and pd inverter} 0 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MHDR l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=rail}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=vdda}
T {short header, 4 mV drop at 14 uA, off in pd} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MBD l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=p6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=p7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 0 0 1 {name=p8 sig_type=std_logic lab=vssa}
T {bias diode, long for matching} 240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MBM l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p9 sig_type=std_logic lab=bias_tap}
C {lab_pin.sym} 580 0 0 0 {name=p10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=p11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 0 0 1 {name=p12 sig_type=std_logic lab=vssa}
T {1:1 copy of the bias diode} 540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MBS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 0 0 0 {name=p14 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 920 30 0 1 {name=p15 sig_type=std_logic lab=bias_tap}
C {lab_pin.sym} 920 0 0 1 {name=p16 sig_type=std_logic lab=vssa}
T {short switch, high Vt, off in pd} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p17 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1180 0 0 0 {name=p18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 30 0 1 {name=p19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 0 0 1 {name=p20 sig_type=std_logic lab=rail}
T {PMOS diode, unit of every source} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPU l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p21 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1480 0 0 0 {name=p22 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1520 30 0 1 {name=p23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 0 0 1 {name=p24 sig_type=std_logic lab=rail}
T {parks pb at the rail in pd} 1440 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MBO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=p25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1780 0 0 0 {name=p26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 30 0 1 {name=p27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 0 0 1 {name=p28 sig_type=std_logic lab=vssa}
T {parks ibias low in pd} 1740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MLH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=p29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 0 0 0 {name=p30 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 30 0 1 {name=p31 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 2120 0 0 1 {name=p32 sig_type=std_logic lab=vdda}
T {minimum header of the gates} 2040 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MIP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=p33 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 2380 0 0 0 {name=p34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 30 0 1 {name=p35 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2420 0 0 1 {name=p36 sig_type=std_logic lab=vdda}
T {pd inverter} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=p37 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2680 0 0 0 {name=p38 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2720 30 0 1 {name=p39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2720 0 0 1 {name=p40 sig_type=std_logic lab=vssa}
T {pd inverter} 2640 70 0 0 0.2 0.2 {}
T {upper comparator, up = vin > vth_hi} 0 360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MTUP l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=p41 sig_type=std_logic lab=rail}
C {lab_pin.sym} -20 500 0 0 {name=p42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 530 0 1 {name=p43 sig_type=std_logic lab=tail_up}
C {lab_pin.sym} 20 500 0 1 {name=p44 sig_type=std_logic lab=rail}
T {tail, 4 units of MPD, 4 uA} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MAUP l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=p45 sig_type=std_logic lab=tail_up}
C {lab_pin.sym} 280 500 0 0 {name=p46 sig_type=std_logic lab=vin}
C {lab_pin.sym} 320 530 0 1 {name=p47 sig_type=std_logic lab=mirror_up}
C {lab_pin.sym} 320 500 0 1 {name=p48 sig_type=std_logic lab=tail_up}
T {weak inversion, 64 um2 for 0.39 mV} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MBUP l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=p49 sig_type=std_logic lab=tail_up}
C {lab_pin.sym} 580 500 0 0 {name=p50 sig_type=std_logic lab=vth_hi}
C {lab_pin.sym} 620 530 0 1 {name=p51 sig_type=std_logic lab=stage1_up}
C {lab_pin.sym} 620 500 0 1 {name=p52 sig_type=std_logic lab=tail_up}
T {matched to the other input} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MLUP l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=p53 sig_type=std_logic lab=mirror_up}
C {lab_pin.sym} 880 500 0 0 {name=p54 sig_type=std_logic lab=mirror_up}
C {lab_pin.sym} 920 530 0 1 {name=p55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 500 0 1 {name=p56 sig_type=std_logic lab=vssa}
T {load, 100 um2, Vgs low for headroom} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MKUP l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=p57 sig_type=std_logic lab=stage1_up}
C {lab_pin.sym} 1180 500 0 0 {name=p58 sig_type=std_logic lab=mirror_up}
C {lab_pin.sym} 1220 530 0 1 {name=p59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 500 0 1 {name=p60 sig_type=std_logic lab=vssa}
T {matched load} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MSUP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=p61 sig_type=std_logic lab=stage2_up}
C {lab_pin.sym} 1480 500 0 0 {name=p62 sig_type=std_logic lab=stage1_up}
C {lab_pin.sym} 1520 530 0 1 {name=p63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 500 0 1 {name=p64 sig_type=std_logic lab=vssa}
T {small gate on stage1} 1440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MRUP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=p65 sig_type=std_logic lab=replica_up}
C {lab_pin.sym} 1780 500 0 0 {name=p66 sig_type=std_logic lab=mirror_up}
C {lab_pin.sym} 1820 530 0 1 {name=p67 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 500 0 1 {name=p68 sig_type=std_logic lab=vssa}
T {replica of MS at the balance point} 1740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MQUP l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=p69 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2080 500 0 0 {name=p70 sig_type=std_logic lab=replica_up}
C {lab_pin.sym} 2120 530 0 1 {name=p71 sig_type=std_logic lab=replica_up}
C {lab_pin.sym} 2120 500 0 1 {name=p72 sig_type=std_logic lab=rail}
T {5 units, sets the trip} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MCUP l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=p73 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2380 500 0 0 {name=p74 sig_type=std_logic lab=replica_up}
C {lab_pin.sym} 2420 530 0 1 {name=p75 sig_type=std_logic lab=stage2_up}
C {lab_pin.sym} 2420 500 0 1 {name=p76 sig_type=std_logic lab=rail}
T {4 of 5 units, trip 0.1 mV early} 2340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 500 0 0 {name=MZUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=p77 sig_type=std_logic lab=stage2_up}
C {lab_pin.sym} 2680 500 0 0 {name=p78 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2720 530 0 1 {name=p79 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2720 500 0 1 {name=p80 sig_type=std_logic lab=vssa}
T {holds stage2 low in pd} 2640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 500 0 0 {name=MGPUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=p81 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 2980 500 0 0 {name=p82 sig_type=std_logic lab=stage2_up}
C {lab_pin.sym} 3020 530 0 1 {name=p83 sig_type=std_logic lab=up}
C {lab_pin.sym} 3020 500 0 1 {name=p84 sig_type=std_logic lab=vdda}
T {output gate, drives one buf_1} 2940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 500 0 0 {name=MGNUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 470 0 1 {name=p85 sig_type=std_logic lab=up}
C {lab_pin.sym} 3280 500 0 0 {name=p86 sig_type=std_logic lab=stage2_up}
C {lab_pin.sym} 3320 530 0 1 {name=p87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3320 500 0 1 {name=p88 sig_type=std_logic lab=vssa}
T {output gate} 3240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 500 0 0 {name=MGQUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 470 0 1 {name=p89 sig_type=std_logic lab=up}
C {lab_pin.sym} 3580 500 0 0 {name=p90 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3620 530 0 1 {name=p91 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3620 500 0 1 {name=p92 sig_type=std_logic lab=vssa}
T {output low in pd} 3540 570 0 0 0.2 0.2 {}
T {lower comparator, dn = vin < vth_lo} 0 860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MTDN l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=p93 sig_type=std_logic lab=rail}
C {lab_pin.sym} -20 1000 0 0 {name=p94 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1030 0 1 {name=p95 sig_type=std_logic lab=tail_dn}
C {lab_pin.sym} 20 1000 0 1 {name=p96 sig_type=std_logic lab=rail}
T {tail, 4 units of MPD, 4 uA} -60 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MADN l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=p97 sig_type=std_logic lab=tail_dn}
C {lab_pin.sym} 280 1000 0 0 {name=p98 sig_type=std_logic lab=vth_lo}
C {lab_pin.sym} 320 1030 0 1 {name=p99 sig_type=std_logic lab=mirror_dn}
C {lab_pin.sym} 320 1000 0 1 {name=p100 sig_type=std_logic lab=tail_dn}
T {weak inversion, 64 um2 for 0.39 mV} 240 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MBDN l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=p101 sig_type=std_logic lab=tail_dn}
C {lab_pin.sym} 580 1000 0 0 {name=p102 sig_type=std_logic lab=vin}
C {lab_pin.sym} 620 1030 0 1 {name=p103 sig_type=std_logic lab=stage1_dn}
C {lab_pin.sym} 620 1000 0 1 {name=p104 sig_type=std_logic lab=tail_dn}
T {matched to the other input} 540 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MLDN l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=p105 sig_type=std_logic lab=mirror_dn}
C {lab_pin.sym} 880 1000 0 0 {name=p106 sig_type=std_logic lab=mirror_dn}
C {lab_pin.sym} 920 1030 0 1 {name=p107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 1000 0 1 {name=p108 sig_type=std_logic lab=vssa}
T {load, 100 um2, Vgs low for headroom} 840 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MKDN l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=p109 sig_type=std_logic lab=stage1_dn}
C {lab_pin.sym} 1180 1000 0 0 {name=p110 sig_type=std_logic lab=mirror_dn}
C {lab_pin.sym} 1220 1030 0 1 {name=p111 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 1000 0 1 {name=p112 sig_type=std_logic lab=vssa}
T {matched load} 1140 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MSDN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=p113 sig_type=std_logic lab=stage2_dn}
C {lab_pin.sym} 1480 1000 0 0 {name=p114 sig_type=std_logic lab=stage1_dn}
C {lab_pin.sym} 1520 1030 0 1 {name=p115 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 1000 0 1 {name=p116 sig_type=std_logic lab=vssa}
T {small gate on stage1} 1440 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MRDN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=p117 sig_type=std_logic lab=replica_dn}
C {lab_pin.sym} 1780 1000 0 0 {name=p118 sig_type=std_logic lab=mirror_dn}
C {lab_pin.sym} 1820 1030 0 1 {name=p119 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 1000 0 1 {name=p120 sig_type=std_logic lab=vssa}
T {replica of MS at the balance point} 1740 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MQDN l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=p121 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2080 1000 0 0 {name=p122 sig_type=std_logic lab=replica_dn}
C {lab_pin.sym} 2120 1030 0 1 {name=p123 sig_type=std_logic lab=replica_dn}
C {lab_pin.sym} 2120 1000 0 1 {name=p124 sig_type=std_logic lab=rail}
T {5 units, sets the trip} 2040 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=MCDN l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=p125 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2380 1000 0 0 {name=p126 sig_type=std_logic lab=replica_dn}
C {lab_pin.sym} 2420 1030 0 1 {name=p127 sig_type=std_logic lab=stage2_dn}
C {lab_pin.sym} 2420 1000 0 1 {name=p128 sig_type=std_logic lab=rail}
T {4 of 5 units, trip 0.1 mV early} 2340 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=MZDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=p129 sig_type=std_logic lab=stage2_dn}
C {lab_pin.sym} 2680 1000 0 0 {name=p130 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2720 1030 0 1 {name=p131 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2720 1000 0 1 {name=p132 sig_type=std_logic lab=vssa}
T {holds stage2 low in pd} 2640 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=MGPDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=p133 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 2980 1000 0 0 {name=p134 sig_type=std_logic lab=stage2_dn}
C {lab_pin.sym} 3020 1030 0 1 {name=p135 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3020 1000 0 1 {name=p136 sig_type=std_logic lab=vdda}
T {output gate, drives one buf_1} 2940 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1000 0 0 {name=MGNDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 970 0 1 {name=p137 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3280 1000 0 0 {name=p138 sig_type=std_logic lab=stage2_dn}
C {lab_pin.sym} 3320 1030 0 1 {name=p139 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3320 1000 0 1 {name=p140 sig_type=std_logic lab=vssa}
T {output gate} 3240 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=MGQDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 970 0 1 {name=p141 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3580 1000 0 0 {name=p142 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3620 1030 0 1 {name=p143 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3620 1000 0 1 {name=p144 sig_type=std_logic lab=vssa}
T {output low in pd} 3540 1070 0 0 0.2 0.2 {}
