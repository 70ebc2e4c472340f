* Netlist that xschem wrote from the label-grid schematic of ninvref_amp, before the schematic was redrawn with wires, with the changes made by hand since: the second stage's MS in four fingers
.subckt ninvref_amp VDD VSS TAIL OUTA OUTB VG PB
*.PININFO VDD:B VSS:B TAIL:B OUTA:B OUTB:B VG:O PB:I
XMT_1 TAIL PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMT_2 TAIL PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMLA_1 OUTA OUTA NLA_1 VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLA_2 NLA_1 OUTA VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLB_1 OUTB OUTA NLB_1 VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLB_2 NLB_1 OUTA VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLA_3 OUTA OUTA NLA_2 VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLA_4 NLA_2 OUTA VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLB_3 OUTB OUTA NLB_2 VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLB_4 NLB_2 OUTA VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLA_5 OUTA OUTA NLA_3 VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLA_6 NLA_3 OUTA VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLB_5 OUTB OUTA NLB_3 VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLB_6 NLB_3 OUTA VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLA_7 OUTA OUTA NLA_4 VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLA_8 NLA_4 OUTA VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLB_7 OUTB OUTA NLB_4 VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMLB_8 NLB_4 OUTA VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMS_1 VG OUTB NMS VSS sg13_hv_nmos w=40u l=2u ng=4 m=1
XRS_1 NMS NRS_1 VSS rppd w=2e-6 l=80u m=1 b=0
XRS_2 NRS_1 NRS_2 VSS rppd w=2e-6 l=80u m=1 b=0
XRS_3 NRS_2 VSS VSS rppd w=2e-6 l=80u m=1 b=0
XCC_1 NCC VSS cap_cmim w=63u l=63u m=1
XCC_2 NCC VSS cap_cmim w=63u l=63u m=1
XRZ_1 NCC NRZ_1 VSS rppd w=2e-6 l=80u m=1 b=0
XRZ_2 NRZ_1 NRZ_2 VSS rppd w=2e-6 l=80u m=1 b=0
XRZ_3 NRZ_2 OUTB VSS rppd w=2e-6 l=80u m=1 b=0
.ends
