* stress: largest HV |VGS|, |VDS|, |VGD| and |VGB| of every block, and VDDT's highest value,
* through the start-up ramp to {vdd}, two VDD dips with 100 ns returns and a VDDD dip
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice

* VDD: ramp in 10 us, dip to 0.8 V and to 1.5 V, each back in 100 ns after 10 us
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd} 60u {vdd} 61u 0.8 71u 0.8 71.1u {vdd}
+ 120u {vdd} 121u 1.5 131u 1.5 131.1u {vdd})
* VDDD: up with VDD, then down and back, so the detector drops and releases every shifter
vddd vddd 0 dc {vddd} pwl(0 0 10u {vddd} 180u {vddd} 181u 0 200u 0 201u {vddd})
* code -1, so every shifter flips at each release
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
tran 0.1u 250u 0 0.1u uic
* the model's inner gate, drain and source nodes carry each device's voltages
linearize
set filetype=ascii
write stress.raw all
.endc
.end
