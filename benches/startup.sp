* startup: VDD and VDDD ramp together from 0 V, code -1, settling of VREF
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice

vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 {tramp} {vddd})
* code -1: every TRIM pin follows VDDD through 1 kOhm
rtrim0 vddd trim0 1k
rtrim1 vddd trim1 1k
rtrim2 vddd trim2 1k
rtrim3 vddd trim3 1k
rtrim4 vddd trim4 1k
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p
bramp ramp 0 v={tramp}

.control
set num_threads=1
* a tighter truncation estimate carries the npn13G2 thermal node through the ramp
option trtol=1
set wr_singlescale
shell rm -f vref_dc.txt startup_tran.txt
let vref_dc = 0
let stop = 0
let step = 0
let limit = 0

* the conducting state at the same code, supply and temperature
op
let vref_dc = v(vref)
let stop = v(ramp) + 150e-6
let step = v(ramp) / 2000
* as in bias_start: the core's npn13G2 stall when a shifter flips at low supply
* (timestep too small) unless the step stays below a thousandth of the ramp and 200 ns
let limit = v(ramp) / 1000
if limit > 200e-9
  let limit = 200e-9
end
if vref_dc > 0.9 and vref_dc < 1.4
  echo "$&vref_dc" > vref_dc.txt
else
  echo "startup: the DC solution is not conducting (VREF $&vref_dc V)"
end
destroy all

* from every node discharged
tran $&step $&stop 0 $&limit uic
wrdata startup_tran.txt v(vdd) v(vref)

* every npn13G2 is diode-connected (VCB = 0), so its VCE is its collector node
let vce = -1
meas tran vce max v(xdut.va)
let vce_q2 = -1
meas tran vce_q2 max v(xdut.xcore.nq2)
let vce_q3 = -1
meas tran vce_q3 max v(xdut.xcore.nq3)
if vce < 0 or vce_q2 < 0 or vce_q3 < 0
  echo "startup: a collector measure failed"
  quit 1
end
let max_vce_v = vce
if vce_q2 > max_vce_v
  let max_vce_v = vce_q2
end
if vce_q3 > max_vce_v
  let max_vce_v = vce_q3
end
echo "max_vce_v = $&max_vce_v"
.endc
.end
