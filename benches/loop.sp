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
xtrim VDD VDDD 0 PB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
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

* A known loop beside the circuit, measured by the same injection in the same
* runs, checks the method at every corner: ideal parts, the driver's output
* resistance equal to the load's input resistance (where a single series probe
* reads 2T+1), T(s) = 1000/((1+s/2pi 1k)(1+s/2pi 1M)), crossover 786.2 kHz and
* a margin of 51.90 degrees by hand. tests/cases/loop_known.sp is the same loop.
rkload KB 0 10k
gkpole1 0 KP1 KB 0 1m
rkpole1 KP1 0 1k
ckpole1 KP1 0 {1/(6.283185307179586*1e3*1e3)}
gkpole2 0 KP2 KP1 0 1m
rkpole2 KP2 0 1k
ckpole2 KP2 0 {1/(6.283185307179586*1e6*1e3)}
ekdrive KD 0 KP2 0 -2000
rkdrive KD KA 10k
vkinject KJ KA dc 0 ac 1
vksense KJ KB dc 0
ikinject 0 KJ dc 0 ac 0

.control
set num_threads=1
save VGAMP VGJ VA VREF vinject#branch vsense#branch KA KJ vkinject#branch vksense#branch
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
alter @vkinject[acmag]=0
alter @ikinject[acmag]=1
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
set wr_singlescale
wrdata loop_gain.txt tdb tph

* the known loop by the same formula; its margin is 51.90 degrees
let ktv = -ac1.v(KA)/ac1.v(KJ)
let kti = i(vkinject)/i(vksense)
let kt = (ktv*kti - 1)/(ktv + kti + 2)
let ktdb = db(kt)
let ktph = 180/pi*cph(kt)
let known_ugf_hz = -1
meas ac known_ugf_hz when ktdb=0 fall=1
if known_ugf_hz < 0
  echo "method_error_deg = known_loop_no_crossover"
  quit 1
end
meas ac known_phase_deg find ktph at=known_ugf_hz
let method_error_deg = abs(180 + known_phase_deg - 51.90)
echo "method_error_deg = $&method_error_deg"
.endc
.end
