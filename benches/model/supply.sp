* model supply: VREF as VDD falls from the corner's supply in 1 ms, and as VDDD rises and falls at code -1 at 2 mV/us
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice

* the pwl is the falling ramp; the operating points and the VDDD sweeps take the dc value
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1m 0)
vddd vddd 0 dc {vddd} pwl(0 {vddd} 1m {vddd})
* code -1: every TRIM pin follows VDDD through 1 kOhm, as from a register on VDDD
rtrim0 vddd trim0 1k
rtrim1 vddd trim1 1k
rtrim2 vddd trim2 1k
rtrim3 vddd trim3 1k
rtrim4 vddd trim4 1k
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p

.control
set num_threads=1
set wr_singlescale
shell rm -f supply_dc.txt supply_fall.txt vddd_rise.txt vddd_fall.txt
let supply = 0
let level = 0

* the conducting state at the corner
op
let supply = v(vdd)
let level = v(vddd)
wrdata supply_dc.txt v(vdd) v(vddd) v(vref)
destroy all

* VDD down to 0 V from that state in 1 ms, so the record shows where the running
* reference stops; a DC sweep stops at 1.01 V in an npn13G2 unit. The record's
* scale becomes VDD, as a sweep's would be.
option trtol=1
tran 1u 1m
let supply_fall = v(vdd)
let vref_fall = v(vref)
setscale supply_fall
wrdata supply_fall.txt vref_fall
destroy all

* VDDD up from 0.8 V to the corner's level and back at 2 mV/us, after VDD has come
* up in 10 us from discharged nodes, as in the vdddok bench. DC sweeps through
* the detector's flip stop in an npn13G2 unit. Each run keeps only its own edge.
let top = 41e-6 + (level - 0.8) / 2e3
let flat = top + 1e-6
let end = flat + (level - 0.8) / 2e3
let keep = top + 0.5e-6
reset
alter @vdd[pwl] = [ 0 0 10u $&supply ]
alter @vddd[pwl] = [ 0 0 40u 0 41u 0.8 $&top $&level $&flat $&level $&end 0.8 ]
option trtol=1
tran 0.5u $&top 41.5u 0.5u uic
let level_rise = v(vddd)
let vref_rise = v(vref)
setscale level_rise
wrdata vddd_rise.txt vref_rise
destroy all
reset
alter @vdd[pwl] = [ 0 0 10u $&supply ]
alter @vddd[pwl] = [ 0 0 40u 0 41u 0.8 $&top $&level $&flat $&level $&end 0.8 ]
option trtol=1
tran 0.5u $&end $&keep 0.5u uic
let level_fall = v(vddd)
let vref_fall = v(vref)
setscale level_fall
wrdata vddd_fall.txt vref_fall
.endc
.end
