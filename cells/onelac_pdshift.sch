v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter on vddd:
minimum devices} 110 -290 0 0 0.2 0.2 {}
T {cross-coupled PMOS w 0.3u: weak,
so the NMOS side wins with
vddd 0.18 V below vdda} 720 -470 0 0 0.2 0.2 {}
T {NMOS w 1u l 0.13u: short devices,
the least leakage when held off} 720 -210 0 0 0.2 0.2 {}
N -300 -500 620 -500 {lab=vdda}
N -300 -460 20 -460 {lab=vddd}
N 20 -460 20 -380 {lab=vddd}
N -300 -100 620 -100 {lab=vssa}
N 380 -500 380 -420 {lab=vdda}
N 620 -500 620 -420 {lab=vdda}
N 20 -260 20 -100 {lab=vssa}
N 380 -160 380 -100 {lab=vssa}
N 620 -160 620 -100 {lab=vssa}
N -300 -160 340 -160 {lab=pdl}
N -20 -380 -60 -380 {lab=pdl}
N -60 -380 -60 -160 {lab=pdl}
N -20 -260 -60 -260 {lab=pdl}
N 20 -350 20 -290 {lab=pdlb}
N 20 -320 500 -320 {lab=pdlb}
N 500 -320 500 -160 {lab=pdlb}
N 500 -160 580 -160 {lab=pdlb}
N 380 -390 380 -190 {lab=pdb}
N 620 -390 620 -190 {lab=pd}
N 420 -420 460 -420 {lab=pd}
N 460 -420 460 -340 {lab=pd}
N 460 -340 620 -340 {lab=pd}
N 580 -420 540 -420 {lab=pdb}
N 540 -420 540 -360 {lab=pdb}
N 540 -360 380 -360 {lab=pdb}
N 620 -280 1000 -280 {lab=pd}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=pdl}
C {opin.sym} 1000 -280 0 0 {name=p2 lab=pd}
C {iopin.sym} -300 -460 0 1 {name=p3 lab=vddd}
C {iopin.sym} -300 -500 0 1 {name=p4 lab=vdda}
C {iopin.sym} -300 -100 0 1 {name=p5 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -420 0 1 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=MPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -160 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 120 -320 0 0 {name=l1 sig_type=std_logic lab=pdlb}
C {lab_wire.sym} 380 -250 0 0 {name=l2 sig_type=std_logic lab=pdb}
