* model supply: VREF as VDD falls from the corner's supply in 1 ms, and as VDDD rises and falls at code -1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice

* the pwl is the falling ramp; the operating points and the VDDD sweeps take the dc value
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1m 0)
vddd vddd 0 {vddd}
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

* VDDD up from 0 V and down again; each sweep keeps the shifters' latched state
* the VDDD sweep starts from a fresh circuit, because from the VDD sweep's last
* point (VDD at 0 V) its first operating point does not solve
reset
alter vdd dc = $&supply
dc vddd 0 $&level 0.005
wrdata vddd_rise.txt v(vref)
destroy all
dc vddd $&level 0 -0.005
wrdata vddd_fall.txt v(vref)
.endc
.end
