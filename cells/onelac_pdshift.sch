v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=pdl}
C {opin.sym} -600 -160 0 0 {name=p2 lab=pd}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vddd}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=vdda}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=vssa}
T {input inverter on vddd: minimum devices} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l6 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 -400 0 0 {name=l7 sig_type=std_logic lab=pdl}
C {lab_pin.sym} 20 -370 0 1 {name=l8 sig_type=std_logic lab=pdlb}
C {lab_pin.sym} 20 -400 0 1 {name=l9 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l10 sig_type=std_logic lab=pdlb}
C {lab_pin.sym} -20 -300 0 0 {name=l11 sig_type=std_logic lab=pdl}
C {lab_pin.sym} 20 -270 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 -300 0 1 {name=l13 sig_type=std_logic lab=vssa}
T {cross-coupled PMOS w 0.3u: weak, so the NMOS side wins with vddd 0.18 V below vdda} 300 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 -400 0 0 {name=l15 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 -370 0 1 {name=l16 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 -400 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 -400 0 0 {name=l19 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 -370 0 1 {name=l20 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 -400 0 1 {name=l21 sig_type=std_logic lab=vdda}
T {NMOS w 1u l 0.13u: short devices, the least leakage when held off} 300 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l22 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 280 -150 0 0 {name=l23 sig_type=std_logic lab=pdl}
C {lab_pin.sym} 320 -120 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 -150 0 1 {name=l25 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 580 -150 0 0 {name=l27 sig_type=std_logic lab=pdlb}
C {lab_pin.sym} 620 -120 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 -150 0 1 {name=l29 sig_type=std_logic lab=vssa}
