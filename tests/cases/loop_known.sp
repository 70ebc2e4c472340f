known two-pole loop for the loop-gain measurement of the loop bench
* Ideal parts, so the answer is known by hand. The driver's output resistance
* equals the load's input resistance, where a single series probe reads 2T+1.
* T(s) = 1000/((1+s/2pi 1k)(1+s/2pi 1M)): crossover 786.2 kHz, margin 51.90 deg, 60 dB.

* load side, 10k input resistance
rload B 0 10k

* two poles of unity gain, 1 kHz and 1 MHz
gpole1 0 P1 B 0 1m
rpole1 P1 0 1k
cpole1 P1 0 {1/(6.283185307179586*1e3*1e3)}
gpole2 0 P2 P1 0 1m
rpole2 P2 0 1k
cpole2 P2 0 {1/(6.283185307179586*1e6*1e3)}

* inverting driver behind 10k, so T = 2000/2
edrive D 0 P2 0 -2000
rdrive D A 10k

* break as in the loop bench, driver side A, load side B
vinject J A dc 0 ac 1
vsense J B dc 0
iinject 0 J dc 0 ac 0

.control
set num_threads=1
op
ac dec 50 1 1g
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 50 1 1g

let tv = -ac1.v(A)/ac1.v(J)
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

* the voltage probe alone, for comparison
let tvdb = db(tv)
let tvph = 180/pi*cph(tv)
meas ac single_ugf_hz when tvdb=0 fall=1
meas ac single_phase_deg find tvph at=single_ugf_hz
let single_pm_deg = 180 + single_phase_deg
echo "single_pm_deg = $&single_pm_deg"
.endc
.end
