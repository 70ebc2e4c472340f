core loop gain at block level, loop broken at VG
* Voltage and current injection at the break are combined by Middlebrook's formula.

vsupply VDD 0 {vdd}

* bias stand-in
ibias PB 0 2u
xpb PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1

xmirror VDD VG VA VB VTOP ninvref_mirror
xamp VDD 0 TAIL OUTA OUTB VGAMP PB ninvref_amp
xcore 0 VA VB VTOP TAIL OUTA OUTB
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ ninvref_core

* break at VG, amplifier side VGAMP, mirror side VG
vinject VGJ VGAMP dc 0 ac 1
vsense VGJ VG dc 0
iinject 0 VGJ dc 0 ac 0

* output load straight on the middle tap, wire loads as at the top level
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
save VGAMP VGJ VA vinject#branch vsense#branch
op
if v(VA) < 0.5
  echo "loop_gain_db = core_not_started"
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
let loop_gain_db = tdb[0]
echo "pm_deg = $&pm_deg"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
