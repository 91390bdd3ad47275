v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier in weak inversion: I = n VT ln(8) / R, about 0.5 uA a branch at tt} -650 -800 0 0 0.25 0.25 {}
T {top switches w 0.5u l 0.13u: short devices,
driven hard off by pd,
cut every branch in power-down} 820 -665 0 0 0.2 0.2 {}
T {PMOS mirror w 2u l 2u:
long for output resistance,
1:1 in the core} 290 -690 0 0 0.2 0.2 {}
T {output w 4u l 2u ng 2: 2x the core,
about 1 uA into the window mirror} 820 -560 0 0 0.2 0.2 {}
T {M1 w 4u l 1u, M2 8x as
w 32u ng 8: weak inversion,
ln(8) sets the drop on R} 220 -290 0 0 0.2 0.2 {}
T {R = 4 x rppd w 0.5u l 67u,
about 140 kOhm:
rppd for its small tempco} 640 -320 0 0 0.2 0.2 {}
T {start-up: st is high while ng sits low,
and MST then pulls pg down
MSU w 0.15u l 20u: a weak pull-up,
tens of nA once running} -370 -670 0 0 0.2 0.2 {}
T {power-down clamps:
ng and st held at vssa} -150 -200 0 0 0.2 0.2 {}
N -700 -700 700 -700 {lab=vdda}
N -700 60 500 60 {lab=vssa}
N -400 -700 -400 -520 {lab=vdda}
N 200 -700 200 -620 {lab=vdda}
N 500 -700 500 -620 {lab=vdda}
N 700 -700 700 -620 {lab=vdda}
N -540 -420 -540 60 {lab=vssa}
N -400 -300 -400 60 {lab=vssa}
N -180 -380 -180 60 {lab=vssa}
N 60 -260 60 60 {lab=vssa}
N 200 -360 200 60 {lab=vssa}
N 200 -590 200 -520 {lab=ta}
N 500 -590 500 -520 {lab=tb}
N 700 -590 700 -520 {lab=tc}
N 200 -490 200 -390 {lab=ng}
N 500 -490 500 -390 {lab=pg}
N 240 -520 460 -520 {lab=pg}
N 440 -520 440 -450 {lab=pg}
N 440 -450 500 -450 {lab=pg}
N 240 -360 460 -360 {lab=ng}
N 260 -360 260 -430 {lab=ng}
N 260 -430 200 -430 {lab=ng}
N 500 -330 500 -300 {lab=rs}
N 500 -240 500 -220 {lab=ra}
N 500 -160 500 -140 {lab=rb}
N 500 -80 500 -60 {lab=rc}
N 500 0 500 60 {lab=vssa}
N 500 -360 620 -360 {lab=vssa}
N 500 -420 620 -420 {lab=pg}
N 620 -420 620 -520 {lab=pg}
N 620 -520 660 -520 {lab=pg}
N 700 -490 700 -440 {lab=ibias}
N 700 -440 1300 -440 {lab=ibias}
N -400 -490 -400 -330 {lab=st}
N -400 -380 -220 -380 {lab=st}
N -540 -450 -540 -470 {lab=st}
N -540 -470 -400 -470 {lab=st}
N -180 -410 -180 -460 {lab=pg}
N -180 -460 440 -460 {lab=pg}
N 200 -410 -50 -410 {lab=ng}
N -50 -410 -50 -300 {lab=ng}
N -50 -300 -360 -300 {lab=ng}
N 60 -290 60 -410 {lab=ng}
N -700 -420 -580 -420 {lab=pd}
C {ipin.sym} -700 -420 0 0 {name=p1 lab=pd}
C {opin.sym} 1300 -440 0 0 {name=p2 lab=ibias}
C {iopin.sym} -700 -700 0 1 {name=p3 lab=vdda}
C {iopin.sym} -700 60 0 1 {name=p4 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -620 0 0 {name=MSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -620 0 0 {name=MSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -620 0 0 {name=MSC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -520 0 1 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -520 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -520 0 0 {name=M5 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -360 0 1 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -360 0 0 {name=M2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 -270 0 0 {name=RA w=0.5u l=67u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 -190 0 0 {name=RB w=0.5u l=67u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 -110 0 0 {name=RC w=0.5u l=67u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 -30 0 0 {name=RD w=0.5u l=67u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -520 0 0 {name=MSU l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -300 0 1 {name=MSS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -380 0 0 {name=MST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -260 0 0 {name=MPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -420 0 0 {name=MPS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 200 -570 0 0 {name=l1 sig_type=std_logic lab=ta}
C {lab_wire.sym} 500 -570 0 0 {name=l2 sig_type=std_logic lab=tb}
C {lab_wire.sym} 700 -570 0 0 {name=l3 sig_type=std_logic lab=tc}
C {lab_wire.sym} 360 -520 0 0 {name=l4 sig_type=std_logic lab=pg}
C {lab_wire.sym} 360 -360 0 0 {name=l5 sig_type=std_logic lab=ng}
C {lab_wire.sym} 500 -310 0 0 {name=l6 sig_type=std_logic lab=rs}
C {lab_wire.sym} 500 -230 0 0 {name=l7 sig_type=std_logic lab=ra}
C {lab_wire.sym} 500 -150 0 0 {name=l8 sig_type=std_logic lab=rb}
C {lab_wire.sym} 500 -70 0 0 {name=l9 sig_type=std_logic lab=rc}
C {lab_pin.sym} 620 -360 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {lab_wire.sym} -400 -420 0 0 {name=l11 sig_type=std_logic lab=st}
C {lab_pin.sym} -440 -520 0 0 {name=l12 sig_type=std_logic lab=pd}
C {lab_pin.sym} 160 -620 0 0 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} 460 -620 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 660 -620 0 0 {name=l15 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -260 0 0 {name=l16 sig_type=std_logic lab=pd}
