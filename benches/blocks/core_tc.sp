core output against temperature at block level, every tap

vsupply VDD 0 {vdd}

* bias stand-in
ibias PB 0 2u
xpb PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1

xmirror VDD VG VA VB VTOP ninvref_mirror
xamp VDD 0 TAIL OUTA OUTB VG PB ninvref_amp
xcore 0 VA VB VTOP TAIL OUTA OUTB
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ ninvref_core

* no start-up here, so start the operating point near the working state
.nodeset v(VG)={vdd-0.9}

.control
set num_threads=1
save TAP0 TAP16 TAP31 VA VB
op
if v(VA) < 0.5
  echo "vref16_v = core_not_started"
  quit 1
end

dc temp -40 125 5
let last = length(v(TAP16)) - 1
if v(VA)[0] < 0.5
  echo "vref16_v = core_not_started_cold"
  quit 1
end

* end-point slopes are linear in the tap, since every tap carries the same current
let slope0 = (v(TAP0)[last] - v(TAP0)[0])/165
let slope31 = (v(TAP31)[last] - v(TAP31)[0])/165
let zero_tc_tap = -31*slope0/(slope31 - slope0)
let step_v = (v(TAP31) - v(TAP0))/31
let vzero = v(TAP0) + zero_tc_tap*step_v
meas dc vref16_v find v(TAP16) at=27
meas dc vzero_v find vzero at=27
meas dc step_v27 find step_v at=27
let step_mv = 1000*step_v27
let box16_ppm = 1e6*(vecmax(v(TAP16)) - vecmin(v(TAP16)))/(165*vref16_v)
let boxzero_ppm = 1e6*(vecmax(vzero) - vecmin(vzero))/(165*vzero_v)
let offset_cold_uv = 1e6*(v(VB)[0] - v(VA)[0])
let offset_hot_uv = 1e6*(v(VB)[last] - v(VA)[last])
echo "zero_tc_tap = $&zero_tc_tap"
echo "step_mv = $&step_mv"
echo "box16_ppm = $&box16_ppm"
echo "boxzero_ppm = $&boxzero_ppm"
echo "offset_cold_uv = $&offset_cold_uv"
echo "offset_hot_uv = $&offset_hot_uv"
.endc
.end
