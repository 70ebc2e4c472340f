* sequence: VREF through the power-up sequences of VDD and VDDD, codes -16 and +15
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice

* both waveforms are set per sequence by alter in the control block
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 1m {vddd})

* Each TRIM pin is driven at VDDD through 1 kOhm, so a set bit follows VDDD. The
* gains start at code 0 and are altered to the row's code.
etrim0 tdrv0 0 vddd 0 0
etrim1 tdrv1 0 vddd 0 0
etrim2 tdrv2 0 vddd 0 0
etrim3 tdrv3 0 vddd 0 0
etrim4 tdrv4 0 vddd 0 0
rtrim0 tdrv0 trim0 1k
rtrim1 tdrv1 trim1 1k
rtrim2 tdrv2 trim2 1k
rtrim3 tdrv3 trim3 1k
rtrim4 tdrv4 trim4 1k
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p

* row parameters, read back in the control block
bseq row_seq 0 v={seq}
bcode row_code 0 v={code}
bsupply row_supply 0 v={vdd}
blevel row_level 0 v={vddd}

.control
set num_threads=1
* a tighter truncation estimate carries the npn13G2 thermal node through the ramps
option trtol=1
set wr_singlescale
shell rm -f sequence_dc.txt sequence_tran.txt
let seq = 0
let code = 0
let supply = 0
let level = 0
let word = 0
let bit = 0
let gain = 0
let vref_code0 = 0
let vref_final = 0
let stop = 0
let limit = 0
let ramp = 0
let known = 0

* the conducting state at code 0
op
let seq = floor(v(row_seq) + 0.5)
let code = floor(v(row_code) + 0.5)
let supply = v(row_supply)
let level = v(row_level)
let vref_code0 = v(vref)
destroy all

* the conducting state at the row's code
let word = code + 32 * (code lt 0)
let bit = 0
while bit < 5
  let gain = floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1))
  alter etrim$&bit gain = $&gain
  let bit = bit + 1
end
op
let vref_final = v(vref)
destroy all

if vref_code0 < 0.9 or vref_code0 > 1.2 or vref_final < 0.9 or vref_final > 1.2
  echo "sequence: a DC solution is not conducting (VREF $&vref_code0 V at code 0, $&vref_final V at code $&code)"
  quit 1
end
echo "$&seq $&code $&vref_code0 $&vref_final" > sequence_dc.txt

* Sequences 1 and 2 ramp both supplies together, 3 brings VDDD up 100 us after
* VDD, 4 has VDDD before VDD and 5 drops VDDD with VDD held.
if seq eq 1
  let ramp = 10e-3
  alter @vdd[pwl] = [ 0 0 10m $&supply ]
  alter @vddd[pwl] = [ 0 0 10m $&level ]
  let stop = 10.15e-3
  let known = 1
end
if seq eq 2
  let ramp = 1e-3
  alter @vdd[pwl] = [ 0 0 1m $&supply ]
  alter @vddd[pwl] = [ 0 0 1m $&level ]
  let stop = 1.15e-3
  let known = 1
end
if seq eq 3
  let ramp = 1e-3
  alter @vdd[pwl] = [ 0 0 10u $&supply ]
  alter @vddd[pwl] = [ 0 0 110u 0 1.11m $&level ]
  let stop = 1.26e-3
  let known = 1
end
if seq eq 4
  let ramp = 1e-3
  alter @vdd[pwl] = [ 0 0 1m $&supply ]
  alter @vddd[pwl] = [ 0 $&level 1m $&level ]
  let stop = 1.15e-3
  let known = 1
end
if seq eq 5
  let ramp = 1e-3
  alter @vdd[pwl] = [ 0 0 10u $&supply ]
  alter @vddd[pwl] = [ 0 0 10u $&level 300u $&level 1.3m 0 ]
  let stop = 1.45e-3
  let known = 1
end
if known eq 0
  echo "sequence: no sequence $&seq"
  quit 1
end

* As in startup, at most a thousandth of the ramp and 200 ns, where the ramp is
* the slow edge that the sequence judges. Sized from the 10 us edges of
* sequences 3 and 5 instead, a run takes about 20 minutes (doc/design.rst).
let limit = ramp / 1000
if limit > 200e-9
  let limit = 200e-9
end
save v(vdd) v(vddd) v(vref) v(xdut.xtrim.ok) v(xdut.xtrim.vddt)
tran $&limit $&stop 0 $&limit uic
wrdata sequence_tran.txt v(vdd) v(vddd) v(vref) v(xdut.xtrim.ok) v(xdut.xtrim.vddt)
.endc
.end
