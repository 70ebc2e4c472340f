* ninvref_vdddok: VDDD-good detector on VDDT, VDDD against TAP0 with hysteresis

.subckt ninvref_vdddok VDD VDDT VDDD VSS NB VG REF OK
* tail: a fifth of a mirror unit, from VDD, so the pair runs only once the core
* conducts (REF is valid) and its current does not load the current-limited VDDT
xmpt TAIL VG VDD VDD sg13_hv_pmos w=2u l=5u ng=1 m=1

* input pair in its own well on the tail
xmpa XA VDDD TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1 m=1
xmpb XB REF TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1 m=1

* hysteresis: half of MPB joins its side while OK is high, so VDDD must fall
* n VT ln 1.5 below REF before OK drops; while OK is low its current goes to VSS.
* The switch sits in the pair's well: on VDDT its junctions would feed VDD's tail
* current into the rail whenever VDDT lags.
xmph HYS REF TAIL TAIL sg13_hv_pmos w=2u l=2u ng=1 m=1
xmps XB OKB HYS TAIL sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xmns HYS OKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* mirror load, XB rises when VDDD is above REF
xmna XA XA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
xmnb XB XA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1

* second stage on NB, so GOODB sits high while the pair has no current
xmb PL NB VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
xmpl PL PL VDDT VDDT sg13_hv_pmos w=2u l=4u ng=1 m=1
xmn2 GOODB XB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
xmp2 GOODB PL VDDT VDDT sg13_hv_pmos w=2u l=4u ng=1 m=1

* OK and OKB; long devices keep the crowbar small while OK passes mid-rail, which
* otherwise drags the current-limited VDDT down and stalls the DC solution
xmpo OK GOODB VDDT VDDT sg13_hv_pmos w=1u l=4u ng=1 m=1
xmno OK GOODB VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1
xmpob OKB OK VDDT VDDT sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xmnob OKB OK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends ninvref_vdddok
