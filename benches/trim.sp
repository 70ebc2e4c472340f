* trim: VREF at each of the 32 trim codes at 27 C and 3.3 V, the one-point trim and its range
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/benches/trim_walk.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p
btarget target 0 v={vref_target}

.control
set num_threads=1
set wr_singlescale
shell rm -f target.txt walk.txt trim_walk.txt

* the corner's own point first, then the trim at 27 C and 3.3 V, where a tester trims
op
let target_mv = v(target) * 1e3
echo "$&target_mv" > target.txt
echo "$&v(settle) $&v(slot)" > walk.txt
destroy all

option temp=27
alter vdd dc = 3.3
tran 0.5u 350u
wrdata trim_walk.txt v(vref)
.endc
.end
