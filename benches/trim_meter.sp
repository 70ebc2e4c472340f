* trim_meter: the trim walk at 27 C and 3.3 V, unloaded and then read through a 1.2 GOhm meter on VREF
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/benches/trim_walk.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p
* the meter; 1 POhm stands for no meter in the first walk
rmeter vref 0 1e15
btarget target 0 v={vref_target}

.control
set num_threads=1
set wr_singlescale
shell rm -f target.txt walk.txt meter_free.txt meter_loaded.txt

op
let target_mv = v(target) * 1e3
echo "$&target_mv" > target.txt
echo "$&v(settle) $&v(slot)" > walk.txt
destroy all

option temp=27
alter vdd dc = 3.3
save v(vref)
tran 0.5u 350u
wrdata meter_free.txt v(vref)
destroy all
alter rmeter 1.2e9
save v(vref)
tran 0.5u 350u
wrdata meter_loaded.txt v(vref)
.endc
.end
