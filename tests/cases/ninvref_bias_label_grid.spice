* Netlist that xschem wrote from the label-grid schematic of ninvref_bias, before the schematic was redrawn with wires
.subckt ninvref_bias VDD VSS PB
*.PININFO VDD:B VSS:B PB:O
XMP1 PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMP2 NGATE PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMN0 NGATE NGATE VSS VSS sg13_hv_nmos w=5u l=8u ng=1 m=1
XMN1 PB NGATE DEGEN VSS sg13_hv_nmos w=5u l=8u ng=1 m=1
XMN2 PB NGATE DEGEN VSS sg13_hv_nmos w=5u l=8u ng=1 m=1
XMN3 PB NGATE DEGEN VSS sg13_hv_nmos w=5u l=8u ng=1 m=1
XMN4 PB NGATE DEGEN VSS sg13_hv_nmos w=5u l=8u ng=1 m=1
XMN5 PB NGATE DEGEN VSS sg13_hv_nmos w=5u l=8u ng=1 m=1
XMN6 PB NGATE DEGEN VSS sg13_hv_nmos w=5u l=8u ng=1 m=1
XMN7 PB NGATE DEGEN VSS sg13_hv_nmos w=5u l=8u ng=1 m=1
XMN8 PB NGATE DEGEN VSS sg13_hv_nmos w=5u l=8u ng=1 m=1
XR1 DEGEN DEGEN1 VSS rppd w=2e-6 l=155e-6 m=1 b=0
XR2 DEGEN1 DEGEN2 VSS rppd w=2e-6 l=155e-6 m=1 b=0
XR3 DEGEN2 DEGEN3 VSS rppd w=2e-6 l=155e-6 m=1 b=0
XR4 DEGEN3 VSS VSS rppd w=2e-6 l=155e-6 m=1 b=0
.ends
