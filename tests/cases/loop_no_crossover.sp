loop without a crossover, which the loop-gain measurement must reject

* load side, 10k input resistance
rload B 0 10k

* two poles of unity gain, 1 kHz and 1 MHz
gpole1 0 P1 B 0 1m
rpole1 P1 0 1k
cpole1 P1 0 {1/(6.283185307179586*1e3*1e3)}
gpole2 0 P2 P1 0 1m
rpole2 P2 0 1k
cpole2 P2 0 {1/(6.283185307179586*1e6*1e3)}

* inverting driver behind 10k, so T = 0.75 and never reaches 0 dB
edrive D 0 P2 0 -1.5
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

echo "single_pm_deg = $&single_pm_deg"
.endc
.end
