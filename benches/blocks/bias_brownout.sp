* bias_brownout: supply dips to {dip} for 20 us and returns; the bias and the mirror stand-in must restart
.include $ROOT/benches/blocks/bias_standin.sp

* up in 10 us, down to {dip} at 50 us, back at 70 us; both edges take {edge}
.param edge=1u dip=0.8
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd} 50u {vdd} {50u+edge} {dip} {70u+edge} {dip} {70u+2*edge} {vdd})

xbias vdd 0 pb ninvref_bias
xstartup vdd 0 vg pb ninvref_startup
xstandin vdd 0 vg va bias_standin

* amplifier tail: two PB units into an input device whose gate is VA
xtail1 tail_drain pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xtail2 tail_drain pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
vtail tail_drain tail 0
xpair 0 va tail tail sg13_hv_pmos w=60u l=20u ng=1 m=1

* estimated wire loads of the top level
cwire_vg vg 0 15f
cwire_pb pb 0 15f

.csparam edge={edge}
.csparam supply={vdd}

.control
set num_threads=1

* reference: the conducting state at the same supply and temperature
op
let tail_ref = i(vtail)
let master_ref = @n.xstandin.xmaster.nsg13_hv_pmos[ids]
if tail_ref < 1e-6 or master_ref < 1e-6
  echo "bias_brownout: DC solution not conducting, tail $&tail_ref A, master $&master_ref A"
  quit 1
end
set tail_dc = $&tail_ref
set master_dc = $&master_ref

* from every node discharged, through the dip
let back = 70e-6 + 2 * edge
let stop = back + 100e-6
let step = stop / 4000
let limit = 0.2e-6
set back_time = $&back
save v(vdd) i(vtail) @n.xstandin.xmaster.nsg13_hv_pmos[ids]
tran $&step $&stop 0 $&limit uic

* largest currents late in the dip
let low_start = 50e-6 + edge + 10e-6
let low_end = 70e-6 + edge
let tail_low = 1
let master_low = 1
meas tran tail_low max i(vtail) from=$&low_start to=$&low_end
meas tran master_low max @n.xstandin.xmaster.nsg13_hv_pmos[ids] from=$&low_start to=$&low_end
let dip_tail_na = tail_low * 1e9
let dip_master_na = master_low * 1e9

* restart: from VDD passing 2.3 V on the way back until within 5 % of the DC value
let tail_error = abs(i(vtail) / $tail_dc - 1)
let master_error = abs(@n.xstandin.xmaster.nsg13_hv_pmos[ids] / $master_dc - 1)
let crossing = 2.3
if supply < 2.3001
  let crossing = supply - 1e-3
end
let t_cross = -1
let t_tail = -1
let t_master = -1
meas tran t_cross when v(vdd)=$&crossing rise=2
meas tran t_tail when tail_error=0.05 cross=last
meas tran t_master when master_error=0.05 cross=last
let n_last = length(tail_error) - 1
if t_cross < 0 or t_tail < 0 or t_master < 0
  echo "bias_brownout: a restart measure failed"
  quit 1
end
if tail_error[n_last] > 0.05 or master_error[n_last] > 0.05
  echo "bias_brownout: no restart, the transient ends away from the DC state"
  quit 1
end
if tail_low > 0.5 * $tail_dc and master_low > 0.5 * $master_dc
  echo "bias_brownout: neither current fell during the dip, so nothing restarted"
  quit 1
end
let restart_us = (t_tail - t_cross) * 1e6
let master_restart_us = (t_master - t_cross) * 1e6
if restart_us < 0
  let restart_us = 0
end
if master_restart_us < 0
  let master_restart_us = 0
end

echo "restart_us = $&restart_us"
echo "master_restart_us = $&master_restart_us"
echo "dip_tail_na = $&dip_tail_na"
echo "dip_master_na = $&dip_master_na"
.endc
.end
