* ninvref top level: bias, start-up, mirror, amplifier, core and trim

.subckt ninvref VDD VSS VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF
xbias VDD VSS PB ninvref_bias
xstartup VDD VSS VG PB ninvref_startup
xmirror VDD VG VA VB VTOP ninvref_mirror
xamp VDD VSS TAIL OUTA OUTB VG PB ninvref_amp
xcore VSS VA VB VTOP TAIL OUTA OUTB
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 
+ ninvref_core
xtrim VDD VDDD VSS PB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 
+ VREF ninvref_trim

* estimated wire loads, about 0.1 fF/um of Metal2 plus vias
cwire_vg VG VSS 15f
cwire_pb PB VSS 15f
cwire_va VA VSS 8f
cwire_vb VB VSS 8f
cwire_vtop VTOP VSS 8f
cwire_tail TAIL VSS 8f
cwire_outa OUTA VSS 8f
cwire_outb OUTB VSS 8f
.ends ninvref
