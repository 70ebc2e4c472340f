* bias_ramp: bias and start-up from a discharged supply ramp, with a mirror stand-in on VG
.include $ROOT/benches/blocks/bias_standin.sp

vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* each block on its own 0 V probe, so its supply current can be read
vbias_supply vdd vdd_bias 0
vstart_supply vdd vdd_start 0
xbias vdd_bias 0 pb ninvref_bias
xstartup vdd_start 0 vg pb ninvref_startup
xstandin vdd 0 vg va bias_standin

* amplifier tail: two PB units into an input device whose gate is VA
xtail1 tail_drain pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xtail2 tail_drain pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
vtail tail_drain tail 0
xpair 0 va tail tail sg13_hv_pmos w=60u l=20u ng=1 m=1

* estimated wire loads of the top level
cwire_vg vg 0 15f
cwire_pb pb 0 15f

.csparam tramp={tramp}
.csparam supply={vdd}

.control
set num_threads=1

* reference: the conducting state at the same supply and temperature
op
let tail_ref = i(vtail)
let master_ref = @n.xstandin.xmaster.nsg13_hv_pmos[ids]
let vg_ref = v(vg)
if tail_ref < 1e-6 or master_ref < 1e-6
  echo "bias_ramp: DC solution not conducting, tail $&tail_ref A, master $&master_ref A"
  quit 1
end
set tail_dc = $&tail_ref
set master_dc = $&master_ref
set vg_dc = $&vg_ref

* from every node discharged
let stop = tramp + 150e-6
let step = stop / 4000
let limit = stop / 2000
set stop_time = $&stop
save v(vdd) v(vg) v(pb) i(vtail) i(vstart_supply) i(vbias_supply)
+ v(xstartup.kick) v(xstartup.limit) v(xstartup.stack) v(xstartup.sense) v(xstartup.cancel) v(xbias.ngate) v(xbias.degen)
+ @n.xstandin.xmaster.nsg13_hv_pmos[ids]
+ @n.xstartup.xmn2.nsg13_hv_nmos[ide] @n.xstartup.xmn3.nsg13_hv_nmos[ide]
+ @n.xstartup.xmp3.nsg13_hv_pmos[ige] @n.xstartup.xmp4.nsg13_hv_pmos[ige]
tran $&step $&stop 0 $&limit uic

* settling of the tail and of the master against the DC reference
let tail_error = abs(i(vtail) / $tail_dc - 1)
let master_error = abs(@n.xstandin.xmaster.nsg13_hv_pmos[ids] / $master_dc - 1)
let crossing = 2.3
if supply < 2.3001
  let crossing = supply - 1e-3
end
let t_cross = -1
let t_tail = -1
let t_master = -1
meas tran t_cross when v(vdd)=$&crossing rise=1
meas tran t_tail when tail_error=0.05 cross=last
meas tran t_master when master_error=0.05 cross=last
let n_last = length(tail_error) - 1
if t_cross < 0 or t_tail < 0 or t_master < 0
  echo "bias_ramp: a settling measure failed"
  quit 1
end
if tail_error[n_last] > 0.05 or master_error[n_last] > 0.05
  echo "bias_ramp: the transient ends away from the DC state"
  quit 1
end
let settle_us = (t_tail - t_cross) * 1e6
let master_settle_us = (t_master - t_cross) * 1e6
if settle_us < 0
  let settle_us = 0
end
if master_settle_us < 0
  let master_settle_us = 0
end

* start-up in the settled state: leakage into VG and PB, own supply current
let leak = @n.xstartup.xmn2.nsg13_hv_nmos[ide] + @n.xstartup.xmn3.nsg13_hv_nmos[ide]
let leak = leak + @n.xstartup.xmp3.nsg13_hv_pmos[ige] + @n.xstartup.xmp4.nsg13_hv_pmos[ige]
let startup_na = leak[n_last] * 1e9
let startup_ua = i(vstart_supply)[n_last] * 1e6
let bias_ua = i(vbias_supply)[n_last] * 1e6
let tail_ua = i(vtail)[n_last] * 1e6

* kick: largest current into VG, and how far VG falls below its DC value once the ramp is over
let kick = @n.xstartup.xmn2.nsg13_hv_nmos[ide]
let kick_ua = vecmax(kick) * 1e6
let vg_low = -1
meas tran vg_low min v(vg) from=$&tramp to=$stop_time
if vg_low < 0
  echo "bias_ramp: no minimum of VG after the ramp"
  quit 1
end
let vg_dip_mv = ($vg_dc - vg_low) * 1e3

* largest gate-source and drain-source voltages of the start-up and bias devices
let max_vgs_v = 0
foreach difference v(vdd)-v(xstartup.limit) v(xstartup.limit) v(xstartup.kick) v(vdd)-v(pb) v(xstartup.stack)-v(vg) v(xstartup.sense) v(xstartup.limit)-v(xstartup.cancel) v(xbias.ngate)
  let candidate = vecmax($difference)
  if candidate > max_vgs_v
    let max_vgs_v = candidate
  end
end
let max_vds_v = 0
foreach difference v(xstartup.limit)-v(xstartup.kick) v(vg) v(pb) v(vdd)-v(xstartup.stack) v(xstartup.stack)-v(xstartup.sense) v(xstartup.stack)-v(xstartup.cancel) v(xstartup.cancel) v(vdd)-v(xbias.ngate) v(pb)-v(xbias.degen)
  let candidate = vecmax($difference)
  if candidate > max_vds_v
    let max_vds_v = candidate
  end
end

echo "settle_us = $&settle_us"
echo "master_settle_us = $&master_settle_us"
echo "startup_na = $&startup_na"
echo "startup_ua = $&startup_ua"
echo "bias_ua = $&bias_ua"
echo "tail_ua = $&tail_ua"
echo "kick_ua = $&kick_ua"
echo "vg_dip_mv = $&vg_dip_mv"
echo "max_vgs_v = $&max_vgs_v"
echo "max_vds_v = $&max_vds_v"
if max_vgs_v > 3.3 or max_vds_v > 3.3
  echo "bias_ramp: a start-up or bias device above the kit's 3.3 V rating"
  quit 1
end
.endc
.end
