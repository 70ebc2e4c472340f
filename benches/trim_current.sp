* trim_current: VDD current of the trim rail and the VDDD-good detector, VDDD present and absent
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/benches/trim_pins.inc

vsupply VDD 0 pwl(0 0 10u {vdd})
vcore VDDD 0 pwl(0 0 10u {vddd} 150u {vddd} 151u 0)

* the top level, with the trim block's VDD through its own sense source
xbias VDD 0 PB ninvref_bias
xstartup VDD 0 VG PB ninvref_startup
xmirror VDD VG VA VB VTOP ninvref_mirror
xamp VDD 0 TAIL OUTA OUTB VG PB ninvref_amp
xcore 0 VA VB VTOP TAIL OUTA OUTB
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ ninvref_core
vtrimsense VDD VDDTRIM 0
xtrim VDDTRIM VDDD 0 PB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ VREF ninvref_trim
cload VREF 0 10p

* wire loads as at the top level
cwire_vg VG 0 15f
cwire_pb PB 0 15f
cwire_va VA 0 8f
cwire_vb VB 0 8f
cwire_vtop VTOP 0 8f
cwire_tail TAIL 0 8f
cwire_outa OUTA 0 8f
cwire_outb OUTB 0 8f

.control
set num_threads=1
option trtol=1
save i(vtrimsense) v(vref)
tran 0.1u 300u uic

* a failed meas leaves the -1 that the check below refuses
let with_vddd = -1
let without_vddd = -1
let vref_low = -1
meas tran with_vddd avg i(vtrimsense) from=120u to=150u
meas tran without_vddd avg i(vtrimsense) from=270u to=300u
meas tran vref_low min v(vref) from=120u to=300u
if vref_low <= 0.9
  echo "trim_current: VREF is not conducting"
  quit 1
end
if with_vddd <= 0 or without_vddd <= 0
  echo "trim_current: no current into the trim block"
  quit 1
end
let with_vddd_ua = with_vddd * 1e6
let without_vddd_ua = without_vddd * 1e6
let trim_ua = with_vddd_ua
if without_vddd_ua > trim_ua
  let trim_ua = without_vddd_ua
end
echo "with_vddd_ua = $&with_vddd_ua"
echo "without_vddd_ua = $&without_vddd_ua"
echo "trim_ua = $&trim_ua"
.endc
.end
