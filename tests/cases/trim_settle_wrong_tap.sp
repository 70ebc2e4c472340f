* trim_settle_wrong_tap: the last step lands 10 mV above TAP15
* Known-answer case for the measurement of benches/blocks/trim_settle.sp: fixed taps, and VREF
* an RC of 1 us driven by ideal steps at 5, 35 and 65 us.

vtap0 tap0 0 0.96
vtap15 tap15 0 1.04
vtap31 tap31 0 1.15
vdrive drive 0 pwl(0 1.05 5u 1.05 5.001u 0.96 35u 0.96 35.001u 1.15 65u 1.15 65.001u 1.05)
rout drive vref 1k
cout vref 0 1n

.control
set num_threads=1
save v(vref) v(tap0) v(tap15) v(tap31)
tran 0.2u 95u

let worst = 0
let failed = 0
let edges = vector(3)
let edges[0] = 5u
let edges[1] = 35u
let edges[2] = 65u
let step = 0
while step < 3
  let start = edges[step]
  let stop = start + 29.9u
  let final = -1
  meas tran final find v(vref) at=$&stop
  if final < 0
    echo "trim_settle: no final value for the step at $&start"
    quit 1
  end
  let band = 1m * final
  let error = abs(v(vref) - final)
  let settled = -1
  meas tran settled when error=$&band cross=last from=$&start to=$&stop
  if settled < 0
    let failed = failed + 1
  end
  if settled - start > worst
    let worst = settled - start
  end
  let step = step + 1
end

* the final taps, as a check that each load landed
let tap_code_minus16 = -1
let tap_code15 = -1
let tap_code_minus1 = -1
meas tran tap_code_minus16 find v(vref) at=34.9u
meas tran tap_code15 find v(vref) at=64.9u
meas tran tap_code_minus1 find v(vref) at=94.9u
let wrong = 0
if abs(tap_code_minus16 - v(tap0)[length(v(tap0)) - 1]) > 3m
  let wrong = wrong + 1
end
if abs(tap_code15 - v(tap31)[length(v(tap31)) - 1]) > 3m
  let wrong = wrong + 1
end
if abs(tap_code_minus1 - v(tap15)[length(v(tap15)) - 1]) > 3m
  let wrong = wrong + 1
end

let settle_us = worst * 1e6
echo "settle_us = $&settle_us"
echo "unsettled_steps = $&failed"
echo "wrong_codes = $&wrong"
if failed > 0 or wrong > 0
  echo "trim_settle: $&failed steps unsettled, $&wrong codes missed their tap"
  quit 1
end
.endc
.end
