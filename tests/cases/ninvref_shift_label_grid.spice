* Netlist that xschem wrote from the label-grid schematic of ninvref_shift, before the schematic was redrawn with wires
.subckt ninvref_shift VDD VDDD VSS IN OUT OUTB
*.PININFO VDD:B VDDD:B VSS:B IN:I OUT:O OUTB:O
XMPI INB IN VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMNI INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP1 LATCHB LATCH VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 m=1
XMN1 LATCHB IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMP2 LATCH LATCHB VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 m=1
XMN2 LATCH INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMPO1 OUT LATCHB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNO1 OUT LATCHB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPO2 OUTB OUT VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNO2 OUTB OUT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPW1 PULL1 VDDD VDD VDD sg13_hv_pmos w=0.3u l=25u ng=1 m=1
XMPW2 PULL2 VDDD PULL1 VDD sg13_hv_pmos w=0.3u l=25u ng=1 m=1
XMPW3 PULL3 VDDD PULL2 VDD sg13_hv_pmos w=0.3u l=25u ng=1 m=1
XMPW4 LATCHB VDDD PULL3 VDD sg13_hv_pmos w=0.3u l=25u ng=1 m=1
.ends
