* Netlist that xschem wrote from the label-grid schematic of ninvref_startup, before the schematic was redrawn with wires, with the changes made by hand since: MP2 as 20 series units of 10 um, MN4 in two fingers, C3 from KICK to VSS and the diode MP5 above MN5
.subckt ninvref_startup VDD VSS VG PB
*.PININFO VDD:B VSS:B VG:B PB:B
XMP1 LIMIT LIMIT VDD VDD sg13_hv_pmos w=10u l=2u ng=1 m=1
XMP2[1] TRICKLE[1] VSS LIMIT LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[2] TRICKLE[2] VSS TRICKLE[1] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[3] TRICKLE[3] VSS TRICKLE[2] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[4] TRICKLE[4] VSS TRICKLE[3] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[5] TRICKLE[5] VSS TRICKLE[4] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[6] TRICKLE[6] VSS TRICKLE[5] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[7] TRICKLE[7] VSS TRICKLE[6] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[8] TRICKLE[8] VSS TRICKLE[7] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[9] TRICKLE[9] VSS TRICKLE[8] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[10] TRICKLE[10] VSS TRICKLE[9] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[11] TRICKLE[11] VSS TRICKLE[10] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[12] TRICKLE[12] VSS TRICKLE[11] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[13] TRICKLE[13] VSS TRICKLE[12] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[14] TRICKLE[14] VSS TRICKLE[13] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[15] TRICKLE[15] VSS TRICKLE[14] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[16] TRICKLE[16] VSS TRICKLE[15] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[17] TRICKLE[17] VSS TRICKLE[16] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[18] TRICKLE[18] VSS TRICKLE[17] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[19] TRICKLE[19] VSS TRICKLE[18] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XMP2[20] KICK VSS TRICKLE[19] LIMIT sg13_hv_pmos w=0.35u l=10u ng=1 m=1
XC1 KICK VDD cap_cmim w=10e-6 l=10e-6 m=1
XC3 KICK VSS cap_cmim w=12e-6 l=12e-6 m=1
XMN1 KICK KICK VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XMN2 VG KICK VSS VSS sg13_hv_nmos w=10u l=2u ng=1 m=1
XMN3 PB KICK VSS VSS sg13_hv_nmos w=10u l=2u ng=1 m=1
XMN4 CANCEL KICK VSS VSS sg13_hv_nmos w=11u l=2u ng=2 m=1
XMP5 FLOOR FLOOR STACK STACK sg13_hv_pmos w=4u l=2u ng=1 m=1
XMN5 FLOOR LIMIT CANCEL VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XMP3 STACK PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMP4 SENSE VG STACK VDD sg13_hv_pmos w=2u l=5u ng=1 m=1
XMN6 SENSE SENSE VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
XMN7 KICK SENSE VSS VSS sg13_hv_nmos w=3u l=4u ng=1 m=1
.ends
