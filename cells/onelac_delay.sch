v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {short header, off in pd} -250 -590 0 0 0.2 0.2 {}
T {PMOS mirror 1:1 at l 1u:
little gate charge kicked
back when ramp resets} -250 -470 0 0 0.2 0.2 {}
T {1:1 copy of the
window's bias diode} -250 -280 0 0 0.2 0.2 {}
T {15 x 15 um, 0.34 pF:
D 185 ns at fast_hot} 260 -80 0 0 0.2 0.2 {}
T {reset switch, wide
for a 2 ns restart} 440 -420 0 0 0.2 0.2 {}
T {holds ramp low in pd} 560 -80 0 0 0.2 0.2 {}
T {threshold inverter, strong PMOS and weak
long NMOS: trip 0.70 V at slow_cold and
1.02 V at fast_hot, so D spreads less} 780 -80 0 0 0.2 0.2 {}
T {done gated by start, falls at once} 1040 -610 0 0 0.2 0.2 {}
T {start inverter} 1540 -610 0 0 0.2 0.2 {}
N -300 -640 1520 -640 {lab=vddd}
N -300 -600 820 -600 {lab=vdda}
N -300 -100 1520 -100 {lab=vssa}
N -300 -540 -20 -540 {lab=pd}
N 20 -600 20 -540 {lab=vdda}
N 20 -510 20 -480 {lab=rail}
N 20 -480 320 -480 {lab=rail}
N 140 -480 140 -420 {lab=rail}
N 320 -480 320 -420 {lab=rail}
N 140 -390 140 -360 {lab=mirror}
N 140 -360 140 -330 {lab=mirror}
N 100 -420 100 -360 {lab=mirror}
N 100 -360 140 -360 {lab=mirror}
N 140 -360 260 -360 {lab=mirror}
N 260 -360 260 -420 {lab=mirror}
N 260 -420 280 -420 {lab=mirror}
N -300 -300 100 -300 {lab=ibias}
N 140 -300 140 -100 {lab=vssa}
N 320 -390 320 -300 {lab=ramp}
N 320 -300 320 -180 {lab=ramp}
N 320 -120 320 -100 {lab=vssa}
N 320 -300 520 -300 {lab=ramp}
N 520 -300 660 -300 {lab=ramp}
N 660 -300 760 -300 {lab=ramp}
N 520 -300 520 -280 {lab=ramp}
N 520 -250 520 -100 {lab=vssa}
N 660 -300 660 -280 {lab=ramp}
N 660 -250 660 -100 {lab=vssa}
N 760 -420 760 -300 {lab=ramp}
N 760 -300 760 -250 {lab=ramp}
N 760 -420 780 -420 {lab=ramp}
N 760 -250 780 -250 {lab=ramp}
N 820 -600 820 -420 {lab=vdda}
N 820 -390 820 -340 {lab=trip}
N 820 -340 820 -280 {lab=trip}
N 820 -250 820 -100 {lab=vssa}
N 820 -340 940 -340 {lab=trip}
N 940 -340 940 -430 {lab=trip}
N 940 -430 980 -430 {lab=trip}
N 940 -340 940 -200 {lab=trip}
N 940 -200 1100 -200 {lab=trip}
N 1100 -200 1100 -250 {lab=trip}
N 1100 -250 1120 -250 {lab=trip}
N 1020 -640 1020 -520 {lab=vddd}
N 1020 -490 1020 -460 {lab=stack}
N 1020 -430 1060 -430 {lab=vddd}
N 1020 -400 1020 -340 {lab=done}
N 1020 -340 1020 -280 {lab=done}
N 1020 -340 1160 -340 {lab=done}
N 1160 -340 1400 -340 {lab=done}
N 1160 -340 1160 -280 {lab=done}
N 1020 -250 1020 -100 {lab=vssa}
N 1160 -250 1160 -100 {lab=vssa}
N 1520 -640 1520 -520 {lab=vddd}
N 1520 -490 1520 -380 {lab=startb}
N 1520 -380 1520 -280 {lab=startb}
N 1520 -250 1520 -100 {lab=vssa}
N 1480 -520 1480 -380 {lab=start}
N 1480 -380 1480 -250 {lab=start}
N 1440 -380 1480 -380 {lab=start}
C {ipin.sym} 1440 -380 0 0 {name=p_start lab=start}
C {opin.sym} 1400 -340 0 0 {name=p_done lab=done}
C {ipin.sym} -300 -300 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -300 -540 0 0 {name=p_pd lab=pd}
C {iopin.sym} -300 -600 0 1 {name=p_vdda lab=vdda}
C {iopin.sym} -300 -640 0 1 {name=p_vddd lab=vddd}
C {iopin.sym} -300 -100 0 1 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=MH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -420 0 0 {name=MPD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=MPC l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -300 0 0 {name=MCN l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 -150 0 0 {name=CT model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=MR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -250 0 0 {name=MZ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -420 0 0 {name=MTP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=MTN l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -520 0 0 {name=MOS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -430 0 0 {name=MOT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -250 0 0 {name=MNT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -520 0 0 {name=MSP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=MSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 80 -480 0 0 {name=l1 sig_type=std_logic lab=rail}
C {lab_wire.sym} 200 -360 0 0 {name=l2 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 420 -300 0 0 {name=l3 sig_type=std_logic lab=ramp}
C {lab_wire.sym} 880 -340 0 0 {name=l4 sig_type=std_logic lab=trip}
C {lab_wire.sym} 1520 -440 0 0 {name=l5 sig_type=std_logic lab=startb}
C {lab_pin.sym} 480 -250 0 0 {name=l6 sig_type=std_logic lab=startb}
C {lab_pin.sym} 620 -250 0 0 {name=l7 sig_type=std_logic lab=pd}
C {lab_pin.sym} 980 -520 0 0 {name=l8 sig_type=std_logic lab=startb}
C {lab_pin.sym} 980 -250 0 0 {name=l9 sig_type=std_logic lab=startb}
C {lab_pin.sym} 1060 -430 0 1 {name=l10 sig_type=std_logic lab=vddd}
C {lab_wire.sym} 1020 -475 0 0 {name=l11 sig_type=std_logic lab=stack}
