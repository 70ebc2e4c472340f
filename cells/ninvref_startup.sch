v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MN2 and MN3 sink a limited current from VG and PB until the bias's own current and the mirror current both flow.
No latch, so it fires again after a brown-out.} -200 -740 0 0 0.3 0.3 {}
T {pull-up reference} -60 -610 0 0 0.25 0.25 {}
T {wide diode drops about one threshold,
so MP2 sees at most 3.2 V at 3.6 V} 130 -470 0 0 0.2 0.2 {}
T {20 units of 0.35/10 in series, one well
at LIMIT: 25 to 140 nA from 2.3 to 3.6 V} 130 -280 0 0 0.2 0.2 {}
T {0.15 pF lifts KICK on a fast supply
ramp, before MP2's channel has formed;
bottom plate on VDD} 560 -330 0 0 0.2 0.2 {}
T {C3, 1.44 times C1: a 100 ns return
from a dip lifts KICK less than half
its step, under MN2's threshold while
the core still runs, ff and hot too} 360 -40 0 0 0.2 0.2 {}
T {current-limited kick} 540 -610 0 0 0.25 0.25 {}
T {diode of the kick mirror} 130 -80 0 0 0.2 0.2 {}
T {20 times MN1: 0.4 to 2.4 uA,
below the master current} 640 -110 0 0 0.2 0.2 {}
T {same kick into the bias diode} 940 -110 0 0 0.2 0.2 {}
T {PB kick taken back out of the sensed current} 1240 -610 0 0 0.25 0.25 {}
T {PB unit, carries the bias current
plus the PB kick} 1430 -470 0 0 0.2 0.2 {}
T {diode in its own well on STACK: while the
kick cancels MP3, STACK stays a threshold
above CANCEL, so MP3 keeps VDS under 3.3 V} 1430 -330 0 0 0.2 0.2 {}
T {cascode: STACK sits near VDD once
released, MN4 sees at most 2.5 V
at 3.6 V} 1430 -230 0 0 0.2 0.2 {}
T {10 % above MN3, so MP3's share of
the kick never passes for bias current} 1430 -40 0 0 0.2 0.2 {}
T {release on sensed currents} 1640 -610 0 0 0.25 0.25 {}
T {one fifth of a mirror unit, about
180 nA at typical; in series with
MP3, so both must conduct} 1830 -290 0 0 0.2 0.2 {}
T {sense diode: takes the stack current
that the release compares with
the trickle} 1830 -80 0 0 0.2 0.2 {}
T {3 times MN6: releases once the stack passes
a third of MP2's current, and holds KICK
within 25 mV of VSS so MN2 and MN3 leak
under 0.4 nA at 125 C} 2230 -80 0 0 0.2 0.2 {}
N 1330 -540 1730 -540 {lab=VDD}
N 2120 120 2130 120 {lab=VSS}
N 20 -540 20 -470 {lab=VDD}
N 20 -440 30 -440 {lab=VDD}
N 30 -540 30 -440 {lab=VDD}
N -40 -440 -20 -440 {lab=LIMIT}
N -40 -440 -40 -380 {lab=LIMIT}
N -40 -380 20 -380 {lab=LIMIT}
N 20 -300 20 -290 {lab=LIMIT,TRICKLE[1:19]}
N 20 -260 30 -260 {lab=LIMIT}
N 30 -320 30 -260 {lab=LIMIT}
N 20 -320 30 -320 {lab=LIMIT}
N -80 -260 -20 -260 {lab=VSS}
N -80 -260 -80 120 {lab=VSS}
N 440 -540 440 -330 {lab=VDD}
N 440 -270 440 -140 {lab=KICK}
N 20 30 20 120 {lab=VSS}
N 20 0 30 0 {lab=VSS}
N 30 0 30 120 {lab=VSS}
N 20 -80 20 -30 {lab=KICK}
N -40 0 -20 0 {lab=KICK}
N -40 -80 -40 0 {lab=KICK}
N -40 -80 20 -80 {lab=KICK}
N 560 -140 860 -140 {lab=KICK}
N 620 30 620 120 {lab=VSS}
N 620 0 630 0 {lab=VSS}
N 630 0 630 120 {lab=VSS}
N 560 0 580 0 {lab=KICK}
N 560 -140 560 0 {lab=KICK}
N 620 -200 620 -30 {lab=VG}
N 920 30 920 120 {lab=VSS}
N 920 0 930 0 {lab=VSS}
N 930 0 930 120 {lab=VSS}
N 860 0 880 0 {lab=KICK}
N 860 -140 860 0 {lab=KICK}
N 920 -440 920 -30 {lab=PB}
N 920 -440 1280 -440 {lab=PB}
N 1320 -540 1320 -470 {lab=VDD}
N 1320 -440 1330 -440 {lab=VDD}
N 1330 -540 1330 -440 {lab=VDD}
N 1320 -200 1330 -200 {lab=VSS}
N 1330 -200 1330 0 {lab=VSS}
N 1260 -200 1280 -200 {lab=LIMIT}
N 1320 30 1320 120 {lab=VSS}
N 1320 0 1330 0 {lab=VSS}
N 1330 0 1330 120 {lab=VSS}
N 1260 0 1280 0 {lab=KICK}
N 1320 -340 1320 -330 {lab=STACK}
N 1320 -270 1320 -250 {lab=FLOOR}
N 1320 -250 1320 -230 {lab=FLOOR}
N 1280 -300 1260 -300 {lab=FLOOR}
N 1260 -300 1260 -250 {lab=FLOOR}
N 1260 -250 1320 -250 {lab=FLOOR}
N 1320 -300 1340 -300 {lab=STACK}
N 1340 -300 1340 -340 {lab=STACK}
N 1320 -170 1320 -30 {lab=CANCEL}
N 1320 -340 1340 -340 {lab=STACK}
N 1340 -340 1720 -340 {lab=STACK}
N 1720 -340 1720 -290 {lab=STACK}
N 1720 -260 1730 -260 {lab=VDD}
N 1730 -540 1730 -260 {lab=VDD}
N 1660 -260 1680 -260 {lab=VG}
N 1720 30 1720 120 {lab=VSS}
N 1720 0 1730 0 {lab=VSS}
N 1730 0 1730 120 {lab=VSS}
N 1720 -80 1720 -30 {lab=SENSE}
N 1660 0 1680 0 {lab=SENSE}
N 1660 -80 1660 0 {lab=SENSE}
N 1660 -80 1720 -80 {lab=SENSE}
N 2120 30 2120 120 {lab=VSS}
N 2120 0 2130 0 {lab=VSS}
N 2130 0 2130 120 {lab=VSS}
N 1720 -120 2060 -120 {lab=SENSE}
N 2060 -120 2060 0 {lab=SENSE}
N 2060 0 2080 0 {lab=SENSE}
N 2120 -60 2120 -30 {lab=KICK}
N -200 -540 20 -540 {lab=VDD}
N 20 -540 30 -540 {lab=VDD}
N 20 -410 20 -380 {lab=LIMIT}
N 20 -380 20 -320 {lab=LIMIT}
N -200 120 -80 120 {lab=VSS}
N 30 -540 440 -540 {lab=VDD}
N 20 -140 340 -140 {lab=KICK}
N 340 -140 440 -140 {lab=KICK}
N 340 -140 340 -70 {lab=KICK}
N 340 -10 340 120 {lab=VSS}
N -80 120 20 120 {lab=VSS}
N 20 120 30 120 {lab=VSS}
N 20 -140 20 -80 {lab=KICK}
N 30 120 340 120 {lab=VSS}
N 340 120 620 120 {lab=VSS}
N 620 120 630 120 {lab=VSS}
N 440 -140 560 -140 {lab=KICK}
N 630 120 920 120 {lab=VSS}
N 920 120 930 120 {lab=VSS}
N 920 -480 920 -440 {lab=PB}
N 440 -540 1320 -540 {lab=VDD}
N 1320 -540 1330 -540 {lab=VDD}
N 930 120 1320 120 {lab=VSS}
N 1320 120 1330 120 {lab=VSS}
N 1320 -410 1320 -340 {lab=STACK}
N 1330 120 1720 120 {lab=VSS}
N 1720 120 1730 120 {lab=VSS}
N 1720 -120 1720 -80 {lab=SENSE}
N 1730 120 2120 120 {lab=VSS}
N 1720 -230 1720 -120 {lab=SENSE}
N 20 -230 20 -200 {lab=TRICKLE[1:19],KICK}
C {iopin.sym} -200 -540 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 120 0 1 {name=p2 lab=VSS}
C {iopin.sym} 620 -200 0 0 {name=p3 lab=VG}
C {iopin.sym} 920 -480 0 0 {name=p4 lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MP2[1:20] l=10u w=0.35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 -300 2 1 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 -40 0 0 {name=C3 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN3 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MN4 l=2u w=11u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 0 {name=MN5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -440 0 0 {name=MP3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -260 0 0 {name=MP4 l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MN6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MN7 l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 20 -350 0 1 {name=l1 lab=LIMIT}
C {lab_wire.sym} 200 -140 0 0 {name=l2 lab=KICK}
C {lab_pin.sym} 1260 -200 0 0 {name=l3 lab=LIMIT}
C {lab_pin.sym} 1260 0 0 0 {name=l4 lab=KICK}
C {lab_wire.sym} 1320 -380 0 1 {name=l5 lab=STACK}
C {lab_wire.sym} 1320 -240 0 1 {name=l10 lab=FLOOR}
C {lab_wire.sym} 1320 -100 0 1 {name=l6 lab=CANCEL}
C {lab_pin.sym} 1660 -260 0 0 {name=l7 lab=VG}
C {lab_wire.sym} 1720 -170 0 1 {name=l8 lab=SENSE}
C {lab_pin.sym} 2120 -60 0 1 {name=l9 lab=KICK}
C {lab_pin.sym} 20 -300 0 0 {name=l90 sig_type=std_logic lab=LIMIT,TRICKLE[1:19]}
C {lab_pin.sym} 20 -200 0 0 {name=l91 sig_type=std_logic lab=TRICKLE[1:19],KICK}
