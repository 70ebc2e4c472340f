* vdddok: rising and falling VDDD thresholds of the VDDD-good detector, code 0
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/benches/trim_pins.inc

* VDD up in 10 us; VDDD steps to 0.8 V at 40 us, rises to 1.05 V and falls back,
* 2 mV/us each way, slow against the detector's microsecond response
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 40u 0 41u 0.8 166u 1.05 291u 0.8)
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p

.control
set num_threads=1
* a tighter truncation estimate carries the npn13G2 thermal node through the ramp
option trtol=1
save v(vddd) v(xdut.xtrim.ok) v(xdut.xtrim.vddt)
tran 0.5u 291u 0 0.5u uic

* OK as a fraction of its own rail; a behavioural source for it joined the
* solution and stopped the slow corner at 3.0 V
let okrel = v(xdut.xtrim.ok) / (v(xdut.xtrim.vddt) + 1e-3)

let t_rise = -1
let t_fall = -1
meas tran t_rise when okrel=0.5 rise=1 td=42u
meas tran t_fall when okrel=0.5 fall=1 td=42u
if t_rise < 0 or t_fall < t_rise
  echo "vdddok: OK did not rise and fall once after 42 us"
  quit 1
end
let rise_v = -1
let fall_v = -1
meas tran rise_v find v(vddd) at=$&t_rise
meas tran fall_v find v(vddd) at=$&t_fall
let okrel_before = -1
meas tran okrel_before max okrel from=20u to=40u
if rise_v < 0 or fall_v < 0 or okrel_before < 0
  echo "vdddok: a threshold measure failed"
  quit 1
end
* OK must sit low while VDDD is absent
if okrel_before > 0.1
  echo "vdddok: OK is high with VDDD at 0 V"
  quit 1
end
let hysteresis_mv = (rise_v - fall_v) * 1e3
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
