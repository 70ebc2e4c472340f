* stress: largest HV |VGS| and |VDS| of every block, supply ramped to {vdd}
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 10u {vddd})
* code -1, so every shifter flips during the ramp
rtrim0 vddd trim0 1k
rtrim1 vddd trim1 1k
rtrim2 vddd trim2 1k
rtrim3 vddd trim3 1k
rtrim4 vddd trim4 1k
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p

.control
set num_threads=1
* a tighter truncation estimate carries the npn13G2 thermal node through the ramp
option trtol=1
shell rm -f stress.raw
tran 0.2u 100u 0 0.2u uic
* the model's inner gate, drain and source nodes carry each device's voltages
linearize
set filetype=ascii
write stress.raw all
.endc
.end
