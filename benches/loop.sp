ninvref loop gain, whole circuit, loop broken at VG
* Voltage and current injection at the break are combined by Middlebrook's formula.
* A single series probe would read T(1+r)+r here, because the amplifier's output
* impedance and the master's 1/gm are alike near crossover.
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/benches/trim_pins.inc

vsupply VDD 0 {vdd}
vcore VDDD 0 {vddd}

* the top level, with the amplifier's VG port on its own node VGAMP
xbias VDD 0 PB ninvref_bias
xstartup VDD 0 VG PB ninvref_startup
xmirror VDD VG VA VB VTOP ninvref_mirror
xamp VDD 0 TAIL OUTA OUTB VGAMP PB ninvref_amp
xcore 0 VA VB VTOP TAIL OUTA OUTB
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ ninvref_core
xtrim VDD VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ VREF ninvref_trim

* break at VG, amplifier side VGAMP, mirror and start-up side VG
vinject VGJ VGAMP dc 0 ac 1
vsense VGJ VG dc 0
iinject 0 VGJ dc 0 ac 0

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
cwire_tap0 TAP0 0 4f
cwire_tap1 TAP1 0 4f
cwire_tap2 TAP2 0 4f
cwire_tap3 TAP3 0 4f
cwire_tap4 TAP4 0 4f
cwire_tap5 TAP5 0 4f
cwire_tap6 TAP6 0 4f
cwire_tap7 TAP7 0 4f
cwire_tap8 TAP8 0 4f
cwire_tap9 TAP9 0 4f
cwire_tap10 TAP10 0 4f
cwire_tap11 TAP11 0 4f
cwire_tap12 TAP12 0 4f
cwire_tap13 TAP13 0 4f
cwire_tap14 TAP14 0 4f
cwire_tap15 TAP15 0 4f
cwire_tap16 TAP16 0 4f
cwire_tap17 TAP17 0 4f
cwire_tap18 TAP18 0 4f
cwire_tap19 TAP19 0 4f
cwire_tap20 TAP20 0 4f
cwire_tap21 TAP21 0 4f
cwire_tap22 TAP22 0 4f
cwire_tap23 TAP23 0 4f
cwire_tap24 TAP24 0 4f
cwire_tap25 TAP25 0 4f
cwire_tap26 TAP26 0 4f
cwire_tap27 TAP27 0 4f
cwire_tap28 TAP28 0 4f
cwire_tap29 TAP29 0 4f
cwire_tap30 TAP30 0 4f
cwire_tap31 TAP31 0 4f

.control
set num_threads=1
save VGAMP VGJ VA VREF vinject#branch vsense#branch
op
if v(VA) < 0.5
  echo "loop_gain_db = core_not_started"
  quit 1
end
if v(VREF) < 0.8
  echo "loop_gain_db = no_reference"
  quit 1
end

ac dec 50 1 1g
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 50 1 1g

* voltage ratio from the first run, current ratio from the second
let tv = -ac1.v(VGAMP)/ac1.v(VGJ)
let ti = i(vinject)/i(vsense)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)

* a loop that starts near 180 degrees is positive feedback, whatever its margin reads
if abs(tph[0]) > 10
  echo "pm_deg = positive_feedback"
  quit 1
end

let ugf_hz = -1
meas ac ugf_hz when tdb=0 fall=1
if ugf_hz < 0
  echo "pm_deg = no_crossover"
  quit 1
end
meas ac phase_deg find tph at=ugf_hz
let pm_deg = 180 + phase_deg
* the first point, 1 Hz, lies far below the dominant pole
let loop_gain_db = tdb[0]
echo "pm_deg = $&pm_deg"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
