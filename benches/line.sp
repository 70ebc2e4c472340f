* line: VREF across the supply range, middle code
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/benches/trim_pins.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p

.control
set num_threads=1
shell rm -f line_sweep.txt
* downwards: from scratch at 2.3 V and -40 C the operating point needed
* ngspice's transient fallback, from 3.6 V it converges by gmin stepping
dc vdd 3.6 2.3 -0.05
wrdata line_sweep.txt v(vref)
.endc
.end
