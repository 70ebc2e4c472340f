* idd: settled VDD current, middle code, from a transient
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/benches/trim_pins.inc

vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p

.control
set num_threads=1
* a tighter truncation estimate carries the npn13G2 thermal node through the ramp
option trtol=1
tran 0.1u 300u uic

* A failed meas leaves its vector as it was, so each one starts from a value
* that the checks below refuse.
let idd_avg = 0
let vref_end = 0
let vref_low = 0
meas tran idd_avg avg i(vdd) from=250u to=300u
meas tran vref_end avg v(vref) from=250u to=300u
meas tran vref_low min v(vref) from=250u to=300u

* a reference stuck below its band must not report an idle current
if vref_low <= 0.9
  echo "idd: VREF $&vref_end V at the end, not conducting"
  quit 1
end
if idd_avg >= 0
  echo "idd: no current drawn from VDD"
  quit 1
end
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
