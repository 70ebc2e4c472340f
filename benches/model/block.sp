* model block: bias, start-up, mirror, amplifier and core without the trim tree
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vsupply VDD 0 {vdd}
xbias VDD 0 PB ninvref_bias
xstartup VDD 0 VG PB ninvref_startup
xmirror VDD VG VA VB VTOP ninvref_mirror
xamp VDD 0 TAIL OUTA OUTB VG PB ninvref_amp
xcore 0 VA VB VTOP TAIL OUTA OUTB
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ ninvref_core

.control
set num_threads=1
set wr_singlescale
shell rm -f block_corner.txt block_taps.txt block_start.txt block_hot.txt block_cold.txt
let supply = 0
let index = 0
compose levels values 2.3 3.3 3.6

* the corner's own point
op
wrdata block_corner.txt v(xcore.nq3) v(VB) v(xcore.nq2) v(TAP16)
destroy all

* tap ratios at 27 C and 3.3 V: each tap over Q3 against the drop over R3
option temp=27
alter vsupply dc = 3.3
op
wrdata block_taps.txt v(xcore.nq3) v(VB) v(xcore.nq2)
+ v(TAP0) v(TAP1) v(TAP2) v(TAP3) v(TAP4) v(TAP5) v(TAP6) v(TAP7) v(TAP8) v(TAP9) v(TAP10) v(TAP11) v(TAP12) v(TAP13) v(TAP14) v(TAP15) v(TAP16) v(TAP17) v(TAP18) v(TAP19) v(TAP20) v(TAP21) v(TAP22) v(TAP23) v(TAP24) v(TAP25) v(TAP26) v(TAP27) v(TAP28) v(TAP29) v(TAP30) v(TAP31)
destroy all

* Q3, the drop over R3 and TAP16 against temperature at each supply, from the
* 25 C solution outward, appended supply by supply
set appendwrite
while index < 3
  let supply = levels[index]
  alter vsupply dc = $&supply
  option temp=25
  op
  wrdata block_start.txt v(xcore.nq3) v(VB) v(xcore.nq2) v(TAP16)
  destroy all
  dc temp 25 125 5
  wrdata block_hot.txt v(xcore.nq3) v(VB) v(xcore.nq2) v(TAP16)
  destroy all
  dc temp 25 -40 -5
  wrdata block_cold.txt v(xcore.nq3) v(VB) v(xcore.nq2) v(TAP16)
  destroy all
  let index = index + 1
end
unset appendwrite
.endc
.end
