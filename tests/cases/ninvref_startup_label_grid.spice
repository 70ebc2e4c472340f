* Netlist that xschem wrote from the label-grid schematic of ninvref_startup, before the schematic was redrawn with wires
.subckt ninvref_startup VDD VSS VG PB
*.PININFO VDD:B VSS:B VG:B PB:B
XMP1 LIMIT LIMIT VDD VDD sg13_hv_pmos w=10u l=2u ng=1 m=1
XMP2 KICK VSS LIMIT LIMIT sg13_hv_pmos w=0.35u l=200u ng=1 m=1
XC1 KICK VDD cap_cmim w=10e-6 l=10e-6 m=1
XMN1 KICK KICK VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XMN2 VG KICK VSS VSS sg13_hv_nmos w=10u l=2u ng=1 m=1
XMN3 PB KICK VSS VSS sg13_hv_nmos w=10u l=2u ng=1 m=1
XMN4 CANCEL KICK VSS VSS sg13_hv_nmos w=11u l=2u ng=1 m=1
XMN5 STACK LIMIT CANCEL VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XMP3 STACK PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMP4 SENSE VG STACK VDD sg13_hv_pmos w=2u l=5u ng=1 m=1
XMN6 SENSE SENSE VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
XMN7 KICK SENSE VSS VSS sg13_hv_nmos w=3u l=4u ng=1 m=1
.ends
