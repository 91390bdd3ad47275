v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum pull-ups,
release only} 30 -305 0 0 0.2 0.2 {}
T {up nearest the
output: the event edge} 30 -125 0 0 0.2 0.2 {}
T {dec blocks up} 270 35 0 0 0.2 0.2 {}
T {drives the wide
request gates} 470 -305 0 0 0.2 0.2 {}
T {as MPRU1} 630 -305 0 0 0.2 0.2 {}
T {as MNRU1} 630 -125 0 0 0.2 0.2 {}
T {inc blocks dn} 870 35 0 0 0.2 0.2 {}
T {as MPRU} 1070 -305 0 0 0.2 0.2 {}
T {series pair,
wide for a fast clear} 1730 -355 0 0 0.2 0.2 {}
T {clear dominates:
incq low while clear} 2050 -355 0 0 0.2 0.2 {}
T {set by grantup} 2370 -355 0 0 0.2 0.2 {}
T {as MPIQ1} 2690 -355 0 0 0.2 0.2 {}
T {set by grantdn} 3010 -355 0 0 0.2 0.2 {}
T {minimum, light
load on the latch} 3330 -305 0 0 0.2 0.2 {}
T {drives kit
cell inputs} 3490 -305 0 0 0.2 0.2 {}
T {as MPI1} 3650 -305 0 0 0.2 0.2 {}
T {as MPI2} 3810 -305 0 0 0.2 0.2 {}
T {Decision latch: requests gated by the enables, mutual exclusion, two set-reset latches} -140 -570 0 0 0.4 0.4 {}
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
N 140 -40 170 -40 {}
N 140 -10 260 -10 {}
N 260 -10 260 10 {}
N 260 -450 260 -300 {}
N 260 -270 260 -240 {}
N 220 -300 220 40 {}
N 260 40 260 120 {}
N 20 -240 300 -240 {}
N 460 -450 460 -300 {}
N 460 -50 460 120 {}
N 460 -270 460 -80 {}
N 420 -300 420 -50 {}
N 460 -175 500 -175 {}
N 620 -450 620 -300 {}
N 620 -270 620 -240 {}
N 580 -300 580 -120 {}
N 620 -120 650 -120 {}
N 620 -90 740 -90 {}
N 740 -90 740 -70 {}
N 620 -240 620 -150 {}
N 740 -450 740 -300 {}
N 740 -270 740 -240 {}
N 700 -300 700 -40 {}
N 740 -40 770 -40 {}
N 740 -10 860 -10 {}
N 860 -10 860 10 {}
N 860 -450 860 -300 {}
N 860 -270 860 -240 {}
N 820 -300 820 40 {}
N 860 40 860 120 {}
N 620 -240 900 -240 {}
N 1060 -450 1060 -300 {}
N 1060 -50 1060 120 {}
N 1060 -270 1060 -80 {}
N 1020 -300 1020 -50 {}
N 1060 -175 1100 -175 {}
N 1200 -250 1120 -250 {}
N 1200 -230 1140 -230 {}
N 1200 -210 1160 -210 {}
N 1160 -210 1160 -450 {}
N 1200 -190 1180 -190 {}
N 1400 -250 1420 -250 {}
N 1400 -230 1440 -230 {}
N 1720 -50 1720 120 {}
N 1720 -80 1720 -110 {}
N 1680 -350 1680 -50 {}
N 1720 -450 1720 -350 {}
N 1720 -320 1840 -320 {}
N 1840 -320 1840 -290 {}
N 1840 -50 1840 120 {}
N 1840 -80 1840 -110 {}
N 1800 -260 1800 -50 {}
N 1840 -260 1870 -260 {}
N 1840 -230 1840 -110 {}
N 1720 -110 1880 -110 {}
N 2040 -50 2040 120 {}
N 2040 -80 2040 -110 {}
N 2000 -350 2000 -50 {}
N 2040 -450 2040 -350 {}
N 2040 -320 2160 -320 {}
N 2160 -320 2160 -290 {}
N 2160 -50 2160 120 {}
N 2160 -80 2160 -110 {}
N 2120 -260 2120 -50 {}
N 2160 -260 2190 -260 {}
N 2160 -230 2160 -110 {}
N 2040 -110 2200 -110 {}
N 2360 -50 2360 120 {}
N 2360 -80 2360 -110 {}
N 2320 -350 2320 -50 {}
N 2360 -450 2360 -350 {}
N 2360 -320 2480 -320 {}
N 2480 -320 2480 -290 {}
N 2480 -50 2480 120 {}
N 2480 -80 2480 -110 {}
N 2440 -260 2440 -50 {}
N 2480 -260 2510 -260 {}
N 2480 -230 2480 -110 {}
N 2360 -110 2520 -110 {}
N 2680 -50 2680 120 {}
N 2680 -80 2680 -110 {}
N 2640 -350 2640 -50 {}
N 2680 -450 2680 -350 {}
N 2680 -320 2800 -320 {}
N 2800 -320 2800 -290 {}
N 2800 -50 2800 120 {}
N 2800 -80 2800 -110 {}
N 2760 -260 2760 -50 {}
N 2800 -260 2830 -260 {}
N 2800 -230 2800 -110 {}
N 2680 -110 2840 -110 {}
N 3000 -50 3000 120 {}
N 3000 -80 3000 -110 {}
N 2960 -350 2960 -50 {}
N 3000 -450 3000 -350 {}
N 3000 -320 3120 -320 {}
N 3120 -320 3120 -290 {}
N 3120 -50 3120 120 {}
N 3120 -80 3120 -110 {}
N 3080 -260 3080 -50 {}
N 3120 -260 3150 -260 {}
N 3120 -230 3120 -110 {}
N 3000 -110 3160 -110 {}
N 3320 -450 3320 -300 {}
N 3320 -50 3320 120 {}
N 3320 -270 3320 -80 {}
N 3280 -300 3280 -50 {}
N 3320 -175 3360 -175 {}
N 3480 -450 3480 -300 {}
N 3480 -50 3480 120 {}
N 3480 -270 3480 -80 {}
N 3440 -300 3440 -50 {}
N 3480 -175 3520 -175 {}
N 3640 -450 3640 -300 {}
N 3640 -50 3640 120 {}
N 3640 -270 3640 -80 {}
N 3600 -300 3600 -50 {}
N 3640 -175 3680 -175 {}
N 3800 -450 3800 -300 {}
N 3800 -50 3800 120 {}
N 3800 -270 3800 -80 {}
N 3760 -300 3760 -50 {}
N 3800 -175 3840 -175 {}
N -140 -450 3960 -450 {}
N -140 120 3960 120 {}
N 1180 -190 1180 120 {}
N -20 -120 -20 200 {}
N -140 200 -20 200 {}
N 580 -120 580 230 {}
N -140 230 580 230 {}
N 100 -40 100 260 {}
N 1680 -50 1680 260 {}
N -140 260 1680 260 {}
N 700 -40 700 290 {}
N 1800 -50 1800 290 {}
N -140 290 1800 290 {}
N 220 40 220 320 {}
N 2760 -50 2760 320 {}
N 3160 -110 3160 320 {}
N 220 320 3160 320 {}
N 820 40 820 350 {}
N 2120 -50 2120 350 {}
N 2520 -110 2520 350 {}
N 820 350 2520 350 {}
N 300 -240 300 380 {}
N 420 -50 420 380 {}
N 300 380 420 380 {}
N 900 -240 900 410 {}
N 1020 -50 1020 410 {}
N 900 410 1020 410 {}
N 500 -175 500 440 {}
N 1120 -250 1120 440 {}
N 500 440 1120 440 {}
N 1100 -175 1100 470 {}
N 1140 -230 1140 470 {}
N 1100 470 1140 470 {}
N 1420 -250 1420 500 {}
N 2320 -50 2320 500 {}
N 1420 500 2320 500 {}
N 1440 -230 1440 530 {}
N 2960 -50 2960 530 {}
N 1440 530 2960 530 {}
N 1880 -110 1880 560 {}
N 2000 -50 2000 560 {}
N 2640 -50 2640 560 {}
N 1880 560 2640 560 {}
N 2200 -110 2200 590 {}
N 2440 -50 2440 590 {}
N 3280 -50 3280 590 {}
N 2200 590 3280 590 {}
N 2840 -110 2840 620 {}
N 3080 -50 3080 620 {}
N 3600 -50 3600 620 {}
N 2840 620 3600 620 {}
N 3360 -175 3360 650 {}
N 3440 -50 3440 650 {}
N 3360 650 3440 650 {}
N 3680 -175 3680 680 {}
N 3760 -50 3760 680 {}
N 3680 680 3760 680 {}
N 3520 -175 3520 710 {}
N 3520 710 3960 710 {}
N 3840 -175 3840 740 {}
N 3840 740 3960 740 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPRU1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNRU1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 50 -120 0 0 {name=l1 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 80 -90 0 0 {name=l2 sig_type=std_logic lab=ru1}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -300 0 0 {name=MPRU2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -40 0 0 {name=MNRU2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -40 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 200 -10 0 0 {name=l4 sig_type=std_logic lab=ru2}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=MPRU3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 0 {name=MNRU3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=MPRU l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -50 0 0 {name=MNRU l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPRD1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MNRD1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 650 -120 0 0 {name=l5 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 680 -90 0 0 {name=l6 sig_type=std_logic lab=rd1}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -300 0 0 {name=MPRD2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -40 0 0 {name=MNRD2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -40 0 0 {name=l7 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 800 -10 0 0 {name=l8 sig_type=std_logic lab=rd2}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -300 0 0 {name=MPRD3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 40 0 0 {name=MNRD3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=MPRD l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -50 0 0 {name=MNRD l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {onelac_mutex.sym} 1300 -260 0 0 {name=X1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -350 0 0 {name=MPC1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -50 0 0 {name=MNC1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1780 -320 0 0 {name=l9 sig_type=std_logic lab=clear_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -260 0 0 {name=MPC2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -50 0 0 {name=MNC2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -260 0 0 {name=l10 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -350 0 0 {name=MPIQ1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -50 0 0 {name=MNIQ1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2100 -320 0 0 {name=l11 sig_type=std_logic lab=iq_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -260 0 0 {name=MPIQ2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -50 0 0 {name=MNIQ2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2190 -260 0 0 {name=l12 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -350 0 0 {name=MPIB1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -50 0 0 {name=MNIB1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2420 -320 0 0 {name=l13 sig_type=std_logic lab=ib_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -260 0 0 {name=MPIB2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -50 0 0 {name=MNIB2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2510 -260 0 0 {name=l14 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -350 0 0 {name=MPDQ1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -50 0 0 {name=MNDQ1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2740 -320 0 0 {name=l15 sig_type=std_logic lab=dq_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -260 0 0 {name=MPDQ2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -50 0 0 {name=MNDQ2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2830 -260 0 0 {name=l16 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -350 0 0 {name=MPDB1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 -50 0 0 {name=MNDB1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3060 -320 0 0 {name=l17 sig_type=std_logic lab=db_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -260 0 0 {name=MPDB2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -50 0 0 {name=MNDB2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3150 -260 0 0 {name=l18 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -50 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 -300 0 0 {name=MPI2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 -50 0 0 {name=MNI2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -300 0 0 {name=MPD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 -50 0 0 {name=MND1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -300 0 0 {name=MPD2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 -50 0 0 {name=MND2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} -140 -450 0 1 {name=p1 lab=vddd}
C {iopin.sym} -140 120 0 1 {name=p2 lab=vssa}
C {ipin.sym} -140 200 0 0 {name=p3 lab=up}
C {ipin.sym} -140 230 0 0 {name=p4 lab=dn}
C {ipin.sym} -140 260 0 0 {name=p5 lab=en_up}
C {ipin.sym} -140 290 0 0 {name=p6 lab=en_dn}
C {lab_wire.sym} 225 320 0 0 {name=l19 sig_type=std_logic lab=decq_b}
C {lab_wire.sym} 825 350 0 0 {name=l20 sig_type=std_logic lab=incq_b}
C {lab_wire.sym} 305 380 0 0 {name=l21 sig_type=std_logic lab=requp_b}
C {lab_wire.sym} 905 410 0 0 {name=l22 sig_type=std_logic lab=reqdn_b}
C {lab_wire.sym} 505 440 0 0 {name=l23 sig_type=std_logic lab=requp}
C {lab_wire.sym} 1105 470 0 0 {name=l24 sig_type=std_logic lab=reqdn}
C {lab_wire.sym} 1425 500 0 0 {name=l25 sig_type=std_logic lab=grantup}
C {lab_wire.sym} 1445 530 0 0 {name=l26 sig_type=std_logic lab=grantdn}
C {lab_wire.sym} 1885 560 0 0 {name=l27 sig_type=std_logic lab=clear}
C {lab_wire.sym} 2205 590 0 0 {name=l28 sig_type=std_logic lab=incq}
C {lab_wire.sym} 2845 620 0 0 {name=l29 sig_type=std_logic lab=decq}
C {lab_wire.sym} 3365 650 0 0 {name=l30 sig_type=std_logic lab=inc_b}
C {lab_wire.sym} 3685 680 0 0 {name=l31 sig_type=std_logic lab=dec_b}
C {opin.sym} 3960 710 0 0 {name=p7 lab=inc}
C {opin.sym} 3960 740 0 0 {name=p8 lab=dec}
