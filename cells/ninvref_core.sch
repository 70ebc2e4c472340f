v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/make_core_cells.py from its size table} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VSS}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VA}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VB}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VTOP}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=TAIL}
C {opin.sym} -600 -250 0 0 {name=p6 lab=OUTA}
C {opin.sym} -600 -220 0 0 {name=p7 lab=OUTB}
C {opin.sym} -600 -190 0 0 {name=p8 lab=TAP0}
C {opin.sym} -600 -160 0 0 {name=p9 lab=TAP1}
C {opin.sym} -600 -130 0 0 {name=p10 lab=TAP2}
C {opin.sym} -600 -100 0 0 {name=p11 lab=TAP3}
C {opin.sym} -600 -70 0 0 {name=p12 lab=TAP4}
C {opin.sym} -600 -40 0 0 {name=p13 lab=TAP5}
C {opin.sym} -600 -10 0 0 {name=p14 lab=TAP6}
C {opin.sym} -600 20 0 0 {name=p15 lab=TAP7}
C {opin.sym} -600 50 0 0 {name=p16 lab=TAP8}
C {opin.sym} -600 80 0 0 {name=p17 lab=TAP9}
C {opin.sym} -600 110 0 0 {name=p18 lab=TAP10}
C {opin.sym} -600 140 0 0 {name=p19 lab=TAP11}
C {opin.sym} -600 170 0 0 {name=p20 lab=TAP12}
C {opin.sym} -600 200 0 0 {name=p21 lab=TAP13}
C {opin.sym} -600 230 0 0 {name=p22 lab=TAP14}
C {opin.sym} -600 260 0 0 {name=p23 lab=TAP15}
C {opin.sym} -600 290 0 0 {name=p24 lab=TAP16}
C {opin.sym} -600 320 0 0 {name=p25 lab=TAP17}
C {opin.sym} -600 350 0 0 {name=p26 lab=TAP18}
C {opin.sym} -600 380 0 0 {name=p27 lab=TAP19}
C {opin.sym} -600 410 0 0 {name=p28 lab=TAP20}
C {opin.sym} -600 440 0 0 {name=p29 lab=TAP21}
C {opin.sym} -600 470 0 0 {name=p30 lab=TAP22}
C {opin.sym} -600 500 0 0 {name=p31 lab=TAP23}
C {opin.sym} -600 530 0 0 {name=p32 lab=TAP24}
C {opin.sym} -600 560 0 0 {name=p33 lab=TAP25}
C {opin.sym} -600 590 0 0 {name=p34 lab=TAP26}
C {opin.sym} -600 620 0 0 {name=p35 lab=TAP27}
C {opin.sym} -600 650 0 0 {name=p36 lab=TAP28}
C {opin.sym} -600 680 0 0 {name=p37 lab=TAP29}
C {opin.sym} -600 710 0 0 {name=p38 lab=TAP30}
C {opin.sym} -600 740 0 0 {name=p39 lab=TAP31}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VA}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=VSS}
T {Q1: 2 units, which halves the dVBE mismatch of a single unit} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VA}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VA}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=NQ2}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=NQ2}
C {lab_pin.sym} 20 300 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l12 lab=VSS}
T {Q2: 16 units, N = 8 against Q1} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=NQ2}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=NQ2}
C {lab_pin.sym} 420 300 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 330 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 270 0 1 {name=l17 lab=NQ2}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=NQ2}
C {lab_pin.sym} 820 300 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 330 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 270 0 1 {name=l21 lab=NQ2}
C {lab_pin.sym} 1180 300 0 0 {name=l22 lab=NQ2}
C {lab_pin.sym} 1220 300 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 330 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 300 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 270 0 1 {name=l25 lab=NQ2}
C {lab_pin.sym} 1580 300 0 0 {name=l26 lab=NQ2}
C {lab_pin.sym} 1620 300 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1620 330 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 270 0 1 {name=l29 lab=NQ2}
C {lab_pin.sym} 1980 300 0 0 {name=l30 lab=NQ2}
C {lab_pin.sym} 2020 300 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2020 330 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 300 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 270 0 1 {name=l33 lab=NQ2}
C {lab_pin.sym} 2380 300 0 0 {name=l34 lab=NQ2}
C {lab_pin.sym} 2420 300 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2420 330 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 300 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 270 0 1 {name=l37 lab=NQ2}
C {lab_pin.sym} 2780 300 0 0 {name=l38 lab=NQ2}
C {lab_pin.sym} 2820 300 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2820 330 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=NQ2}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=NQ2}
C {lab_pin.sym} 20 600 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 630 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 570 0 1 {name=l45 lab=NQ2}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=NQ2}
C {lab_pin.sym} 420 600 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 420 630 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 1 {name=l49 lab=NQ2}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=NQ2}
C {lab_pin.sym} 820 600 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 820 630 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 1 {name=l53 lab=NQ2}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=NQ2}
C {lab_pin.sym} 1220 600 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 630 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 570 0 1 {name=l57 lab=NQ2}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=NQ2}
C {lab_pin.sym} 1620 600 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1620 630 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 570 0 1 {name=l61 lab=NQ2}
C {lab_pin.sym} 1980 600 0 0 {name=l62 lab=NQ2}
C {lab_pin.sym} 2020 600 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2020 630 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 600 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 570 0 1 {name=l65 lab=NQ2}
C {lab_pin.sym} 2380 600 0 0 {name=l66 lab=NQ2}
C {lab_pin.sym} 2420 600 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2420 630 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 600 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 570 0 1 {name=l69 lab=NQ2}
C {lab_pin.sym} 2780 600 0 0 {name=l70 lab=NQ2}
C {lab_pin.sym} 2820 600 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2820 630 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=NQ3}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=NQ3}
C {lab_pin.sym} 20 900 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 930 0 1 {name=l76 lab=VSS}
T {Q3: one unit at the full 5 uA branch current} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R3_1 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l77 lab=VB}
C {lab_pin.sym} 0 1230 0 1 {name=l78 lab=NR3_1}
T {R3: 9 units of 1.2 kOhm, dVBE / 5 uA} 60 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R3_2 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 1 {name=l79 lab=NR3_1}
C {lab_pin.sym} 400 1230 0 1 {name=l80 lab=NR3_2}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R3_3 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 1 {name=l81 lab=NR3_2}
C {lab_pin.sym} 800 1230 0 1 {name=l82 lab=NR3_3}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R3_4 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l83 lab=NR3_3}
C {lab_pin.sym} 1200 1230 0 1 {name=l84 lab=NR3_4}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R3_5 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 1 {name=l85 lab=NR3_4}
C {lab_pin.sym} 1600 1230 0 1 {name=l86 lab=NR3_5}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R3_6 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 1 {name=l87 lab=NR3_5}
C {lab_pin.sym} 2000 1230 0 1 {name=l88 lab=NR3_6}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=R3_7 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 1 {name=l89 lab=NR3_6}
C {lab_pin.sym} 2400 1230 0 1 {name=l90 lab=NR3_7}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=R3_8 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1170 0 1 {name=l91 lab=NR3_7}
C {lab_pin.sym} 2800 1230 0 1 {name=l92 lab=NR3_8}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R3_9 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l93 lab=NR3_8}
C {lab_pin.sym} 0 1530 0 1 {name=l94 lab=NQ2}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R2B_1 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l95 lab=NR2_1}
C {lab_pin.sym} 0 1830 0 1 {name=l96 lab=NQ3}
T {R2base: 39 units and a 6.5u piece put the zero-TC point on TAP16} 60 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=R2B_2 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1770 0 1 {name=l97 lab=NR2_2}
C {lab_pin.sym} 400 1830 0 1 {name=l98 lab=NR2_1}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=R2B_3 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 1 {name=l99 lab=NR2_3}
C {lab_pin.sym} 800 1830 0 1 {name=l100 lab=NR2_2}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=R2B_4 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 1 {name=l101 lab=NR2_4}
C {lab_pin.sym} 1200 1830 0 1 {name=l102 lab=NR2_3}
C {sg13g2_pr/rppd.sym} 1600 1800 0 0 {name=R2B_5 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1770 0 1 {name=l103 lab=NR2_5}
C {lab_pin.sym} 1600 1830 0 1 {name=l104 lab=NR2_4}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=R2B_6 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1770 0 1 {name=l105 lab=NR2_6}
C {lab_pin.sym} 2000 1830 0 1 {name=l106 lab=NR2_5}
C {sg13g2_pr/rppd.sym} 2400 1800 0 0 {name=R2B_7 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1770 0 1 {name=l107 lab=NR2_7}
C {lab_pin.sym} 2400 1830 0 1 {name=l108 lab=NR2_6}
C {sg13g2_pr/rppd.sym} 2800 1800 0 0 {name=R2B_8 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1770 0 1 {name=l109 lab=NR2_8}
C {lab_pin.sym} 2800 1830 0 1 {name=l110 lab=NR2_7}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=R2B_9 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l111 lab=NR2_9}
C {lab_pin.sym} 0 2130 0 1 {name=l112 lab=NR2_8}
C {sg13g2_pr/rppd.sym} 400 2100 0 0 {name=R2B_10 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2070 0 1 {name=l113 lab=NR2_10}
C {lab_pin.sym} 400 2130 0 1 {name=l114 lab=NR2_9}
C {sg13g2_pr/rppd.sym} 800 2100 0 0 {name=R2B_11 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2070 0 1 {name=l115 lab=NR2_11}
C {lab_pin.sym} 800 2130 0 1 {name=l116 lab=NR2_10}
C {sg13g2_pr/rppd.sym} 1200 2100 0 0 {name=R2B_12 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2070 0 1 {name=l117 lab=NR2_12}
C {lab_pin.sym} 1200 2130 0 1 {name=l118 lab=NR2_11}
C {sg13g2_pr/rppd.sym} 1600 2100 0 0 {name=R2B_13 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2070 0 1 {name=l119 lab=NR2_13}
C {lab_pin.sym} 1600 2130 0 1 {name=l120 lab=NR2_12}
C {sg13g2_pr/rppd.sym} 2000 2100 0 0 {name=R2B_14 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2070 0 1 {name=l121 lab=NR2_14}
C {lab_pin.sym} 2000 2130 0 1 {name=l122 lab=NR2_13}
C {sg13g2_pr/rppd.sym} 2400 2100 0 0 {name=R2B_15 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2070 0 1 {name=l123 lab=NR2_15}
C {lab_pin.sym} 2400 2130 0 1 {name=l124 lab=NR2_14}
C {sg13g2_pr/rppd.sym} 2800 2100 0 0 {name=R2B_16 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2070 0 1 {name=l125 lab=NR2_16}
C {lab_pin.sym} 2800 2130 0 1 {name=l126 lab=NR2_15}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R2B_17 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 1 {name=l127 lab=NR2_17}
C {lab_pin.sym} 0 2430 0 1 {name=l128 lab=NR2_16}
C {sg13g2_pr/rppd.sym} 400 2400 0 0 {name=R2B_18 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2370 0 1 {name=l129 lab=NR2_18}
C {lab_pin.sym} 400 2430 0 1 {name=l130 lab=NR2_17}
C {sg13g2_pr/rppd.sym} 800 2400 0 0 {name=R2B_19 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2370 0 1 {name=l131 lab=NR2_19}
C {lab_pin.sym} 800 2430 0 1 {name=l132 lab=NR2_18}
C {sg13g2_pr/rppd.sym} 1200 2400 0 0 {name=R2B_20 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2370 0 1 {name=l133 lab=NR2_20}
C {lab_pin.sym} 1200 2430 0 1 {name=l134 lab=NR2_19}
C {sg13g2_pr/rppd.sym} 1600 2400 0 0 {name=R2B_21 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2370 0 1 {name=l135 lab=NR2_21}
C {lab_pin.sym} 1600 2430 0 1 {name=l136 lab=NR2_20}
C {sg13g2_pr/rppd.sym} 2000 2400 0 0 {name=R2B_22 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2370 0 1 {name=l137 lab=NR2_22}
C {lab_pin.sym} 2000 2430 0 1 {name=l138 lab=NR2_21}
C {sg13g2_pr/rppd.sym} 2400 2400 0 0 {name=R2B_23 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2370 0 1 {name=l139 lab=NR2_23}
C {lab_pin.sym} 2400 2430 0 1 {name=l140 lab=NR2_22}
C {sg13g2_pr/rppd.sym} 2800 2400 0 0 {name=R2B_24 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2370 0 1 {name=l141 lab=NR2_24}
C {lab_pin.sym} 2800 2430 0 1 {name=l142 lab=NR2_23}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=R2B_25 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2670 0 1 {name=l143 lab=NR2_25}
C {lab_pin.sym} 0 2730 0 1 {name=l144 lab=NR2_24}
C {sg13g2_pr/rppd.sym} 400 2700 0 0 {name=R2B_26 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2670 0 1 {name=l145 lab=NR2_26}
C {lab_pin.sym} 400 2730 0 1 {name=l146 lab=NR2_25}
C {sg13g2_pr/rppd.sym} 800 2700 0 0 {name=R2B_27 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2670 0 1 {name=l147 lab=NR2_27}
C {lab_pin.sym} 800 2730 0 1 {name=l148 lab=NR2_26}
C {sg13g2_pr/rppd.sym} 1200 2700 0 0 {name=R2B_28 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2670 0 1 {name=l149 lab=NR2_28}
C {lab_pin.sym} 1200 2730 0 1 {name=l150 lab=NR2_27}
C {sg13g2_pr/rppd.sym} 1600 2700 0 0 {name=R2B_29 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2670 0 1 {name=l151 lab=NR2_29}
C {lab_pin.sym} 1600 2730 0 1 {name=l152 lab=NR2_28}
C {sg13g2_pr/rppd.sym} 2000 2700 0 0 {name=R2B_30 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2670 0 1 {name=l153 lab=NR2_30}
C {lab_pin.sym} 2000 2730 0 1 {name=l154 lab=NR2_29}
C {sg13g2_pr/rppd.sym} 2400 2700 0 0 {name=R2B_31 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2670 0 1 {name=l155 lab=NR2_31}
C {lab_pin.sym} 2400 2730 0 1 {name=l156 lab=NR2_30}
C {sg13g2_pr/rppd.sym} 2800 2700 0 0 {name=R2B_32 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2670 0 1 {name=l157 lab=NR2_32}
C {lab_pin.sym} 2800 2730 0 1 {name=l158 lab=NR2_31}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=R2B_33 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 1 {name=l159 lab=NR2_33}
C {lab_pin.sym} 0 3030 0 1 {name=l160 lab=NR2_32}
C {sg13g2_pr/rppd.sym} 400 3000 0 0 {name=R2B_34 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2970 0 1 {name=l161 lab=NR2_34}
C {lab_pin.sym} 400 3030 0 1 {name=l162 lab=NR2_33}
C {sg13g2_pr/rppd.sym} 800 3000 0 0 {name=R2B_35 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2970 0 1 {name=l163 lab=NR2_35}
C {lab_pin.sym} 800 3030 0 1 {name=l164 lab=NR2_34}
C {sg13g2_pr/rppd.sym} 1200 3000 0 0 {name=R2B_36 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2970 0 1 {name=l165 lab=NR2_36}
C {lab_pin.sym} 1200 3030 0 1 {name=l166 lab=NR2_35}
C {sg13g2_pr/rppd.sym} 1600 3000 0 0 {name=R2B_37 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2970 0 1 {name=l167 lab=NR2_37}
C {lab_pin.sym} 1600 3030 0 1 {name=l168 lab=NR2_36}
C {sg13g2_pr/rppd.sym} 2000 3000 0 0 {name=R2B_38 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2970 0 1 {name=l169 lab=NR2_38}
C {lab_pin.sym} 2000 3030 0 1 {name=l170 lab=NR2_37}
C {sg13g2_pr/rppd.sym} 2400 3000 0 0 {name=R2B_39 w=2e-6 l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2970 0 1 {name=l171 lab=NR2_39}
C {lab_pin.sym} 2400 3030 0 1 {name=l172 lab=NR2_38}
C {sg13g2_pr/rppd.sym} 2800 3000 0 0 {name=R2B_40 w=2e-6 l=6.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2970 0 1 {name=l173 lab=TAP0}
C {lab_pin.sym} 2800 3030 0 1 {name=l174 lab=NR2_39}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=RS_1 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3270 0 1 {name=l175 lab=TAP1}
C {lab_pin.sym} 0 3330 0 1 {name=l176 lab=TAP0}
T {trim step: 1.11 kOhm, 5.7 mV at 27 C, so under 8 mV at 125 C too} 60 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 3300 0 0 {name=RS_2 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3270 0 1 {name=l177 lab=TAP2}
C {lab_pin.sym} 400 3330 0 1 {name=l178 lab=TAP1}
C {sg13g2_pr/rppd.sym} 800 3300 0 0 {name=RS_3 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3270 0 1 {name=l179 lab=TAP3}
C {lab_pin.sym} 800 3330 0 1 {name=l180 lab=TAP2}
C {sg13g2_pr/rppd.sym} 1200 3300 0 0 {name=RS_4 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3270 0 1 {name=l181 lab=TAP4}
C {lab_pin.sym} 1200 3330 0 1 {name=l182 lab=TAP3}
C {sg13g2_pr/rppd.sym} 1600 3300 0 0 {name=RS_5 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3270 0 1 {name=l183 lab=TAP5}
C {lab_pin.sym} 1600 3330 0 1 {name=l184 lab=TAP4}
C {sg13g2_pr/rppd.sym} 2000 3300 0 0 {name=RS_6 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 3270 0 1 {name=l185 lab=TAP6}
C {lab_pin.sym} 2000 3330 0 1 {name=l186 lab=TAP5}
C {sg13g2_pr/rppd.sym} 2400 3300 0 0 {name=RS_7 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 3270 0 1 {name=l187 lab=TAP7}
C {lab_pin.sym} 2400 3330 0 1 {name=l188 lab=TAP6}
C {sg13g2_pr/rppd.sym} 2800 3300 0 0 {name=RS_8 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 3270 0 1 {name=l189 lab=TAP8}
C {lab_pin.sym} 2800 3330 0 1 {name=l190 lab=TAP7}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=RS_9 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3570 0 1 {name=l191 lab=TAP9}
C {lab_pin.sym} 0 3630 0 1 {name=l192 lab=TAP8}
C {sg13g2_pr/rppd.sym} 400 3600 0 0 {name=RS_10 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3570 0 1 {name=l193 lab=TAP10}
C {lab_pin.sym} 400 3630 0 1 {name=l194 lab=TAP9}
C {sg13g2_pr/rppd.sym} 800 3600 0 0 {name=RS_11 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3570 0 1 {name=l195 lab=TAP11}
C {lab_pin.sym} 800 3630 0 1 {name=l196 lab=TAP10}
C {sg13g2_pr/rppd.sym} 1200 3600 0 0 {name=RS_12 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3570 0 1 {name=l197 lab=TAP12}
C {lab_pin.sym} 1200 3630 0 1 {name=l198 lab=TAP11}
C {sg13g2_pr/rppd.sym} 1600 3600 0 0 {name=RS_13 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3570 0 1 {name=l199 lab=TAP13}
C {lab_pin.sym} 1600 3630 0 1 {name=l200 lab=TAP12}
C {sg13g2_pr/rppd.sym} 2000 3600 0 0 {name=RS_14 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 3570 0 1 {name=l201 lab=TAP14}
C {lab_pin.sym} 2000 3630 0 1 {name=l202 lab=TAP13}
C {sg13g2_pr/rppd.sym} 2400 3600 0 0 {name=RS_15 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 3570 0 1 {name=l203 lab=TAP15}
C {lab_pin.sym} 2400 3630 0 1 {name=l204 lab=TAP14}
C {sg13g2_pr/rppd.sym} 2800 3600 0 0 {name=RS_16 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 3570 0 1 {name=l205 lab=TAP16}
C {lab_pin.sym} 2800 3630 0 1 {name=l206 lab=TAP15}
C {sg13g2_pr/rppd.sym} 0 3900 0 0 {name=RS_17 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3870 0 1 {name=l207 lab=TAP17}
C {lab_pin.sym} 0 3930 0 1 {name=l208 lab=TAP16}
C {sg13g2_pr/rppd.sym} 400 3900 0 0 {name=RS_18 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3870 0 1 {name=l209 lab=TAP18}
C {lab_pin.sym} 400 3930 0 1 {name=l210 lab=TAP17}
C {sg13g2_pr/rppd.sym} 800 3900 0 0 {name=RS_19 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3870 0 1 {name=l211 lab=TAP19}
C {lab_pin.sym} 800 3930 0 1 {name=l212 lab=TAP18}
C {sg13g2_pr/rppd.sym} 1200 3900 0 0 {name=RS_20 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3870 0 1 {name=l213 lab=TAP20}
C {lab_pin.sym} 1200 3930 0 1 {name=l214 lab=TAP19}
C {sg13g2_pr/rppd.sym} 1600 3900 0 0 {name=RS_21 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3870 0 1 {name=l215 lab=TAP21}
C {lab_pin.sym} 1600 3930 0 1 {name=l216 lab=TAP20}
C {sg13g2_pr/rppd.sym} 2000 3900 0 0 {name=RS_22 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 3870 0 1 {name=l217 lab=TAP22}
C {lab_pin.sym} 2000 3930 0 1 {name=l218 lab=TAP21}
C {sg13g2_pr/rppd.sym} 2400 3900 0 0 {name=RS_23 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 3870 0 1 {name=l219 lab=TAP23}
C {lab_pin.sym} 2400 3930 0 1 {name=l220 lab=TAP22}
C {sg13g2_pr/rppd.sym} 2800 3900 0 0 {name=RS_24 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 3870 0 1 {name=l221 lab=TAP24}
C {lab_pin.sym} 2800 3930 0 1 {name=l222 lab=TAP23}
C {sg13g2_pr/rppd.sym} 0 4200 0 0 {name=RS_25 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4170 0 1 {name=l223 lab=TAP25}
C {lab_pin.sym} 0 4230 0 1 {name=l224 lab=TAP24}
C {sg13g2_pr/rppd.sym} 400 4200 0 0 {name=RS_26 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 4170 0 1 {name=l225 lab=TAP26}
C {lab_pin.sym} 400 4230 0 1 {name=l226 lab=TAP25}
C {sg13g2_pr/rppd.sym} 800 4200 0 0 {name=RS_27 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 4170 0 1 {name=l227 lab=TAP27}
C {lab_pin.sym} 800 4230 0 1 {name=l228 lab=TAP26}
C {sg13g2_pr/rppd.sym} 1200 4200 0 0 {name=RS_28 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 4170 0 1 {name=l229 lab=TAP28}
C {lab_pin.sym} 1200 4230 0 1 {name=l230 lab=TAP27}
C {sg13g2_pr/rppd.sym} 1600 4200 0 0 {name=RS_29 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 4170 0 1 {name=l231 lab=TAP29}
C {lab_pin.sym} 1600 4230 0 1 {name=l232 lab=TAP28}
C {sg13g2_pr/rppd.sym} 2000 4200 0 0 {name=RS_30 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 4170 0 1 {name=l233 lab=TAP30}
C {lab_pin.sym} 2000 4230 0 1 {name=l234 lab=TAP29}
C {sg13g2_pr/rppd.sym} 2400 4200 0 0 {name=RS_31 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 4170 0 1 {name=l235 lab=TAP31}
C {lab_pin.sym} 2400 4230 0 1 {name=l236 lab=TAP30}
C {sg13g2_pr/rppd.sym} 2800 4200 0 0 {name=RS_32 w=2e-6 l=8.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 4170 0 1 {name=l237 lab=VTOP}
C {lab_pin.sym} 2800 4230 0 1 {name=l238 lab=TAP31}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4500 0 0 {name=MA_1 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4470 0 1 {name=l239 lab=TAIL}
C {lab_pin.sym} -20 4500 0 0 {name=l240 lab=VA}
C {lab_pin.sym} 20 4530 0 1 {name=l241 lab=OUTA}
C {lab_pin.sym} 20 4500 0 1 {name=l242 lab=TAIL}
T {pair: 8 devices a side of 3 fingers 10 um wide (the model range), 1200 um2, so the offset slope left after trim stays near 7 ppm/C at 3 sigma} 60 4420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4500 0 0 {name=MB_1 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4470 0 1 {name=l243 lab=TAIL}
C {lab_pin.sym} 380 4500 0 0 {name=l244 lab=VB}
C {lab_pin.sym} 420 4530 0 1 {name=l245 lab=OUTB}
C {lab_pin.sym} 420 4500 0 1 {name=l246 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 4500 0 0 {name=MA_2 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4470 0 1 {name=l247 lab=TAIL}
C {lab_pin.sym} 780 4500 0 0 {name=l248 lab=VA}
C {lab_pin.sym} 820 4530 0 1 {name=l249 lab=OUTA}
C {lab_pin.sym} 820 4500 0 1 {name=l250 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4500 0 0 {name=MB_2 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4470 0 1 {name=l251 lab=TAIL}
C {lab_pin.sym} 1180 4500 0 0 {name=l252 lab=VB}
C {lab_pin.sym} 1220 4530 0 1 {name=l253 lab=OUTB}
C {lab_pin.sym} 1220 4500 0 1 {name=l254 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 4500 0 0 {name=MA_3 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 4470 0 1 {name=l255 lab=TAIL}
C {lab_pin.sym} 1580 4500 0 0 {name=l256 lab=VA}
C {lab_pin.sym} 1620 4530 0 1 {name=l257 lab=OUTA}
C {lab_pin.sym} 1620 4500 0 1 {name=l258 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 4500 0 0 {name=MB_3 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 4470 0 1 {name=l259 lab=TAIL}
C {lab_pin.sym} 1980 4500 0 0 {name=l260 lab=VB}
C {lab_pin.sym} 2020 4530 0 1 {name=l261 lab=OUTB}
C {lab_pin.sym} 2020 4500 0 1 {name=l262 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 4500 0 0 {name=MA_4 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 4470 0 1 {name=l263 lab=TAIL}
C {lab_pin.sym} 2380 4500 0 0 {name=l264 lab=VA}
C {lab_pin.sym} 2420 4530 0 1 {name=l265 lab=OUTA}
C {lab_pin.sym} 2420 4500 0 1 {name=l266 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 4500 0 0 {name=MB_4 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 4470 0 1 {name=l267 lab=TAIL}
C {lab_pin.sym} 2780 4500 0 0 {name=l268 lab=VB}
C {lab_pin.sym} 2820 4530 0 1 {name=l269 lab=OUTB}
C {lab_pin.sym} 2820 4500 0 1 {name=l270 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4800 0 0 {name=MA_5 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l271 lab=TAIL}
C {lab_pin.sym} -20 4800 0 0 {name=l272 lab=VA}
C {lab_pin.sym} 20 4830 0 1 {name=l273 lab=OUTA}
C {lab_pin.sym} 20 4800 0 1 {name=l274 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4800 0 0 {name=MB_5 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4770 0 1 {name=l275 lab=TAIL}
C {lab_pin.sym} 380 4800 0 0 {name=l276 lab=VB}
C {lab_pin.sym} 420 4830 0 1 {name=l277 lab=OUTB}
C {lab_pin.sym} 420 4800 0 1 {name=l278 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 4800 0 0 {name=MA_6 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4770 0 1 {name=l279 lab=TAIL}
C {lab_pin.sym} 780 4800 0 0 {name=l280 lab=VA}
C {lab_pin.sym} 820 4830 0 1 {name=l281 lab=OUTA}
C {lab_pin.sym} 820 4800 0 1 {name=l282 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4800 0 0 {name=MB_6 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4770 0 1 {name=l283 lab=TAIL}
C {lab_pin.sym} 1180 4800 0 0 {name=l284 lab=VB}
C {lab_pin.sym} 1220 4830 0 1 {name=l285 lab=OUTB}
C {lab_pin.sym} 1220 4800 0 1 {name=l286 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 4800 0 0 {name=MA_7 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 4770 0 1 {name=l287 lab=TAIL}
C {lab_pin.sym} 1580 4800 0 0 {name=l288 lab=VA}
C {lab_pin.sym} 1620 4830 0 1 {name=l289 lab=OUTA}
C {lab_pin.sym} 1620 4800 0 1 {name=l290 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 4800 0 0 {name=MB_7 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 4770 0 1 {name=l291 lab=TAIL}
C {lab_pin.sym} 1980 4800 0 0 {name=l292 lab=VB}
C {lab_pin.sym} 2020 4830 0 1 {name=l293 lab=OUTB}
C {lab_pin.sym} 2020 4800 0 1 {name=l294 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 4800 0 0 {name=MA_8 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 4770 0 1 {name=l295 lab=TAIL}
C {lab_pin.sym} 2380 4800 0 0 {name=l296 lab=VA}
C {lab_pin.sym} 2420 4830 0 1 {name=l297 lab=OUTA}
C {lab_pin.sym} 2420 4800 0 1 {name=l298 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 4800 0 0 {name=MB_8 l=5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 4770 0 1 {name=l299 lab=TAIL}
C {lab_pin.sym} 2780 4800 0 0 {name=l300 lab=VB}
C {lab_pin.sym} 2820 4830 0 1 {name=l301 lab=OUTB}
C {lab_pin.sym} 2820 4800 0 1 {name=l302 lab=TAIL}
