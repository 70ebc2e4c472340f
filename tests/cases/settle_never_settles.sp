tail that keeps ringing, which the bias start-up measurement must reject
.param vdd=3.6 tramp=10u

vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rvdd vdd 0 100k

* tail current, 20 uA at DC
itail 0 tail dc 20u pwl(0 0 2u 28u 4u 16u 6u 24u 8u 17u 10u 23u 12u 17u 14u 23u 16u 17u 18u 23u 20u 17.6u)
vtail tail 0 0

* start-up leakage
ileak 0 leak dc 3n pwl(0 100n 10u 3n)
vleak leak 0 0

.csparam tramp={tramp}
.csparam supply={vdd}

.control
set num_threads=1
op
let tail_ref = i(vtail)
set tail_dc = $&tail_ref

tran 10n 20u 0 10n
let tail = i(vtail)
let leak = i(vleak)

* the tail must end where the DC solution has it
let tail_error = abs(tail / $tail_dc - 1)
let n_last = length(tail_error) - 1
let final_dev_pct = tail_error[n_last] * 100
echo "final_dev_pct = $&final_dev_pct"
if tail_error[n_last] > 0.05
  echo "bias_start: the transient ends away from the DC state"
  quit 1
end

* from VDD crossing 2.3 V (its final value at the low supply end) until the tail stays within 5 %
let crossing = 2.3
if supply < 2.3001
  let crossing = supply - 1e-3
end
let t_cross = -1
let t_tail = -1
meas tran t_cross when v(vdd)=$&crossing rise=1
meas tran t_tail when tail_error=0.05 cross=last
if t_cross < 0 or t_tail < 0
  echo "bias_start: a settling measure failed"
  quit 1
end
let settle_us = (t_tail - t_cross) * 1e6
if settle_us < 0
  let settle_us = 0
end

* leakage once settled
let startup_na = leak[n_last] * 1e9

echo "settle_us = $&settle_us"
echo "startup_na = $&startup_na"
.endc
.end
