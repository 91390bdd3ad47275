v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=pd}
C {opin.sym} -600 -160 0 0 {name=p2 lab=ibias}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vdda}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=vssa}
T {beta multiplier in weak inversion: I = n VT ln(8) / R, about 0.5 uA a branch at tt} 0 -560 0 0 0.2 0.2 {}
T {top switches w 0.5u l 0.13u: short devices, driven hard off by pd, cut every branch in power-down} 0 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -370 0 1 {name=l7 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 -400 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 -400 0 0 {name=l10 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 -370 0 1 {name=l11 sig_type=std_logic lab=tb}
C {lab_pin.sym} 320 -400 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MSC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 -400 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 -370 0 1 {name=l15 sig_type=std_logic lab=tc}
C {lab_pin.sym} 620 -400 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {PMOS mirror w 2u l 2u: long for output resistance, 1:1 in the core} 0 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l17 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 -250 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -220 0 1 {name=l19 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 -250 0 1 {name=l20 sig_type=std_logic lab=ta}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l21 sig_type=std_logic lab=tb}
C {lab_pin.sym} 280 -250 0 0 {name=l22 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -220 0 1 {name=l23 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -250 0 1 {name=l24 sig_type=std_logic lab=tb}
T {output w 4u l 2u ng 2: 2x the core, about 1 uA into the window mirror} 600 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=M5 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l25 sig_type=std_logic lab=tc}
C {lab_pin.sym} 580 -250 0 0 {name=l26 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 -220 0 1 {name=l27 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -250 0 1 {name=l28 sig_type=std_logic lab=tc}
T {M1 w 4u l 1u, M2 8x as w 32u ng 8: weak inversion, ln(8) sets the drop on R} 0 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l29 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 -50 0 0 {name=l30 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 -20 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 -50 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=M2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 -50 0 0 {name=l34 sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 -20 0 1 {name=l35 sig_type=std_logic lab=rs}
C {lab_pin.sym} 320 -50 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {R = 4 x rppd w 0.5u l 67u, about 140 kOhm: rppd for its small tempco} 300 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RA w=0.5u l=67u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 1 {name=l37 sig_type=std_logic lab=rs}
C {lab_pin.sym} 300 130 0 1 {name=l38 sig_type=std_logic lab=ra}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RB w=0.5u l=67u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l39 sig_type=std_logic lab=ra}
C {lab_pin.sym} 300 230 0 1 {name=l40 sig_type=std_logic lab=rb}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RC w=0.5u l=67u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 1 {name=l41 sig_type=std_logic lab=rb}
C {lab_pin.sym} 300 330 0 1 {name=l42 sig_type=std_logic lab=rc}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RD w=0.5u l=67u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 1 {name=l43 sig_type=std_logic lab=rc}
C {lab_pin.sym} 300 430 0 1 {name=l44 sig_type=std_logic lab=vssa}
T {start-up: st is high while ng sits low, and MST then pulls pg down} 700 -130 0 0 0.2 0.2 {}
T {MSU w 0.15u l 20u: a weak pull-up, tens of nA once running} 700 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -20 0 0 {name=MSU l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -50 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 -20 0 0 {name=l46 sig_type=std_logic lab=pd}
C {lab_pin.sym} 720 10 0 1 {name=l47 sig_type=std_logic lab=st}
C {lab_pin.sym} 720 -20 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MSS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 50 0 1 {name=l49 sig_type=std_logic lab=st}
C {lab_pin.sym} 680 80 0 0 {name=l50 sig_type=std_logic lab=ng}
C {lab_pin.sym} 720 110 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 80 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=MST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 50 0 1 {name=l53 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 80 0 0 {name=l54 sig_type=std_logic lab=st}
C {lab_pin.sym} 1020 110 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 80 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {power-down clamps: ng and st held at vssa} 700 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 210 0 1 {name=l57 sig_type=std_logic lab=ng}
C {lab_pin.sym} 680 240 0 0 {name=l58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 720 270 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 240 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MPS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l61 sig_type=std_logic lab=st}
C {lab_pin.sym} 980 240 0 0 {name=l62 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 270 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 240 0 1 {name=l64 sig_type=std_logic lab=vssa}
