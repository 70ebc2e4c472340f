* Netlist that xschem wrote from the label-grid schematic of ninvref_mux2, before the schematic was redrawn with wires, with the changes made by hand since: the wells on the trim rail VDDT
.subckt ninvref_mux2 VDDT VSS A B S SB Y
*.PININFO VDDT:B VSS:B A:I B:I S:I SB:I Y:O
XMNA A SB Y VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPA Y S A VDDT sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNB B S Y VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPB Y SB B VDDT sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends
