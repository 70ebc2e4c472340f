v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/make_core_cells.py from its size table} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=VG}
C {opin.sym} -600 -340 0 0 {name=p3 lab=VA}
C {opin.sym} -600 -310 0 0 {name=p4 lab=VB}
C {opin.sym} -600 -280 0 0 {name=p5 lab=VTOP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MM_1 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VG}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {master: 4 units, 4 uA of second-stage current} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MM_2 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VG}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MM_3 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VG}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MM_4 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VG}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MVA_1 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=VG}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=VA}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDD}
T {VA branch: 5 units, 250 um2 for matching, W/L 2 for gm on VG} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MVA_2 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=VG}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=VA}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MVA_3 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=VG}
C {lab_pin.sym} 820 330 0 1 {name=l27 lab=VA}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MVA_4 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=VG}
C {lab_pin.sym} 1220 330 0 1 {name=l31 lab=VA}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MVA_5 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l34 lab=VG}
C {lab_pin.sym} 1620 330 0 1 {name=l35 lab=VA}
C {lab_pin.sym} 1620 300 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MVB_1 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=VG}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=VB}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=VDD}
T {VB branch: 5 units, 250 um2 for matching, W/L 2 for gm on VG} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MVB_2 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=VG}
C {lab_pin.sym} 420 630 0 1 {name=l43 lab=VB}
C {lab_pin.sym} 420 600 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MVB_3 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l46 lab=VG}
C {lab_pin.sym} 820 630 0 1 {name=l47 lab=VB}
C {lab_pin.sym} 820 600 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MVB_4 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=VG}
C {lab_pin.sym} 1220 630 0 1 {name=l51 lab=VB}
C {lab_pin.sym} 1220 600 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MVB_5 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l54 lab=VG}
C {lab_pin.sym} 1620 630 0 1 {name=l55 lab=VB}
C {lab_pin.sym} 1620 600 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MVTOP_1 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=VG}
C {lab_pin.sym} 20 930 0 1 {name=l59 lab=VTOP}
C {lab_pin.sym} 20 900 0 1 {name=l60 lab=VDD}
T {VTOP branch: 5 units, 250 um2 for matching, W/L 2 for gm on VG} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MVTOP_2 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l62 lab=VG}
C {lab_pin.sym} 420 930 0 1 {name=l63 lab=VTOP}
C {lab_pin.sym} 420 900 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MVTOP_3 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l66 lab=VG}
C {lab_pin.sym} 820 930 0 1 {name=l67 lab=VTOP}
C {lab_pin.sym} 820 900 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MVTOP_4 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l70 lab=VG}
C {lab_pin.sym} 1220 930 0 1 {name=l71 lab=VTOP}
C {lab_pin.sym} 1220 900 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MVTOP_5 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l74 lab=VG}
C {lab_pin.sym} 1620 930 0 1 {name=l75 lab=VTOP}
C {lab_pin.sym} 1620 900 0 1 {name=l76 lab=VDD}
