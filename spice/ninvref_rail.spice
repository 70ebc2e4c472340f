* ninvref_rail: the trim rail VDDT, at most 3.0 V, and the NMOS bias NB of the VDDD-good detector

.subckt ninvref_rail VDD VSS PB VDDT NB
* feed, the rail's current limit: half a bias unit's W/L, about 1 uA
xmpf VDDT PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1

* clamp: three NMOS diodes hold VDDT under 3.0 V at 3.6 V, through the kick's
* pull on PB at the end of a fast ramp, and stay nearly off
* at 2.3 V when cold, so VDDT follows VDD there
xmc1 VDDT VDDT CLAMP1 VSS sg13_hv_nmos w=3u l=1u ng=1 m=1
xmc2 CLAMP1 CLAMP1 CLAMP2 VSS sg13_hv_nmos w=3u l=1u ng=1 m=1
xmc3 CLAMP2 CLAMP2 VSS VSS sg13_hv_nmos w=3u l=1u ng=1 m=1

* reservoir for the shifters' switching charge
xct VDDT VSS cap_cmim w=20e-6 l=20e-6 m=1

* NB: PB mirrored from VDD into an NMOS diode, about 0.1 uA
xmpn NB PB VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 m=1
xmnb NB NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
.ends ninvref_rail
