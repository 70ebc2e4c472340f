v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter on VDDD,
own well} 60 -480 0 0 0.2 0.2 {}
T {half of MPI, for a threshold
near VDDD/2} 60 -40 0 0 0.2 0.2 {}
T {matches MP1} 460 -480 0 0 0.2 0.2 {}
T {matches MN1} 460 -40 0 0 0.2 0.2 {}
T {weak, so MN1 wins at ss, -40 C,
VDD 3.6 V, VDDD 1.08 V} 860 -480 0 0 0.2 0.2 {}
T {flips against up to seven
MP1 in parallel there} 860 -40 0 0 0.2 0.2 {}
T {100 um pull-up gated by VDDD.
Without VDDD it takes LATCHB
high, so OUT is low. About
0.1 uA while OUT is high} 1340 -360 0 0 0.2 0.2 {}
T {OUT and OUTB each drive
up to 16 muxes} 1660 -480 0 0 0.2 0.2 {}
T {half of MPO1 for equal edges} 1660 -40 0 0 0.2 0.2 {}
T {as MPO1} 2060 -480 0 0 0.2 0.2 {}
T {as MNO1} 2060 -40 0 0 0.2 0.2 {}
N 2020 -640 2030 -640 {lab=VDD}
N 2020 140 2030 140 {lab=VSS}
N 20 -600 30 -600 {lab=VDDD}
N 20 -600 20 -570 {lab=VDDD}
N 20 -540 30 -540 {lab=VDDD}
N 30 -600 30 -540 {lab=VDDD}
N 20 70 20 140 {lab=VSS}
N 20 40 30 40 {lab=VSS}
N 30 40 30 140 {lab=VSS}
N -40 -540 -20 -540 {lab=IN}
N -40 -280 -40 40 {lab=IN}
N -40 40 -20 40 {lab=IN}
N 20 -100 20 10 {lab=INB}
N -200 -280 -40 -280 {lab=IN}
N 20 -100 340 -100 {lab=INB}
N 340 -100 340 40 {lab=INB}
N 340 40 380 40 {lab=INB}
N 420 -640 420 -570 {lab=VDD}
N 420 -540 430 -540 {lab=VDD}
N 430 -640 430 -540 {lab=VDD}
N 420 70 420 140 {lab=VSS}
N 420 40 430 40 {lab=VSS}
N 430 40 430 140 {lab=VSS}
N 820 -640 820 -570 {lab=VDD}
N 820 -540 830 -540 {lab=VDD}
N 830 -640 830 -540 {lab=VDD}
N 820 70 820 140 {lab=VSS}
N 820 40 830 40 {lab=VSS}
N 830 40 830 140 {lab=VSS}
N 420 -420 420 10 {lab=LATCH}
N 820 -100 820 10 {lab=LATCHB}
N 420 -420 760 -420 {lab=LATCH}
N 760 -540 760 -420 {lab=LATCH}
N 760 -540 780 -540 {lab=LATCH}
N 360 -540 380 -540 {lab=LATCHB}
N 360 -540 360 -340 {lab=LATCHB}
N 360 -340 820 -340 {lab=LATCHB}
N 760 40 780 40 {lab=IN}
N 1220 -540 1230 -540 {lab=VDD}
N 1160 -540 1180 -540 {lab=VDDD}
N 1220 -510 1220 -450 {lab=PULL1}
N 1220 -420 1230 -420 {lab=VDD}
N 1160 -420 1180 -420 {lab=VDDD}
N 1220 -390 1220 -330 {lab=PULL2}
N 1220 -300 1230 -300 {lab=VDD}
N 1160 -300 1180 -300 {lab=VDDD}
N 1220 -270 1220 -210 {lab=PULL3}
N 1220 -180 1230 -180 {lab=VDD}
N 1160 -180 1180 -180 {lab=VDDD}
N 1220 -640 1220 -570 {lab=VDD}
N 1230 -300 1230 -180 {lab=VDD}
N 1160 -300 1160 -180 {lab=VDDD}
N 1220 -150 1220 -100 {lab=LATCHB}
N 1220 -100 1560 -100 {lab=LATCHB}
N 1620 -640 1620 -570 {lab=VDD}
N 1620 -540 1630 -540 {lab=VDD}
N 1630 -640 1630 -540 {lab=VDD}
N 1620 70 1620 140 {lab=VSS}
N 1620 40 1630 40 {lab=VSS}
N 1630 40 1630 140 {lab=VSS}
N 1560 -540 1580 -540 {lab=LATCHB}
N 1560 -100 1560 40 {lab=LATCHB}
N 1560 40 1580 40 {lab=LATCHB}
N 1620 -100 1620 10 {lab=OUT}
N 2020 -640 2020 -570 {lab=VDD}
N 2020 -540 2030 -540 {lab=VDD}
N 2030 -640 2030 -540 {lab=VDD}
N 2020 70 2020 140 {lab=VSS}
N 2020 40 2030 40 {lab=VSS}
N 2030 40 2030 140 {lab=VSS}
N 1960 -540 1980 -540 {lab=OUT}
N 1960 -100 1960 40 {lab=OUT}
N 1960 40 1980 40 {lab=OUT}
N 2020 -100 2020 10 {lab=OUTB}
N 1760 -100 1960 -100 {lab=OUT}
N 1760 -160 1760 -100 {lab=OUT}
N 2020 -100 2140 -100 {lab=OUTB}
N -200 -600 20 -600 {lab=VDDD}
N -200 140 20 140 {lab=VSS}
N 20 140 30 140 {lab=VSS}
N -40 -540 -40 -280 {lab=IN}
N 20 -510 20 -100 {lab=INB}
N -200 -640 420 -640 {lab=VDD}
N 420 -640 430 -640 {lab=VDD}
N 30 140 420 140 {lab=VSS}
N 420 140 430 140 {lab=VSS}
N 430 -640 820 -640 {lab=VDD}
N 820 -640 830 -640 {lab=VDD}
N 430 140 820 140 {lab=VSS}
N 820 140 830 140 {lab=VSS}
N 420 -510 420 -420 {lab=LATCH}
N 820 -510 820 -340 {lab=LATCHB}
N 1230 -640 1230 -540 {lab=VDD}
N 1160 -580 1160 -540 {lab=VDDD}
N 1230 -540 1230 -420 {lab=VDD}
N 1160 -540 1160 -420 {lab=VDDD}
N 1230 -420 1230 -300 {lab=VDD}
N 1160 -420 1160 -300 {lab=VDDD}
N 830 -640 1220 -640 {lab=VDD}
N 820 -100 1220 -100 {lab=LATCHB}
N 1560 -540 1560 -100 {lab=LATCHB}
N 1230 -640 1620 -640 {lab=VDD}
N 1620 -640 1630 -640 {lab=VDD}
N 830 140 1620 140 {lab=VSS}
N 1620 140 1630 140 {lab=VSS}
N 1630 -640 2020 -640 {lab=VDD}
N 1630 140 2020 140 {lab=VSS}
N 1620 -510 1620 -100 {lab=OUT}
N 1960 -540 1960 -100 {lab=OUT}
N 1620 -100 1760 -100 {lab=OUT}
N 2020 -510 2020 -100 {lab=OUTB}
N 1220 -640 1230 -640 {lab=VDD}
N 820 -340 820 -100 {lab=LATCHB}
C {iopin.sym} -200 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 -600 0 1 {name=p2 lab=VDDD}
C {iopin.sym} -200 140 0 1 {name=p3 lab=VSS}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=IN}
C {opin.sym} 1760 -160 0 0 {name=p5 lab=OUT}
C {opin.sym} 2140 -100 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -540 0 0 {name=MPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -540 0 0 {name=MP1 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 40 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -540 0 0 {name=MP2 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -540 0 0 {name=MPO1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 40 0 0 {name=MNO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -540 0 0 {name=MPO2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 40 0 0 {name=MNO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -540 0 0 {name=MPW1 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -420 0 0 {name=MPW2 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MPW3 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -180 0 0 {name=MPW4 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 200 -100 0 0 {name=l1 lab=INB}
C {lab_wire.sym} 420 -200 3 0 {name=l2 lab=LATCH}
C {lab_wire.sym} 820 -200 3 0 {name=l3 lab=LATCHB}
C {lab_pin.sym} 760 40 0 0 {name=l4 lab=IN}
C {lab_wire.sym} 1220 -480 0 0 {name=l5 lab=PULL1}
C {lab_wire.sym} 1220 -360 0 0 {name=l6 lab=PULL2}
C {lab_wire.sym} 1220 -240 0 0 {name=l7 lab=PULL3}
C {lab_pin.sym} 1160 -580 0 0 {name=l8 lab=VDDD}
