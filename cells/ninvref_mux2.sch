v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/make_trim_cells.py} -500 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -430 0 0 {name=p3 lab=A}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=B}
C {ipin.sym} -400 -370 0 0 {name=p5 lab=S}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=SB}
C {opin.sym} -300 -430 0 0 {name=p7 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {NMOS carries the low taps} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=A}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=S}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VDD}
T {twice as wide, for taps near 1.4 V at VDD 2.3 V} 60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MNB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=B}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=S}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
T {as MNA} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MPB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l13 lab=B}
C {lab_pin.sym} 480 -300 0 0 {name=l14 lab=SB}
C {lab_pin.sym} 520 -270 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 520 -300 0 1 {name=l16 lab=VDD}
T {as MPA} 560 -380 0 0 0.2 0.2 {}
