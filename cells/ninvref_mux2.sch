v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS carries the low taps} 20 -40 0 0 0.2 0.2 {}
T {twice as wide, for taps near 1.4 V at VDDT 2.25 V} 450 -220 0 0 0.2 0.2 {}
T {as MNA} 20 200 0 0 0.2 0.2 {}
T {as MPA} 450 20 0 0 0.2 0.2 {}
N -100 -300 430 -300 {lab=VDDT}
N -100 300 170 300 {lab=VSS}
N 180 -180 180 -150 {lab=A}
N 180 -180 420 -180 {lab=A}
N 420 -180 420 -150 {lab=A}
N -100 -180 180 -180 {lab=A}
N 180 -90 180 -60 {lab=Y}
N 180 -60 420 -60 {lab=Y}
N 420 -90 420 -60 {lab=Y}
N 420 -60 560 -60 {lab=Y}
N 220 -120 240 -120 {lab=SB}
N 360 -120 380 -120 {lab=S}
N 170 -120 180 -120 {lab=VSS}
N 170 -120 170 -70 {lab=VSS}
N 420 -120 430 -120 {lab=VDDT}
N 430 -300 430 -120 {lab=VDDT}
N 180 60 180 90 {lab=B}
N 180 60 420 60 {lab=B}
N 420 60 420 90 {lab=B}
N -100 60 180 60 {lab=B}
N 180 150 180 180 {lab=Y}
N 180 180 420 180 {lab=Y}
N 420 150 420 180 {lab=Y}
N 420 180 560 180 {lab=Y}
N 220 120 240 120 {lab=S}
N 360 120 380 120 {lab=SB}
N 170 120 180 120 {lab=VSS}
N 170 120 170 300 {lab=VSS}
N 420 120 430 120 {lab=VDDT}
N 430 70 430 120 {lab=VDDT}
N 560 0 560 180 {lab=Y}
N 560 0 640 0 {lab=Y}
N 560 -60 560 0 {lab=Y}
C {iopin.sym} -100 -300 0 1 {name=p1 lab=VDDT}
C {iopin.sym} -100 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 -180 0 0 {name=p3 lab=A}
C {ipin.sym} -100 60 0 0 {name=p4 lab=B}
C {ipin.sym} -100 -20 0 0 {name=p5 lab=S}
C {ipin.sym} -100 20 0 0 {name=p6 lab=SB}
C {opin.sym} 640 0 0 0 {name=p7 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 0 1 {name=MNA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -120 0 0 {name=MPA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 120 0 1 {name=MNB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 0 {name=MPB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -120 0 1 {name=l1 lab=SB}
C {lab_pin.sym} 360 -120 0 0 {name=l2 lab=S}
C {lab_pin.sym} 170 -70 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 240 120 0 1 {name=l4 lab=S}
C {lab_pin.sym} 360 120 0 0 {name=l5 lab=SB}
C {lab_pin.sym} 430 70 0 1 {name=l6 lab=VDDT}
