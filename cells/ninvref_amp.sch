v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail: two bias units, 4 uA} 340 -520 0 0 0.2 0.2 {}
T {load: 4 strings of 2, W/L 2 and 800 um2 a side for offset.
Strings of two l=10u devices keep every device in the model's range} 500 -460 0 0 0.2 0.2 {}
T {second stage: W/L 20, about
4 uA in weak inversion} 2150 -290 0 0 0.2 0.2 {}
T {source resistor: 31 kOhm, so a
drift of OUTB while VDD is low
returns as a small current error} 2460 -20 0 0 0.2 0.2 {}
T {zero resistor: 31 kOhm, a zero near
0.4 MHz above the 0.12 to 0.15 MHz
crossover} 2860 -280 0 0 0.2 0.2 {}
T {two 63 um cmim, 12 pF in all, each under
the kit's largest MIM (75 um square);
bottom plate grounded, so a VDD edge
never couples into the second stage} 2860 -80 0 0 0.2 0.2 {}
N 220 -600 230 -600 {lab=VDD}
N 2700 180 3140 180 {lab=VSS}
N 20 -600 20 -530 {lab=VDD}
N 20 -500 30 -500 {lab=VDD}
N 30 -600 30 -500 {lab=VDD}
N 20 -470 20 -400 {lab=TAIL}
N 220 -600 220 -530 {lab=VDD}
N 220 -500 230 -500 {lab=VDD}
N 230 -600 230 -500 {lab=VDD}
N 220 -470 220 -400 {lab=TAIL}
N -40 -500 -20 -500 {lab=PB}
N -40 -500 -40 -440 {lab=PB}
N -40 -440 160 -440 {lab=PB}
N 160 -500 160 -440 {lab=PB}
N 160 -500 180 -500 {lab=PB}
N 220 -400 320 -400 {lab=TAIL}
N 520 -280 520 -210 {lab=OUTA}
N 520 -150 520 -90 {lab=NLA_1}
N 460 -180 480 -180 {lab=OUTA}
N 460 -60 480 -60 {lab=OUTA}
N 460 -180 460 -60 {lab=OUTA}
N 520 -30 520 180 {lab=VSS}
N 520 -180 530 -180 {lab=VSS}
N 530 -60 530 180 {lab=VSS}
N 520 -60 530 -60 {lab=VSS}
N 720 -280 720 -210 {lab=OUTA}
N 720 -150 720 -90 {lab=NLA_2}
N 660 -180 680 -180 {lab=OUTA}
N 660 -60 680 -60 {lab=OUTA}
N 660 -180 660 -60 {lab=OUTA}
N 720 -30 720 180 {lab=VSS}
N 720 -180 730 -180 {lab=VSS}
N 730 -60 730 180 {lab=VSS}
N 720 -60 730 -60 {lab=VSS}
N 920 -280 920 -210 {lab=OUTA}
N 920 -150 920 -90 {lab=NLA_3}
N 860 -180 880 -180 {lab=OUTA}
N 860 -60 880 -60 {lab=OUTA}
N 860 -180 860 -60 {lab=OUTA}
N 920 -30 920 180 {lab=VSS}
N 920 -180 930 -180 {lab=VSS}
N 930 -60 930 180 {lab=VSS}
N 920 -60 930 -60 {lab=VSS}
N 1120 -280 1120 -210 {lab=OUTA}
N 1120 -150 1120 -90 {lab=NLA_4}
N 1060 -180 1080 -180 {lab=OUTA}
N 1060 -60 1080 -60 {lab=OUTA}
N 1060 -180 1060 -60 {lab=OUTA}
N 1120 -30 1120 180 {lab=VSS}
N 1120 -180 1130 -180 {lab=VSS}
N 1130 -60 1130 180 {lab=VSS}
N 1120 -60 1130 -60 {lab=VSS}
N 1420 -320 1420 -210 {lab=OUTB}
N 1420 -150 1420 -90 {lab=NLB_1}
N 1360 -180 1380 -180 {lab=OUTA}
N 1360 -60 1380 -60 {lab=OUTA}
N 1360 -180 1360 -60 {lab=OUTA}
N 1420 -30 1420 180 {lab=VSS}
N 1420 -180 1430 -180 {lab=VSS}
N 1430 -60 1430 180 {lab=VSS}
N 1420 -60 1430 -60 {lab=VSS}
N 1620 -320 1620 -210 {lab=OUTB}
N 1620 -150 1620 -90 {lab=NLB_2}
N 1560 -180 1580 -180 {lab=OUTA}
N 1560 -60 1580 -60 {lab=OUTA}
N 1560 -180 1560 -60 {lab=OUTA}
N 1620 -30 1620 180 {lab=VSS}
N 1620 -180 1630 -180 {lab=VSS}
N 1630 -60 1630 180 {lab=VSS}
N 1620 -60 1630 -60 {lab=VSS}
N 1820 -320 1820 -210 {lab=OUTB}
N 1820 -150 1820 -90 {lab=NLB_3}
N 1760 -180 1780 -180 {lab=OUTA}
N 1760 -60 1780 -60 {lab=OUTA}
N 1760 -180 1760 -60 {lab=OUTA}
N 1820 -30 1820 180 {lab=VSS}
N 1820 -180 1830 -180 {lab=VSS}
N 1830 -60 1830 180 {lab=VSS}
N 1820 -60 1830 -60 {lab=VSS}
N 2020 -320 2020 -210 {lab=OUTB}
N 2020 -150 2020 -90 {lab=NLB_4}
N 1960 -180 1980 -180 {lab=OUTA}
N 1960 -60 1980 -60 {lab=OUTA}
N 1960 -180 1960 -60 {lab=OUTA}
N 2020 -30 2020 180 {lab=VSS}
N 2020 -180 2030 -180 {lab=VSS}
N 2030 -60 2030 180 {lab=VSS}
N 2020 -60 2030 -60 {lab=VSS}
N 1760 -280 1960 -280 {lab=OUTA}
N 2360 -320 2700 -320 {lab=OUTB}
N 2360 -320 2360 -200 {lab=OUTB}
N 2360 -200 2380 -200 {lab=OUTB}
N 2420 -400 2420 -230 {lab=VG}
N 2420 -400 3340 -400 {lab=VG}
N 2420 -200 2430 -200 {lab=VSS}
N 2430 -200 2430 180 {lab=VSS}
N 2420 -170 2420 -140 {lab=NMS}
N 2260 -140 2420 -140 {lab=NMS}
N 2260 -140 2260 -120 {lab=NMS}
N 2260 -60 2260 -20 {lab=NRS_1}
N 2260 40 2260 80 {lab=NRS_2}
N 2260 140 2260 180 {lab=VSS}
N 2700 -320 2700 -290 {lab=OUTB}
N 2700 -230 2700 -190 {lab=NRZ_2}
N 2700 -130 2700 -90 {lab=NRZ_1}
N 2700 20 2700 50 {lab=NCC}
N 2700 20 3140 20 {lab=NCC}
N 3140 20 3140 50 {lab=NCC}
N 2700 110 2700 180 {lab=VSS}
N 3140 110 3140 180 {lab=VSS}
N -300 -600 20 -600 {lab=VDD}
N 20 -600 30 -600 {lab=VDD}
N 30 -600 220 -600 {lab=VDD}
N 20 -400 220 -400 {lab=TAIL}
N -300 -500 -40 -500 {lab=PB}
N 460 -280 520 -280 {lab=OUTA}
N 460 -280 460 -180 {lab=OUTA}
N -300 180 520 180 {lab=VSS}
N 520 180 530 180 {lab=VSS}
N 530 -180 530 -60 {lab=VSS}
N 660 -280 720 -280 {lab=OUTA}
N 660 -280 660 -180 {lab=OUTA}
N 530 180 720 180 {lab=VSS}
N 720 180 730 180 {lab=VSS}
N 730 -180 730 -60 {lab=VSS}
N 860 -280 920 -280 {lab=OUTA}
N 860 -280 860 -180 {lab=OUTA}
N 730 180 920 180 {lab=VSS}
N 920 180 930 180 {lab=VSS}
N 930 -180 930 -60 {lab=VSS}
N 1060 -280 1120 -280 {lab=OUTA}
N 1060 -280 1060 -180 {lab=OUTA}
N 930 180 1120 180 {lab=VSS}
N 1120 180 1130 180 {lab=VSS}
N 1130 -180 1130 -60 {lab=VSS}
N 400 -320 1420 -320 {lab=OUTB}
N 1360 -280 1360 -180 {lab=OUTA}
N 1130 180 1420 180 {lab=VSS}
N 1420 180 1430 180 {lab=VSS}
N 1430 -180 1430 -60 {lab=VSS}
N 1420 -320 1620 -320 {lab=OUTB}
N 1560 -280 1560 -180 {lab=OUTA}
N 1430 180 1620 180 {lab=VSS}
N 1620 180 1630 180 {lab=VSS}
N 1630 -180 1630 -60 {lab=VSS}
N 1620 -320 1820 -320 {lab=OUTB}
N 1760 -280 1760 -180 {lab=OUTA}
N 1630 180 1820 180 {lab=VSS}
N 1820 180 1830 180 {lab=VSS}
N 1830 -180 1830 -60 {lab=VSS}
N 1820 -320 2020 -320 {lab=OUTB}
N 1960 -280 1960 -180 {lab=OUTA}
N 1830 180 2020 180 {lab=VSS}
N 2020 180 2030 180 {lab=VSS}
N 2030 -180 2030 -60 {lab=VSS}
N 2020 -320 2360 -320 {lab=OUTB}
N 2260 180 2430 180 {lab=VSS}
N 2030 180 2260 180 {lab=VSS}
N 2700 -30 2700 20 {lab=NCC}
N 2430 180 2700 180 {lab=VSS}
N 400 -280 460 -280 {lab=OUTA}
N 520 -280 660 -280 {lab=OUTA}
N 720 -280 860 -280 {lab=OUTA}
N 920 -280 1060 -280 {lab=OUTA}
N 1120 -280 1360 -280 {lab=OUTA}
N 1360 -280 1560 -280 {lab=OUTA}
N 1560 -280 1760 -280 {lab=OUTA}
C {iopin.sym} -300 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 180 0 1 {name=p2 lab=VSS}
C {iopin.sym} 320 -400 0 0 {name=p3 lab=TAIL}
C {iopin.sym} 400 -280 0 1 {name=p4 lab=OUTA}
C {iopin.sym} 400 -320 0 1 {name=p5 lab=OUTB}
C {opin.sym} 3340 -400 0 0 {name=p6 lab=VG}
C {ipin.sym} -300 -500 0 0 {name=p7 lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MT_1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=MT_2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -180 0 0 {name=MLA_1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -60 0 0 {name=MLA_2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -180 0 0 {name=MLB_1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=MLB_2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -180 0 0 {name=MLA_3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -60 0 0 {name=MLA_4 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -180 0 0 {name=MLB_3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -60 0 0 {name=MLB_4 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -180 0 0 {name=MLA_5 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -60 0 0 {name=MLA_6 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -180 0 0 {name=MLB_5 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -60 0 0 {name=MLB_6 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -180 0 0 {name=MLA_7 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -60 0 0 {name=MLA_8 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -180 0 0 {name=MLB_7 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -60 0 0 {name=MLB_8 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -200 0 0 {name=MS_1 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2260 -90 0 0 {name=RS_1 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} 2260 10 0 0 {name=RS_2 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} 2260 110 0 0 {name=RS_3 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/cap_cmim.sym} 2700 80 0 1 {name=CC_1 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3140 80 0 1 {name=CC_2 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2700 -60 2 1 {name=RZ_1 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} 2700 -160 2 1 {name=RZ_2 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} 2700 -260 2 1 {name=RZ_3 w=2e-6 l=80u model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {lab_wire.sym} 520 -120 0 0 {name=l1 lab=NLA_1}
C {lab_wire.sym} 720 -120 0 0 {name=l2 lab=NLA_2}
C {lab_wire.sym} 920 -120 0 0 {name=l3 lab=NLA_3}
C {lab_wire.sym} 1120 -120 0 0 {name=l4 lab=NLA_4}
C {lab_wire.sym} 1420 -120 0 0 {name=l5 lab=NLB_1}
C {lab_wire.sym} 1620 -120 0 0 {name=l6 lab=NLB_2}
C {lab_wire.sym} 1820 -120 0 0 {name=l7 lab=NLB_3}
C {lab_wire.sym} 2020 -120 0 0 {name=l8 lab=NLB_4}
C {lab_wire.sym} 1260 -280 0 0 {name=l9 lab=OUTA}
C {lab_wire.sym} 2340 -140 0 0 {name=l10 lab=NMS}
C {lab_wire.sym} 2260 -40 0 0 {name=l11 lab=NRS_1}
C {lab_wire.sym} 2260 60 0 0 {name=l12 lab=NRS_2}
C {lab_wire.sym} 2700 -210 0 0 {name=l13 lab=NRZ_2}
C {lab_wire.sym} 2700 -110 0 0 {name=l14 lab=NRZ_1}
C {lab_wire.sym} 2700 0 0 0 {name=l15 lab=NCC}
