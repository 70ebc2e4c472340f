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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MLA_1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=OUTA}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=OUTA}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=NLA_1}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {load: 4 strings of 2, W/L 2 and 800 um2 a side for offset} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MLA_2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=NLA_1}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=OUTA}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MLB_1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 lab=OUTB}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=OUTA}
C {lab_pin.sym} 820 330 0 1 {name=l19 lab=NLB_1}
C {lab_pin.sym} 820 300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MLB_2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l21 lab=NLB_1}
C {lab_pin.sym} 1180 300 0 0 {name=l22 lab=OUTA}
C {lab_pin.sym} 1220 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MLA_3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=OUTA}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=OUTA}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=NLA_2}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MLA_4 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l29 lab=NLA_2}
C {lab_pin.sym} 380 600 0 0 {name=l30 lab=OUTA}
C {lab_pin.sym} 420 630 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MLB_3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l33 lab=OUTB}
C {lab_pin.sym} 780 600 0 0 {name=l34 lab=OUTA}
C {lab_pin.sym} 820 630 0 1 {name=l35 lab=NLB_2}
C {lab_pin.sym} 820 600 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MLB_4 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l37 lab=NLB_2}
C {lab_pin.sym} 1180 600 0 0 {name=l38 lab=OUTA}
C {lab_pin.sym} 1220 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MLA_5 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l41 lab=OUTA}
C {lab_pin.sym} -20 900 0 0 {name=l42 lab=OUTA}
C {lab_pin.sym} 20 930 0 1 {name=l43 lab=NLA_3}
C {lab_pin.sym} 20 900 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MLA_6 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l45 lab=NLA_3}
C {lab_pin.sym} 380 900 0 0 {name=l46 lab=OUTA}
C {lab_pin.sym} 420 930 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MLB_5 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l49 lab=OUTB}
C {lab_pin.sym} 780 900 0 0 {name=l50 lab=OUTA}
C {lab_pin.sym} 820 930 0 1 {name=l51 lab=NLB_3}
C {lab_pin.sym} 820 900 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MLB_6 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l53 lab=NLB_3}
C {lab_pin.sym} 1180 900 0 0 {name=l54 lab=OUTA}
C {lab_pin.sym} 1220 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MLA_7 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l57 lab=OUTA}
C {lab_pin.sym} -20 1200 0 0 {name=l58 lab=OUTA}
C {lab_pin.sym} 20 1230 0 1 {name=l59 lab=NLA_4}
C {lab_pin.sym} 20 1200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MLA_8 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l61 lab=NLA_4}
C {lab_pin.sym} 380 1200 0 0 {name=l62 lab=OUTA}
C {lab_pin.sym} 420 1230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MLB_7 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l65 lab=OUTB}
C {lab_pin.sym} 780 1200 0 0 {name=l66 lab=OUTA}
C {lab_pin.sym} 820 1230 0 1 {name=l67 lab=NLB_4}
C {lab_pin.sym} 820 1200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MLB_8 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l69 lab=NLB_4}
C {lab_pin.sym} 1180 1200 0 0 {name=l70 lab=OUTA}
C {lab_pin.sym} 1220 1230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MS_1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l73 lab=VG}
C {lab_pin.sym} -20 1500 0 0 {name=l74 lab=OUTB}
C {lab_pin.sym} 20 1530 0 1 {name=l75 lab=NMS}
C {lab_pin.sym} 20 1500 0 1 {name=l76 lab=VSS}
T {second stage: W/L 20, about 4 uA in weak inversion} 60 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=RS_1 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 1 {name=l77 lab=NMS}
C {lab_pin.sym} 400 1530 0 1 {name=l78 lab=NRS_1}
T {source resistor: 31 kOhm, so a drift of OUTB while VDD is low returns as a small current error} 460 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=RS_2 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1470 0 1 {name=l79 lab=NRS_1}
C {lab_pin.sym} 800 1530 0 1 {name=l80 lab=NRS_2}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=RS_3 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 1 {name=l81 lab=NRS_2}
C {lab_pin.sym} 1200 1530 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CC_1 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l83 lab=NCC}
C {lab_pin.sym} 0 1830 0 1 {name=l84 lab=VSS}
T {two 63 um cmim, 12 pF in all, each under the kit's largest MIM (75 um square); bottom plate grounded} 60 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CC_2 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l85 lab=NCC}
C {lab_pin.sym} 400 1830 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=RZ_1 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 1 {name=l87 lab=NCC}
C {lab_pin.sym} 800 1830 0 1 {name=l88 lab=NRZ_1}
T {zero resistor: 31 kOhm, a zero near 0.4 MHz above the 0.12 to 0.15 MHz crossover} 860 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RZ_2 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 1 {name=l89 lab=NRZ_1}
C {lab_pin.sym} 1200 1830 0 1 {name=l90 lab=NRZ_2}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RZ_3 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l91 lab=NRZ_2}
C {lab_pin.sym} 0 2130 0 1 {name=l92 lab=OUTB}
