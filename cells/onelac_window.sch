v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {short header, 4 mV drop
at 14 uA, off in pd} -190 -1440 0 0 0.2 0.2 {}
T {minimum header
of the gates} -690 -1490 0 0 0.2 0.2 {}
T {pd inverter} -690 -1360 0 0 0.2 0.2 {}
T {PMOS diode,
unit of every source} -290 -1255 0 0 0.2 0.2 {}
T {short switch, high Vt,
off in pd} -330 -1125 0 0 0.2 0.2 {}
T {parks pb at
the rail in pd} 240 -1240 0 0 0.2 0.2 {}
T {1:1 copy of the bias diode} -90 -955 0 0 0.2 0.2 {}
T {bias diode,
long for matching} -420 -955 0 0 0.2 0.2 {}
T {parks ibias
low in pd} -550 -955 0 0 0.2 0.2 {}
T {bias, header and pd inverter} -700 -1640 0 0 0.4 0.4 {}
T {tail, 4 units of MPD, 4 uA} 220 -1020 0 0 0.2 0.2 {}
T {weak inversion,
64 um2 for 0.39 mV} 130 -915 0 0 0.2 0.2 {}
T {matched to the other input} 550 -824 0 0 0.2 0.2 {}
T {load, 100 um2 in two fingers,
Vgs low for headroom} 100 -650 0 0 0.2 0.2 {}
T {matched load, interleaved} 550 -655 0 0 0.2 0.2 {}
T {replica of MS
at the balance point} 750 -655 0 0 0.2 0.2 {}
T {small gate on stage1} 950 -655 0 0 0.2 0.2 {}
T {5 units, sets the trip} 610 -935 0 0 0.2 0.2 {}
T {4 of 5 units,
trip 0.1 mV early} 1040 -1010 0 0 0.2 0.2 {}
T {holds stage2
low in pd} 1110 -655 0 0 0.2 0.2 {}
T {output gate,
drives one buf_1} 1400 -990 0 0 0.2 0.2 {}
T {output gate} 1310 -735 0 0 0.2 0.2 {}
T {output low in pd} 1510 -735 0 0 0.2 0.2 {}
T {upper comparator, up = vin > vth_hi} 1100 -1150 0 0 0.4 0.4 {}
T {tail, 4 units of MPD, 4 uA} 220 -460 0 0 0.2 0.2 {}
T {weak inversion,
64 um2 for 0.39 mV} 130 -355 0 0 0.2 0.2 {}
T {matched to the other input} 550 -264 0 0 0.2 0.2 {}
T {load, 100 um2 in two fingers,
Vgs low for headroom} 100 -90 0 0 0.2 0.2 {}
T {matched load, interleaved} 550 -95 0 0 0.2 0.2 {}
T {replica of MS
at the balance point} 750 -95 0 0 0.2 0.2 {}
T {small gate on stage1} 950 -95 0 0 0.2 0.2 {}
T {5 units, sets the trip} 610 -375 0 0 0.2 0.2 {}
T {4 of 5 units,
trip 0.1 mV early} 1040 -450 0 0 0.2 0.2 {}
T {holds stage2
low in pd} 1110 -95 0 0 0.2 0.2 {}
T {output gate,
drives one buf_1} 1400 -430 0 0 0.2 0.2 {}
T {output gate} 1310 -175 0 0 0.2 0.2 {}
T {output low in pd} 1510 -175 0 0 0.2 0.2 {}
T {lower comparator, dn = vin < vth_lo} 1000 -560 0 0 0.4 0.4 {}
N -700 -1560 -300 -1560 {lab=vdda}
N -300 -1560 -300 -1400 {lab=vdda}
N -500 -1560 -500 -1460 {lab=vdda}
N -500 -1350 -400 -1350 {lab=vdda}
N -400 -1350 -400 -1560 {lab=vdda}
N -300 -1370 -300 -1300 {lab=rail}
N -300 -1300 940 -1300 {lab=rail}
N -700 -1300 -560 -1300 {lab=pd}
N -540 -1460 -560 -1460 {lab=pd}
N -560 -1460 -560 -1240 {lab=pd}
N -560 -1240 -540 -1240 {lab=pd}
N -540 -1350 -560 -1350 {lab=pd}
N -500 -1430 -500 -1380 {lab=vlogic}
N -500 -1320 -500 -1270 {lab=pdb}
N -500 -1295 -420 -1295 {lab=pdb}
N -500 -1240 -500 -1180 {lab=vssa}
N -700 -1060 -300 -1060 {lab=ibias}
N -300 -1060 -300 -1030 {lab=ibias}
N -560 -1030 -560 -1060 {lab=ibias}
N -260 -1000 -140 -1000 {lab=ibias}
N -240 -1000 -240 -1045 {lab=ibias}
N -240 -1045 -300 -1045 {lab=ibias}
N -100 -1080 -100 -1030 {lab=bias_tap}
N -100 -1110 20 -1110 {lab=vssa}
N -100 -1300 -100 -1220 {lab=rail}
N -100 -1190 -100 -1140 {lab=pb}
N -140 -1220 -160 -1220 {lab=pb}
N -160 -1220 -160 -1165 {lab=pb}
N -160 -1165 -100 -1165 {lab=pb}
N 140 -1300 140 -1220 {lab=rail}
N -100 -1165 140 -1165 {lab=pb}
N -640 -920 -100 -920 {lab=vssa}
N -560 -1000 -560 -920 {lab=vssa}
N -300 -1000 -300 -920 {lab=vssa}
N -100 -1000 -100 -920 {lab=vssa}
N 420 -1300 420 -980 {lab=rail}
N 740 -1300 740 -980 {lab=rail}
N 940 -1300 940 -980 {lab=rail}
N 300 -700 300 -600 {lab=vssa}
N 540 -700 540 -600 {lab=vssa}
N 740 -700 740 -600 {lab=vssa}
N 940 -700 940 -600 {lab=vssa}
N 1100 -700 1100 -600 {lab=vssa}
N 1300 -780 1300 -600 {lab=vssa}
N 1500 -780 1500 -600 {lab=vssa}
N 140 -1190 140 -980 {lab=pb}
N 140 -980 380 -980 {lab=pb}
N 300 -920 540 -920 {lab=tail_up}
N 420 -950 420 -920 {lab=tail_up}
N 300 -920 300 -860 {lab=tail_up}
N 540 -920 540 -860 {lab=tail_up}
N -700 -800 460 -800 {lab=vth_hi}
N 460 -800 460 -860 {lab=vth_hi}
N 460 -860 500 -860 {lab=vth_hi}
N 300 -830 300 -730 {lab=mirror_up}
N 540 -830 540 -730 {lab=stage1_up}
N 340 -700 500 -700 {lab=mirror_up}
N 360 -700 360 -760 {lab=mirror_up}
N 360 -760 300 -760 {lab=mirror_up}
N 540 -780 880 -780 {lab=stage1_up}
N 880 -780 880 -700 {lab=stage1_up}
N 880 -700 900 -700 {lab=stage1_up}
N 480 -700 480 -750 {lab=mirror_up}
N 480 -750 680 -750 {lab=mirror_up}
N 680 -750 680 -700 {lab=mirror_up}
N 680 -700 700 -700 {lab=mirror_up}
N 780 -980 900 -980 {lab=replica_up}
N 800 -980 800 -930 {lab=replica_up}
N 800 -930 740 -930 {lab=replica_up}
N 740 -950 740 -730 {lab=replica_up}
N 940 -950 940 -730 {lab=stage2_up}
N 940 -870 1240 -870 {lab=stage2_up}
N 1100 -730 1100 -870 {lab=stage2_up}
N 1260 -920 1240 -920 {lab=stage2_up}
N 1240 -920 1240 -780 {lab=stage2_up}
N 1240 -780 1260 -780 {lab=stage2_up}
N 1300 -890 1300 -810 {lab=up}
N 1300 -830 1700 -830 {lab=up}
N 1500 -810 1500 -830 {lab=up}
N 1300 -950 1300 -990 {lab=vlogic}
N 1300 -920 1420 -920 {lab=vdda}
N -700 -860 260 -860 {lab=vin}
N 300 -600 1500 -600 {lab=vssa}
N 420 -500 420 -420 {lab=rail}
N 740 -500 740 -420 {lab=rail}
N 940 -500 940 -420 {lab=rail}
N 300 -140 300 -40 {lab=vssa}
N 540 -140 540 -40 {lab=vssa}
N 740 -140 740 -40 {lab=vssa}
N 940 -140 940 -40 {lab=vssa}
N 1100 -140 1100 -40 {lab=vssa}
N 1300 -220 1300 -40 {lab=vssa}
N 1500 -220 1500 -40 {lab=vssa}
N 300 -360 540 -360 {lab=tail_dn}
N 420 -390 420 -360 {lab=tail_dn}
N 300 -360 300 -300 {lab=tail_dn}
N 540 -360 540 -300 {lab=tail_dn}
N -650 -240 460 -240 {lab=vin}
N 460 -240 460 -300 {lab=vin}
N 460 -300 500 -300 {lab=vin}
N 300 -270 300 -170 {lab=mirror_dn}
N 540 -270 540 -170 {lab=stage1_dn}
N 340 -140 500 -140 {lab=mirror_dn}
N 360 -140 360 -200 {lab=mirror_dn}
N 360 -200 300 -200 {lab=mirror_dn}
N 540 -220 880 -220 {lab=stage1_dn}
N 880 -220 880 -140 {lab=stage1_dn}
N 880 -140 900 -140 {lab=stage1_dn}
N 480 -140 480 -190 {lab=mirror_dn}
N 480 -190 680 -190 {lab=mirror_dn}
N 680 -190 680 -140 {lab=mirror_dn}
N 680 -140 700 -140 {lab=mirror_dn}
N 780 -420 900 -420 {lab=replica_dn}
N 800 -420 800 -370 {lab=replica_dn}
N 800 -370 740 -370 {lab=replica_dn}
N 740 -390 740 -170 {lab=replica_dn}
N 940 -390 940 -170 {lab=stage2_dn}
N 940 -310 1240 -310 {lab=stage2_dn}
N 1100 -170 1100 -310 {lab=stage2_dn}
N 1260 -360 1240 -360 {lab=stage2_dn}
N 1240 -360 1240 -220 {lab=stage2_dn}
N 1240 -220 1260 -220 {lab=stage2_dn}
N 1300 -330 1300 -250 {lab=dn}
N 1300 -270 1700 -270 {lab=dn}
N 1500 -250 1500 -270 {lab=dn}
N 1300 -390 1300 -430 {lab=vlogic}
N 1300 -360 1420 -360 {lab=vdda}
N -700 -300 260 -300 {lab=vth_lo}
N -650 -860 -650 -240 {lab=vin}
N 420 -500 940 -500 {lab=rail}
N -700 -40 1500 -40 {lab=vssa}
C {ipin.sym} -700 -860 0 0 {name=p_vin lab=vin}
C {ipin.sym} -700 -800 0 0 {name=p_vth_hi lab=vth_hi}
C {ipin.sym} -700 -300 0 0 {name=p_vth_lo lab=vth_lo}
C {ipin.sym} -700 -1060 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -700 -1300 0 0 {name=p_pd lab=pd}
C {opin.sym} 1700 -830 0 0 {name=p_up lab=up}
C {opin.sym} 1700 -270 0 0 {name=p_dn lab=dn}
C {iopin.sym} -700 -1560 0 1 {name=p_vdda lab=vdda}
C {iopin.sym} -700 -40 0 1 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -1400 0 0 {name=MHDR l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -1000 0 1 {name=MBD l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -1000 0 0 {name=MBM l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -1110 0 0 {name=MBS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -1220 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -1220 0 0 {name=MPU l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -1000 0 0 {name=MBO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -1460 0 0 {name=MLH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -1350 0 0 {name=MIP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -1240 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 330 -1300 0 0 {name=l1 sig_type=std_logic lab=rail}
C {lab_pin.sym} -340 -1400 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_wire.sym} -500 -1400 0 0 {name=l3 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} -420 -1295 0 1 {name=l4 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -500 -1180 0 1 {name=l5 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -600 -1000 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_wire.sym} -100 -1045 0 0 {name=l7 sig_type=std_logic lab=bias_tap}
C {lab_pin.sym} -140 -1110 0 0 {name=l8 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 -1110 0 1 {name=l9 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 100 -1220 0 0 {name=l10 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 60 -1165 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} -640 -920 0 0 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -980 0 0 {name=MTUP l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -860 0 0 {name=MAUP l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -860 0 0 {name=MBUP l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -700 0 1 {name=MLUP l=10u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -700 0 0 {name=MKUP l=10u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -700 0 0 {name=MSUP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -700 0 0 {name=MRUP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -980 0 1 {name=MQUP l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -980 0 0 {name=MCUP l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -700 0 0 {name=MZUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -920 0 0 {name=MGPUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -780 0 0 {name=MGNUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -780 0 0 {name=MGQUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 390 -920 0 0 {name=l13 sig_type=std_logic lab=tail_up}
C {lab_wire.sym} 470 -700 0 0 {name=l14 sig_type=std_logic lab=mirror_up}
C {lab_wire.sym} 660 -780 0 0 {name=l15 sig_type=std_logic lab=stage1_up}
C {lab_wire.sym} 890 -980 0 0 {name=l16 sig_type=std_logic lab=replica_up}
C {lab_wire.sym} 1070 -870 0 0 {name=l17 sig_type=std_logic lab=stage2_up}
C {lab_pin.sym} 1060 -700 0 0 {name=l18 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1300 -990 0 1 {name=l19 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 1420 -920 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1460 -780 0 0 {name=l21 sig_type=std_logic lab=pd}
C {lab_pin.sym} 300 -600 0 0 {name=l22 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -420 0 0 {name=MTDN l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=MADN l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=MBDN l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -140 0 1 {name=MLDN l=10u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -140 0 0 {name=MKDN l=10u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -140 0 0 {name=MSDN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -140 0 0 {name=MRDN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -420 0 1 {name=MQDN l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -420 0 0 {name=MCDN l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -140 0 0 {name=MZDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -360 0 0 {name=MGPDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -220 0 0 {name=MGNDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -220 0 0 {name=MGQDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -420 0 0 {name=l23 sig_type=std_logic lab=pb}
C {lab_wire.sym} 390 -360 0 0 {name=l24 sig_type=std_logic lab=tail_dn}
C {lab_wire.sym} 470 -140 0 0 {name=l25 sig_type=std_logic lab=mirror_dn}
C {lab_wire.sym} 660 -220 0 0 {name=l26 sig_type=std_logic lab=stage1_dn}
C {lab_wire.sym} 890 -420 0 0 {name=l27 sig_type=std_logic lab=replica_dn}
C {lab_wire.sym} 1070 -310 0 0 {name=l28 sig_type=std_logic lab=stage2_dn}
C {lab_pin.sym} 1060 -140 0 0 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1300 -430 0 1 {name=l30 sig_type=std_logic lab=vlogic}
C {lab_pin.sym} 1420 -360 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1460 -220 0 0 {name=l32 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 -500 0 0 {name=l33 sig_type=std_logic lab=rail}
