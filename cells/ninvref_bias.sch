v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -640 0 0 {name=p3 lab=PB}
T {beta multiplier: IB = 2 uA at 27 C, 1.75 uA at -40 C, 2.5 uA at 125 C} -400 -780 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=PB}
T {PB unit, so every w=4u l=4u copy carries IB} -80 -500 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 320 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -370 0 1 {name=l8 lab=NGATE}
T {1:1 with MP1} 240 -470 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN0 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=NGATE}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=NGATE}
C {lab_pin.sym} 320 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l12 lab=VSS}
T {L 8u cuts DIBL: at L 2u IB moved 7 % from 2.3 to 3.6 V, now 1.7 %. Narrow, so NGATE charges fast at start-up} 180 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN1 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=PB}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=NGATE}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=DEGEN}
T {MN1 to MN8: eight units of MN0, ratio 8} 560 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN2 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=PB}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=NGATE}
C {lab_pin.sym} 920 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 920 30 0 1 {name=l20 lab=DEGEN}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN3 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=PB}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=NGATE}
C {lab_pin.sym} 1220 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 30 0 1 {name=l24 lab=DEGEN}

C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN4 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l25 lab=PB}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=NGATE}
C {lab_pin.sym} 1520 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1520 30 0 1 {name=l28 lab=DEGEN}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MN5 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l29 lab=PB}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=NGATE}
C {lab_pin.sym} 1820 0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1820 30 0 1 {name=l32 lab=DEGEN}

C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MN6 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l33 lab=PB}
C {lab_pin.sym} 2080 0 0 0 {name=l34 lab=NGATE}
C {lab_pin.sym} 2120 0 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2120 30 0 1 {name=l36 lab=DEGEN}

C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MN7 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l37 lab=PB}
C {lab_pin.sym} 2380 0 0 0 {name=l38 lab=NGATE}
C {lab_pin.sym} 2420 0 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2420 30 0 1 {name=l40 lab=DEGEN}

C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=MN8 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l41 lab=PB}
C {lab_pin.sym} 2680 0 0 0 {name=l42 lab=NGATE}
C {lab_pin.sym} 2720 0 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2720 30 0 1 {name=l44 lab=DEGEN}

C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R1 w=2e-6 l=155e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=l45 lab=DEGEN}
C {lab_pin.sym} 600 430 0 1 {name=l46 lab=DEGEN1}
T {R1 to R4: 80 kOhm in all, 160 mV at IB} 560 500 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=R2 w=2e-6 l=155e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 1 {name=l47 lab=DEGEN1}
C {lab_pin.sym} 900 430 0 1 {name=l48 lab=DEGEN2}

C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R3 w=2e-6 l=155e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=l49 lab=DEGEN2}
C {lab_pin.sym} 1200 430 0 1 {name=l50 lab=DEGEN3}

C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=R4 w=2e-6 l=155e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 1 {name=l51 lab=DEGEN3}
C {lab_pin.sym} 1500 430 0 1 {name=l52 lab=VSS}
