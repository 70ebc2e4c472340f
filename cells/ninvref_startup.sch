v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=VG}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=PB}
T {MN2 and MN3 sink a limited current from VG and PB until the bias's own current and the mirror current both flow. No latch, so it fires again after a brown-out.} -400 -820 0 0 0.3 0.3 {}

T {pull-up reference} -80 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=LIMIT}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=LIMIT}
T {wide diode drops about one threshold, so MP2 sees at most 3.2 V at 3.6 V} -80 -510 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP2 l=200u w=0.35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=LIMIT}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=LIMIT}
C {lab_pin.sym} 20 -70 0 1 {name=l8 lab=KICK}
T {long and narrow: 25 to 140 nA from 2.3 to 3.6 V, own well at LIMIT} -80 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=KICK}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=VDD}
T {0.15 pF lifts KICK on a fast supply ramp, before MP2's channel has formed; bottom plate on VDD} -80 280 0 0 0.2 0.2 {}

T {current-limited kick} 240 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l11 lab=KICK}
C {lab_pin.sym} 280 100 0 0 {name=l12 lab=KICK}
C {lab_pin.sym} 320 100 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 320 130 0 1 {name=l14 lab=VSS}
T {diode of the kick mirror} 240 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l15 lab=VG}
C {lab_pin.sym} 580 100 0 0 {name=l16 lab=KICK}
C {lab_pin.sym} 620 100 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=l18 lab=VSS}
T {20 times MN1: 0.4 to 2.4 uA, below the master current} 540 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MN3 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l19 lab=PB}
C {lab_pin.sym} 880 100 0 0 {name=l20 lab=KICK}
C {lab_pin.sym} 920 100 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 920 130 0 1 {name=l22 lab=VSS}
T {same kick into the bias diode} 840 180 0 0 0.2 0.2 {}

T {PB kick taken back out of the sensed current} 1140 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MN4 l=2u w=11u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l23 lab=CANCEL}
C {lab_pin.sym} 1180 100 0 0 {name=l24 lab=KICK}
C {lab_pin.sym} 1220 100 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1220 130 0 1 {name=l26 lab=VSS}
T {10 % above MN3, so MP3's share of the kick never passes for bias current} 1140 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MN5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l27 lab=STACK}
C {lab_pin.sym} 1180 -100 0 0 {name=l28 lab=LIMIT}
C {lab_pin.sym} 1220 -100 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1220 -70 0 1 {name=l30 lab=CANCEL}
T {cascode: STACK sits near VDD once released, MN4 sees at most 2.5 V at 3.6 V} 1140 -20 0 0 0.2 0.2 {}

T {release on sensed currents} 1740 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MP3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l32 lab=PB}
C {lab_pin.sym} 1820 -400 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1820 -370 0 1 {name=l34 lab=STACK}
T {PB unit, carries the bias current plus the PB kick} 1740 -510 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=MP4 l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l35 lab=STACK}
C {lab_pin.sym} 1780 -100 0 0 {name=l36 lab=VG}
C {lab_pin.sym} 1820 -100 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1820 -70 0 1 {name=l38 lab=SENSE}
T {one fifth of a mirror unit, about 180 nA at typical; in series with MP3, so both must conduct} 1740 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MN6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sense diode: takes the stack current that the release compares with the trickle} 2040 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 70 0 1 {name=l39 lab=SENSE}
C {lab_pin.sym} 2080 100 0 0 {name=l40 lab=SENSE}
C {lab_pin.sym} 2120 100 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2120 130 0 1 {name=l42 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=MN7 l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l43 lab=KICK}
C {lab_pin.sym} 2380 100 0 0 {name=l44 lab=SENSE}
C {lab_pin.sym} 2420 100 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 2420 130 0 1 {name=l46 lab=VSS}
T {3 times MN6: releases once the stack passes a third of MP2's current, and holds KICK within 25 mV of VSS so MN2 and MN3 leak under 0.4 nA at 125 C} 2340 180 0 0 0.2 0.2 {}
