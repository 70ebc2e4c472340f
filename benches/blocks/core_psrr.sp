core supply rejection at block level, VREF taken at TAP16

vsupply VDD 0 dc {vdd} ac 1

* bias stand-in, so PB follows VDD as the real bias does
ibias PB 0 2u
xpb PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1

xmirror VDD VG VA VB VTOP ninvref_mirror
xamp VDD 0 TAIL OUTA OUTB VG PB ninvref_amp
xcore 0 VA VB VTOP TAIL OUTA OUTB
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ ninvref_core

cload TAP16 0 10p
cwire_vg VG 0 15f
cwire_pb PB 0 15f
cwire_va VA 0 8f
cwire_vb VB 0 8f
cwire_vtop VTOP 0 8f
cwire_tail TAIL 0 8f
cwire_outa OUTA 0 8f
cwire_outb OUTB 0 8f

* no start-up here, so start the operating point near the working state
.nodeset v(VG)={vdd-0.9}

.control
set num_threads=1
save TAP16 VA VDD
op
if v(VA) < 0.5
  echo "psrr_10k_db = core_not_started"
  quit 1
end

ac dec 20 1 10meg
let rejection_db = -db(v(TAP16)/v(VDD))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_dc_db find rejection_db at=1
.endc
.end
