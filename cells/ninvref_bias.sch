v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier: IB = 2 uA at 27 C, 1.75 uA at -40 C, 2.5 uA at 125 C} -300 -600 0 0 0.3 0.3 {}
T {PB unit, so every w=4u l=4u
copy carries IB} 340 -440 0 0 0.2 0.2 {}
T {1:1 with MP1} -200 -470 0 0 0.2 0.2 {}
T {L 8u cuts DIBL: at L 2u IB moved
7 % from 2.3 to 3.6 V, now 1.7 %.
Narrow, so NGATE charges fast
at start-up} -300 -40 0 0 0.2 0.2 {}
T {MN1 to MN8: eight units of MN0, ratio 8} 440 -280 0 0 0.2 0.2 {}
T {R1 to R4: 80 kOhm in all,
160 mV at IB} 320 140 0 0 0.2 0.2 {}
N 220 -500 230 -500 {lab=VDD}
N 120 560 1630 560 {lab=VSS}
N -20 -500 -20 -430 {lab=VDD}
N -30 -400 -20 -400 {lab=VDD}
N -30 -500 -30 -400 {lab=VDD}
N 220 -500 220 -430 {lab=VDD}
N 220 -400 230 -400 {lab=VDD}
N 230 -500 230 -400 {lab=VDD}
N 140 -400 180 -400 {lab=PB}
N 140 -400 140 -340 {lab=PB}
N 140 -340 220 -340 {lab=PB}
N 220 -200 220 -130 {lab=PB}
N -20 -180 -20 -130 {lab=NGATE}
N 160 -100 180 -100 {lab=NGATE}
N 60 -180 60 -100 {lab=NGATE}
N -20 -180 60 -180 {lab=NGATE}
N -20 -70 -20 560 {lab=VSS}
N -30 -100 -20 -100 {lab=VSS}
N -30 -100 -30 560 {lab=VSS}
N 220 -70 220 -40 {lab=DEGEN}
N 220 -100 230 -100 {lab=VSS}
N 230 -100 230 0 {lab=VSS}
N 420 -200 420 -130 {lab=PB}
N 360 -100 380 -100 {lab=NGATE}
N 360 -160 360 -100 {lab=NGATE}
N 420 -70 420 -40 {lab=DEGEN}
N 420 -100 430 -100 {lab=VSS}
N 430 -100 430 0 {lab=VSS}
N 620 -200 620 -130 {lab=PB}
N 560 -100 580 -100 {lab=NGATE}
N 560 -160 560 -100 {lab=NGATE}
N 620 -70 620 -40 {lab=DEGEN}
N 620 -100 630 -100 {lab=VSS}
N 630 -100 630 0 {lab=VSS}
N 820 -200 820 -130 {lab=PB}
N 760 -100 780 -100 {lab=NGATE}
N 760 -160 760 -100 {lab=NGATE}
N 820 -70 820 -40 {lab=DEGEN}
N 820 -100 830 -100 {lab=VSS}
N 830 -100 830 0 {lab=VSS}
N 1020 -200 1020 -130 {lab=PB}
N 960 -100 980 -100 {lab=NGATE}
N 960 -160 960 -100 {lab=NGATE}
N 1020 -70 1020 -40 {lab=DEGEN}
N 1020 -100 1030 -100 {lab=VSS}
N 1030 -100 1030 0 {lab=VSS}
N 1220 -200 1220 -130 {lab=PB}
N 1160 -100 1180 -100 {lab=NGATE}
N 1160 -160 1160 -100 {lab=NGATE}
N 1220 -70 1220 -40 {lab=DEGEN}
N 1220 -100 1230 -100 {lab=VSS}
N 1230 -100 1230 0 {lab=VSS}
N 1420 -200 1420 -130 {lab=PB}
N 1360 -100 1380 -100 {lab=NGATE}
N 1360 -160 1360 -100 {lab=NGATE}
N 1420 -70 1420 -40 {lab=DEGEN}
N 1420 -100 1430 -100 {lab=VSS}
N 1430 -100 1430 0 {lab=VSS}
N 1620 -200 1620 -130 {lab=PB}
N 1560 -100 1580 -100 {lab=NGATE}
N 1560 -160 1560 -100 {lab=NGATE}
N 1620 -70 1620 -40 {lab=DEGEN}
N 1620 -100 1630 -100 {lab=VSS}
N 1630 -100 1630 0 {lab=VSS}
N 1620 -200 1760 -200 {lab=PB}
N 160 -160 160 -100 {lab=NGATE}
N 1360 -160 1560 -160 {lab=NGATE}
N 1420 -40 1620 -40 {lab=DEGEN}
N 1430 0 1630 0 {lab=VSS}
N 1630 0 1630 560 {lab=VSS}
N 120 -40 120 70 {lab=DEGEN}
N 120 130 120 190 {lab=DEGEN1}
N 120 250 120 310 {lab=DEGEN2}
N 120 370 120 430 {lab=DEGEN3}
N 120 490 120 560 {lab=VSS}
N -30 -500 -20 -500 {lab=VDD}
N -300 -500 -30 -500 {lab=VDD}
N -20 -500 220 -500 {lab=VDD}
N 20 -400 140 -400 {lab=PB}
N 220 -370 220 -340 {lab=PB}
N 20 -100 60 -100 {lab=NGATE}
N -20 -370 -20 -180 {lab=NGATE}
N -30 560 -20 560 {lab=VSS}
N -300 560 -30 560 {lab=VSS}
N 120 -40 220 -40 {lab=DEGEN}
N 220 -200 420 -200 {lab=PB}
N 160 -160 360 -160 {lab=NGATE}
N 220 -40 420 -40 {lab=DEGEN}
N 230 0 430 0 {lab=VSS}
N 420 -200 620 -200 {lab=PB}
N 360 -160 560 -160 {lab=NGATE}
N 420 -40 620 -40 {lab=DEGEN}
N 430 0 630 0 {lab=VSS}
N 620 -200 820 -200 {lab=PB}
N 560 -160 760 -160 {lab=NGATE}
N 620 -40 820 -40 {lab=DEGEN}
N 630 0 830 0 {lab=VSS}
N 820 -200 1020 -200 {lab=PB}
N 760 -160 960 -160 {lab=NGATE}
N 820 -40 1020 -40 {lab=DEGEN}
N 830 0 1030 0 {lab=VSS}
N 1020 -200 1220 -200 {lab=PB}
N 960 -160 1160 -160 {lab=NGATE}
N 1020 -40 1220 -40 {lab=DEGEN}
N 1030 0 1230 0 {lab=VSS}
N 1220 -200 1420 -200 {lab=PB}
N 1160 -160 1360 -160 {lab=NGATE}
N 1220 -40 1420 -40 {lab=DEGEN}
N 1230 0 1430 0 {lab=VSS}
N 1420 -200 1620 -200 {lab=PB}
N 60 -100 160 -100 {lab=NGATE}
N -20 560 120 560 {lab=VSS}
N 220 -340 220 -200 {lab=PB}
C {iopin.sym} -300 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 560 0 1 {name=p2 lab=VSS}
C {opin.sym} 1760 -200 0 0 {name=p3 lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 1 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 1 {name=MN0 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MN1 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MN2 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MN3 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MN4 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MN5 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MN6 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MN7 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MN8 l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=R1 w=2e-6 l=155e-6 model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} 120 220 0 0 {name=R2 w=2e-6 l=155e-6 model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} 120 340 0 0 {name=R3 w=2e-6 l=155e-6 model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} 120 460 0 0 {name=R4 w=2e-6 l=155e-6 model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {lab_wire.sym} -20 -250 3 0 {name=l1 lab=NGATE}
C {lab_wire.sym} 1300 -160 0 0 {name=l2 lab=NGATE}
C {lab_wire.sym} 1100 -40 0 0 {name=l3 lab=DEGEN}
C {lab_wire.sym} 120 160 0 0 {name=l4 lab=DEGEN1}
C {lab_wire.sym} 120 280 0 0 {name=l5 lab=DEGEN2}
C {lab_wire.sym} 120 400 0 0 {name=l6 lab=DEGEN3}
