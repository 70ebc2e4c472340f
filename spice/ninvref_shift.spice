* ninvref_shift: VDDD to VDDT level shifter, held at 0 while OK is low

.subckt ninvref_shift VDDT VDDD VSS OK IN OUT OUTB
* OKB, long so that it draws little from VDDT while OK passes mid-rail
xmpk OKB OK VDDT VDDT sg13_hv_pmos w=0.5u l=4u ng=1 m=1
xmnk OKB OK VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 m=1

* holds: weak, so the register's output or the inverter wins while VDDD is up;
* with VDDD at 0 they keep the pin and INB at VSS
xmnh1 IN OKB VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
xmnh2 INB OKB VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1

* input inverter on VDDD, own well
xmpi INB IN VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xmni INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* SET = IN and OK, RESET = not IN and OK, as NOR gates on VDDD with OKB
* OKB (up to 3.0 V) holds the series PMOS off against a source at VDDD
xmps1 SETP OKB VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xmps2 SET INB SETP VDDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xmns1 SET INB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmns2 SET OKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpr1 RESETP OKB VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xmpr2 RESET IN RESETP VDDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xmnr1 RESET IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmnr2 RESET OKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* the stacks' middle nodes, at VSS while OK is low and both PMOS are off
xmnsp SETP OKB VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 m=1
xmnrp RESETP OKB VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 m=1

* latch on VDDT; weak PMOS so the pull-down wins at ss, -40 C, VDDD 0.85 V
xmp1 LATCHB LATCH VDDT VDDT sg13_hv_pmos w=0.3u l=3u ng=1 m=1
xmn1 LATCHB SET VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmp2 LATCH LATCHB VDDT VDDT sg13_hv_pmos w=0.3u l=3u ng=1 m=1
xmn2 LATCH RESET VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* default while OK is low: OUT low, bit 0. Weak, since SET and RESET are both low
* then; a strong pair fights MN1 while OK passes mid-rail and stalls the DC solution
xmpf LATCHB OK VDDT VDDT sg13_hv_pmos w=0.3u l=4u ng=1 m=1
xmnf LATCH OKB VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 m=1

* OUT and OUTB each drive up to 16 muxes
xmpo1 OUT LATCHB VDDT VDDT sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xmno1 OUT LATCHB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmpo2 OUTB OUT VDDT VDDT sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xmno2 OUTB OUT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends ninvref_shift
