* bias_start: amplifier tail current after VDD and VDDD ramp together from 0 V, code -1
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

.csparam tramp={tramp}
.csparam supply={vdd}

.control
set num_threads=1
* a tighter truncation estimate carries the npn13G2 thermal node through the ramp
option trtol=1

* reference: the conducting state at the same code, supply and temperature; VREF above 0.9 V
* needs microamperes in the core
op
let tail_ref = @n.xdut.xamp.xmt_1.nsg13_hv_pmos[ids] + @n.xdut.xamp.xmt_2.nsg13_hv_pmos[ids]
let vref_ref = v(vref)
if tail_ref < 1e-6 or vref_ref < 0.9 or vref_ref > 1.4
  echo "bias_start: DC solution not conducting, tail $&tail_ref A, VREF $&vref_ref V"
  quit 1
end
set tail_dc = $&tail_ref

* from every node discharged; the core's npn13G2 stall at low supply (timestep too small) unless
* the step stays below a thousandth of the ramp and 200 ns
let stop = tramp + 60e-6
let limit = tramp / 1000
if limit > 200e-9
  let limit = 200e-9
end
let step = stop / 2000
save v(vdd)
+ @n.xdut.xamp.xmt_1.nsg13_hv_pmos[ids] @n.xdut.xamp.xmt_2.nsg13_hv_pmos[ids]
+ @n.xdut.xstartup.xmn2.nsg13_hv_nmos[ide] @n.xdut.xstartup.xmn3.nsg13_hv_nmos[ide]
+ @n.xdut.xstartup.xmp3.nsg13_hv_pmos[ige] @n.xdut.xstartup.xmp4.nsg13_hv_pmos[ige]
tran $&step $&stop 0 $&limit uic

* tail current and start-up leakage into VG and PB
let tail = @n.xdut.xamp.xmt_1.nsg13_hv_pmos[ids] + @n.xdut.xamp.xmt_2.nsg13_hv_pmos[ids]
let leak = @n.xdut.xstartup.xmn2.nsg13_hv_nmos[ide] + @n.xdut.xstartup.xmn3.nsg13_hv_nmos[ide]
let leak = leak + @n.xdut.xstartup.xmp3.nsg13_hv_pmos[ige] + @n.xdut.xstartup.xmp4.nsg13_hv_pmos[ige]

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
