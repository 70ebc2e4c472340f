* ninvref_vdddok: VDDD-good detector on VDDT, VDDD against TAP0 with hysteresis

.subckt ninvref_vdddok VDD VDDT VDDD VSS PB NB REF OK
* tail: a sixteenth of a bias unit's W/L, from VDD so that it does not load the
* current-limited VDDT
xmpt TAIL PB VDD VDD sg13_hv_pmos w=0.5u l=8u ng=1 m=1

* input pair in its own well on the tail. MPA is a quarter wider, so with VDDD
* and REF both near 0 V (no core supply, core not yet started) OK stays low;
* with VDDD up and REF still low OK rises, which keeps the code through a VDD
* dip that stops the core
xmpa XA VDDD TAIL TAIL sg13_hv_pmos w=5u l=2u ng=1 m=1
xmpb XB REF TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1 m=1

* hysteresis: three quarters of MPB join its side while OK is high, so OK rises
* at n VT ln 1.25 above REF and drops at n VT ln 1.4 below it; while OK is low
* MPH's current goes to VSS.
* The switch sits in the pair's well: on VDDT its junctions would feed VDD's tail
* current into the rail whenever VDDT lags.
xmph HYS REF TAIL TAIL sg13_hv_pmos w=3u l=2u ng=1 m=1
xmps XB OKB HYS TAIL sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xmns HYS OKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* mirror load, XB rises when VDDD is above REF
xmna XA XA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
xmnb XB XA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1

* second stage on NB
xmb PL NB VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
xmpl PL PL VDDT VDDT sg13_hv_pmos w=2u l=4u ng=1 m=1
xmn2 GOODB XB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
xmp2 GOODB PL VDDT VDDT sg13_hv_pmos w=2u l=4u ng=1 m=1

* OK and OKB; long devices keep the crowbar small while OK passes mid-rail, which
* otherwise drags the current-limited VDDT down at the release and stalls the DC
* solution
xmpo OK GOODB VDDT VDDT sg13_hv_pmos w=1u l=4u ng=1 m=1
xmno OK GOODB VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1
xmpob OKB OK VDDT VDDT sg13_hv_pmos w=1u l=4u ng=1 m=1
xmnob OKB OK VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1
.ends ninvref_vdddok
