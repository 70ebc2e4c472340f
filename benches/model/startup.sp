* model startup: VDD and VDDD ramp together from 0 V at code 0, in 1 us and then in 10 us
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/benches/trim_pins.inc

.param ramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 {ramp} {vddd})
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p

.control
set num_threads=1
* a tighter truncation estimate carries the npn13G2 thermal node through the ramp
option trtol=1
set wr_singlescale
shell rm -f startup_dc.txt startup_fast.txt startup_slow.txt

* the conducting state at code 0 and the corner's supply
op
wrdata startup_dc.txt v(vref)
destroy all

* from every node discharged, 30 us past the end of each ramp
tran 5n 31u 0 20n uic
wrdata startup_fast.txt v(vdd) v(vref)
destroy all
alterparam ramp=10u
reset
* at 20 ns steps an npn13G2 unit stops this ramp with 'timestep too small' at 5.5 us
tran 5n 40u 0 10n uic
wrdata startup_slow.txt v(vdd) v(vref)
.endc
.end
