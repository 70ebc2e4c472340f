v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/make_trim_cells.py} -500 -700 0 0 0.3 0.3 {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -570 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -500 -540 0 0 {name=p3 lab=VSS}
C {ipin.sym} -500 -500 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -500 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -470 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=INB}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDD}
T {input inverter on VDDD, own well} 60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {half of MPI, for a threshold near VDDD/2} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MP1 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l10 lab=LATCH}
C {lab_pin.sym} 520 -270 0 1 {name=l11 lab=LATCHB}
C {lab_pin.sym} 520 -300 0 1 {name=l12 lab=VDD}
T {weak, so MN1 wins at ss, -40 C, VDD 3.6 V, VDDD 1.08 V} 560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=LATCHB}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=VSS}
T {flips against up to seven MP1 in parallel there} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP2 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l18 lab=LATCHB}
C {lab_pin.sym} 1020 -270 0 1 {name=l19 lab=LATCH}
C {lab_pin.sym} 1020 -300 0 1 {name=l20 lab=VDD}
T {matches MP1} 1060 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=LATCH}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VSS}
T {matches MN1} 1060 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MPO1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l26 lab=LATCHB}
C {lab_pin.sym} 1520 -270 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 1520 -300 0 1 {name=l28 lab=VDD}
T {OUT and OUTB each drive up to 16 muxes} 1560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MNO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1480 0 0 0 {name=l30 lab=LATCHB}
C {lab_pin.sym} 1520 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l32 lab=VSS}
T {half of MPO1 for equal edges} 1560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MPO2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1980 -300 0 0 {name=l34 lab=OUT}
C {lab_pin.sym} 2020 -270 0 1 {name=l35 lab=OUTB}
C {lab_pin.sym} 2020 -300 0 1 {name=l36 lab=VDD}
T {as MPO1} 2060 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MNO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l37 lab=OUTB}
C {lab_pin.sym} 1980 0 0 0 {name=l38 lab=OUT}
C {lab_pin.sym} 2020 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l40 lab=VSS}
T {as MNO1} 2060 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPW1 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=VDDD}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=PULL1}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=VDD}
T {100 um pull-up gated by VDDD. Without VDDD it takes LATCHB high, so OUT is low. About 0.1 uA while OUT is high} 60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=MPW2 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l45 lab=PULL1}
C {lab_pin.sym} 480 400 0 0 {name=l46 lab=VDDD}
C {lab_pin.sym} 520 430 0 1 {name=l47 lab=PULL2}
C {lab_pin.sym} 520 400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MPW3 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l49 lab=PULL2}
C {lab_pin.sym} 980 400 0 0 {name=l50 lab=VDDD}
C {lab_pin.sym} 1020 430 0 1 {name=l51 lab=PULL3}
C {lab_pin.sym} 1020 400 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MPW4 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l53 lab=PULL3}
C {lab_pin.sym} 1480 400 0 0 {name=l54 lab=VDDD}
C {lab_pin.sym} 1520 430 0 1 {name=l55 lab=LATCHB}
C {lab_pin.sym} 1520 400 0 1 {name=l56 lab=VDD}
