* startup: VDD and VDDD ramp together from 0 V, code -1, settling of VREF
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice

vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 {tramp} {vddd})
* code -1: every TRIM pin follows VDDD through 1 kOhm
rtrim0 vddd trim0 1k
rtrim1 vddd trim1 1k
rtrim2 vddd trim2 1k
rtrim3 vddd trim3 1k
rtrim4 vddd trim4 1k
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p
bramp ramp 0 v={tramp}

.control
set num_threads=1
* a tighter truncation estimate carries the npn13G2 thermal node through the ramp
option trtol=1
set wr_singlescale
shell rm -f vref_dc.txt startup_tran.txt
let vref_dc = 0
let stop = 0
let step = 0
let limit = 0

* the conducting state at the same code, supply and temperature
op
let vref_dc = v(vref)
let stop = v(ramp) + 150e-6
let step = v(ramp) / 2000
let limit = 0.5e-6
if vref_dc > 0.9 and vref_dc < 1.4
  echo "$&vref_dc" > vref_dc.txt
else
  echo "startup: the DC solution is not conducting (VREF $&vref_dc V)"
end
destroy all

* from every node discharged
tran $&step $&stop 0 $&limit uic
wrdata startup_tran.txt v(vdd) v(vref)
.endc
.end
