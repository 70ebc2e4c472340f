* ninvref top level: bias, start-up, mirror, amplifier, core and trim

.subckt ninvref VDD VSS VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF
xbias VDD VSS PB ninvref_bias
xstartup VDD VSS VG PB ninvref_startup
xmirror VDD VG VA VB VTOP ninvref_mirror
xamp VDD VSS TAIL OUTA OUTB VG PB ninvref_amp
xcore VSS VA VB VTOP TAIL OUTA OUTB
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 
+ ninvref_core
xtrim VDD VDDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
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
cwire_tap0 TAP0 VSS 4f
cwire_tap1 TAP1 VSS 4f
cwire_tap2 TAP2 VSS 4f
cwire_tap3 TAP3 VSS 4f
cwire_tap4 TAP4 VSS 4f
cwire_tap5 TAP5 VSS 4f
cwire_tap6 TAP6 VSS 4f
cwire_tap7 TAP7 VSS 4f
cwire_tap8 TAP8 VSS 4f
cwire_tap9 TAP9 VSS 4f
cwire_tap10 TAP10 VSS 4f
cwire_tap11 TAP11 VSS 4f
cwire_tap12 TAP12 VSS 4f
cwire_tap13 TAP13 VSS 4f
cwire_tap14 TAP14 VSS 4f
cwire_tap15 TAP15 VSS 4f
cwire_tap16 TAP16 VSS 4f
cwire_tap17 TAP17 VSS 4f
cwire_tap18 TAP18 VSS 4f
cwire_tap19 TAP19 VSS 4f
cwire_tap20 TAP20 VSS 4f
cwire_tap21 TAP21 VSS 4f
cwire_tap22 TAP22 VSS 4f
cwire_tap23 TAP23 VSS 4f
cwire_tap24 TAP24 VSS 4f
cwire_tap25 TAP25 VSS 4f
cwire_tap26 TAP26 VSS 4f
cwire_tap27 TAP27 VSS 4f
cwire_tap28 TAP28 VSS 4f
cwire_tap29 TAP29 VSS 4f
cwire_tap30 TAP30 VSS 4f
cwire_tap31 TAP31 VSS 4f
.ends ninvref
