* Stand-in for the core around the trim block: PB from the bias cell, VG from a PMOS diode

.subckt trim_feed VDD VSS PB VG
xbias VDD VSS PB ninvref_bias

* the bias does not start by itself on a supply ramp, so its start-up comes along
xstartup VDD VSS VG PB ninvref_startup

* VG: a 2/5 um PMOS diode on 0.2 uA, so the detector's tail (the same size) copies it.
* The 0.2 uA is a tenth of a PB unit's current, mirrored from PB so that it ramps
* with the bias, as the core's mirror current does.
xcopy NCOPY PB VDD VDD sg13_hv_pmos w=1u l=10u ng=1 m=1
xcopydiode NCOPY NCOPY VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
xsink VG NCOPY VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
xdiode VG VG VDD VDD sg13_hv_pmos w=2u l=5u ng=1 m=1
.ends trim_feed
