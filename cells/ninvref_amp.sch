v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/make_core_cells.py from its size table} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=OUTA}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=OUTB}
C {opin.sym} -600 -250 0 0 {name=p6 lab=VG}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT_1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {tail: two bias units, 4 uA} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MT_2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MLA_1 l=20u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=OUTA}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=OUTA}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {load: 2 units, 800 um2 a side for offset, L 20 um for first-stage gain} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MLB_1 l=20u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=OUTB}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=OUTA}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MLA_2 l=20u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 lab=OUTA}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=OUTA}
C {lab_pin.sym} 820 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MLB_2 l=20u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l21 lab=OUTB}
C {lab_pin.sym} 1180 300 0 0 {name=l22 lab=OUTA}
C {lab_pin.sym} 1220 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MS_1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=VG}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=OUTB}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=VSS}
T {second stage: W/L 20 keeps 4 uA in weak inversion, gm 76 uS splits the VG pole} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CC model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l29 lab=VG}
C {lab_pin.sym} 0 930 0 1 {name=l30 lab=NCC}
T {Miller capacitor, 1.95 pF sets the crossover near 0.7 MHz} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RZ_1 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 1 {name=l31 lab=NCC}
C {lab_pin.sym} 400 930 0 1 {name=l32 lab=NRZ_1}
T {nulling resistor: 62 kOhm, far above 1/gm2, puts a left-half-plane zero near 1.7 MHz} 460 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RZ_2 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 1 {name=l33 lab=NRZ_1}
C {lab_pin.sym} 800 930 0 1 {name=l34 lab=NRZ_2}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RZ_3 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 1 {name=l35 lab=NRZ_2}
C {lab_pin.sym} 1200 930 0 1 {name=l36 lab=NRZ_3}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RZ_4 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l37 lab=NRZ_3}
C {lab_pin.sym} 0 1230 0 1 {name=l38 lab=NRZ_4}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RZ_5 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 1 {name=l39 lab=NRZ_4}
C {lab_pin.sym} 400 1230 0 1 {name=l40 lab=NRZ_5}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RZ_6 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 1 {name=l41 lab=NRZ_5}
C {lab_pin.sym} 800 1230 0 1 {name=l42 lab=OUTB}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CF model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 0 1530 0 1 {name=l44 lab=OUTA}
T {equal to CC: its current, mirrored into OUTB, cancels what CC injects there when VDD moves} 60 1420 0 0 0.2 0.2 {}
