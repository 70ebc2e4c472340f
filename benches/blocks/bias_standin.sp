* Stand-in for the mirror and core around the bias and start-up blocks

* Master of four mirror units on VG, held by a self-biased sink of its own, so
* it has a zero-current state and conducts only once VG is pulled down.
.subckt bias_standin VDD VSS VG VA
xmaster VG VG VDD VDD sg13_hv_pmos w=40u l=5u ng=1 m=1
xcopy NCOPY VG VDD VDD sg13_hv_pmos w=20u l=5u ng=1 m=1
xcopydiode NCOPY NCOPY VSS VSS sg13_hv_nmos w=5u l=8u ng=1 m=1
xsink VG NCOPY NSINK VSS sg13_hv_nmos w=40u l=8u ng=1 m=1
xdegen NSINK VSS VSS rppd w=2e-6 l=230e-6 m=1 b=0

* branches to diode-connected npn13G2, so VA and VB sit where the core holds them
xbranch_a VA VG VDD VDD sg13_hv_pmos w=50u l=5u ng=1 m=1
xbranch_b VB VG VDD VDD sg13_hv_pmos w=50u l=5u ng=1 m=1
xbranch_top VTOP VG VDD VDD sg13_hv_pmos w=50u l=5u ng=1 m=1
xqa VA VA VSS VSS npn13G2 Nx=1
xqb VB VB VSS VSS npn13G2 Nx=1
xqtop VTOP VTOP VSS VSS npn13G2 Nx=1

* Miller capacitor of the amplifier, taken to VSS
xcc VG VSS cap_cmim w=36u l=36u m=1
.ends bias_standin
