* tools/core_rc.py known answer: two units a string, heads of 4.3 Ohm each
.subckt ninvref_core VSS VA VB VTOP TAIL OUTA OUTB TAP0 TAP1
Rw0 VB vb_t 5.3
X1 vb_t r3_a VSS rppd l=9u w=2u
Rw1 r3_a r3_b 24.0
Rw2 r3_a r3_b 24.0
X2 r3_b nq2 VSS rppd l=9u w=2u postsim=1
X3 nq2 nq2 VSS VSS npn13g2 nx=1
X4 nq3 nq3 VSS VSS npn13g2 nx=1
X5 nq3 r2_a VSS rppd l=9u w=2u
Rw3 r2_a r2_m 6.6
Rw4 r2_m r2_b 7.0
X6 r2_b tap0_a VSS rppd l=6.5u w=2u
Rw5 tap0_a TAP0 5.0
Rw6 TAP0 tap0_b 5.6
X7 tap0_b tap1_a VSS rppd
+ l=8.35u w=2u
Rw7 tap1_a TAP1 4.3
Rw8 TAP1 tap1_b 6.3
Rw9 TAP1 TAP1_pin 50.0
X8 tap1_b vtop_t VSS rppd l=8.35u w=2u
Rw10 vtop_t VTOP 1.0
X9 VSS VSS VSS rppd l=9u w=2u
X10 OUTA VA TAIL TAIL sg13_hv_pmos w=10u l=5u
Rfloat0 float 0 1e15
Cw0 VB VSS 1e-15
.ends ninvref_core
