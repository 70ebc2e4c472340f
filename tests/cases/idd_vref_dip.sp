reference that drops out for 1 us late in the window, which the idle current measurement must refuse
vdd vdd 0 pwl(0 0 10u 3.3)

* reference divider, 10 uA and 1.1 V
rtop vdd vref 220k
rbottom vref 0 110k

* 8 uA out of VREF pulls it to 0.51 V for 1 us
idip vref 0 pwl(0 0 280u 0 280.1u 8u 280.9u 8u 281u 0)

* start-up surge, over before the window
isurge vdd 0 pwl(0 0 10u 50u 240u 50u 245u 0)

* switched load, 20 uA at half duty
iload vdd 0 pulse(0 20u 0 1n 1n 4.999u 10u)

.control
set num_threads=1
tran 0.1u 300u uic

* A failed meas leaves its vector as it was, so each one starts from a value
* that the checks below refuse.
let idd_avg = 0
let vref_end = 0
let vref_low = 0
meas tran idd_avg avg i(vdd) from=250u to=300u
meas tran vref_end avg v(vref) from=250u to=300u
meas tran vref_low min v(vref) from=250u to=300u

* a reference stuck below its band must not report an idle current
if vref_low <= 0.9
  echo "idd: VREF $&vref_end V at the end, not conducting"
  quit 1
end
if idd_avg >= 0
  echo "idd: no current drawn from VDD"
  quit 1
end
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
