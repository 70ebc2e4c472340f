* two subcircuits in the kit's port order, bodies cut
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.SUBCKT sg13g2_mux2_1 X A0 A1 S VDD VSS
.ends
