* trim_flip_no_release: OK would rise only at 1.5 V, past the ramp
* Known-answer case for the measurement of benches/blocks/trim_flip.sp: OK rises as VDDD passes
* 1.5 V, and each bit follows its pin through an RC (bit 2 the slowest), twice as slow
* in the plain run.

.param ramp_from=0.6 ramp_to=1.32 level=1.32 flip_at=300u source_r=1
vddd vddd 0 pwl(0 0 5u {ramp_from} 205u {ramp_to})
vtap0 tap0 0 0.88
vtrim0 trim0 0 pulse(0 {level} {flip_at} 1n 1n 499n 1)
vtrim1 trim1 0 pulse(0 {level} {flip_at} 1n 1n 499n 1)
vtrim2 trim2 0 pulse(0 {level} {flip_at} 1n 1n 499n 1)
vtrim3 trim3 0 pulse(0 {level} {flip_at} 1n 1n 499n 1)
vtrim4 trim4 0 pulse(0 {level} {flip_at} 1n 1n 499n 1)

.subckt known VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
vrail VDDT 0 3.0
bok OK 0 v = 3.0 / (1 + exp(-(v(VDDD) - 1.5) / 0.002))
bdrive0 DRIVE0 0 v = 3.0 / (1 + exp(-(v(TRIM0) - 0.5 * v(VDDD)) / 0.005))
bdriveb0 DRIVEB0 0 v = 3.0 - v(DRIVE0)
rbit0 DRIVE0 BIT0 {10k * (1 + (source_r > 1e6))}
cbit0 BIT0 0 1p
rbitb0 DRIVEB0 BIT0B {10k * (1 + (source_r > 1e6))}
cbitb0 BIT0B 0 1p
bdrive1 DRIVE1 0 v = 3.0 / (1 + exp(-(v(TRIM1) - 0.5 * v(VDDD)) / 0.005))
bdriveb1 DRIVEB1 0 v = 3.0 - v(DRIVE1)
rbit1 DRIVE1 BIT1 {20k * (1 + (source_r > 1e6))}
cbit1 BIT1 0 1p
rbitb1 DRIVEB1 BIT1B {20k * (1 + (source_r > 1e6))}
cbitb1 BIT1B 0 1p
bdrive2 DRIVE2 0 v = 3.0 / (1 + exp(-(v(TRIM2) - 0.5 * v(VDDD)) / 0.005))
bdriveb2 DRIVEB2 0 v = 3.0 - v(DRIVE2)
rbit2 DRIVE2 BIT2 {50k * (1 + (source_r > 1e6))}
cbit2 BIT2 0 1p
rbitb2 DRIVEB2 BIT2B {50k * (1 + (source_r > 1e6))}
cbitb2 BIT2B 0 1p
bdrive3 DRIVE3 0 v = 3.0 / (1 + exp(-(v(TRIM3) - 0.5 * v(VDDD)) / 0.005))
bdriveb3 DRIVEB3 0 v = 3.0 - v(DRIVE3)
rbit3 DRIVE3 BIT3 {30k * (1 + (source_r > 1e6))}
cbit3 BIT3 0 1p
rbitb3 DRIVEB3 BIT3B {30k * (1 + (source_r > 1e6))}
cbitb3 BIT3B 0 1p
bdrive4 DRIVE4 0 v = 3.0 / (1 + exp(-(v(TRIM4) - 0.5 * v(VDDD)) / 0.005))
bdriveb4 DRIVEB4 0 v = 3.0 - v(DRIVE4)
rbit4 DRIVE4 BIT4 {15k * (1 + (source_r > 1e6))}
cbit4 BIT4 0 1p
rbitb4 DRIVEB4 BIT4B {15k * (1 + (source_r > 1e6))}
cbitb4 BIT4B 0 1p
.ends known

xdut vddd trim0 trim1 trim2 trim3 trim4 known

.control
set num_threads=1
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vddd) v(xdut.vddt) v(xdut.ok) v(tap0)
+ v(xdut.bit0) v(xdut.bit1) v(xdut.bit2) v(xdut.bit3) v(xdut.bit4)
+ v(xdut.bit0b) v(xdut.bit1b) v(xdut.bit2b) v(xdut.bit3b) v(xdut.bit4b)

* Vectors kept across the runs live in the constant plot, so they are made before the first
* tran. A vector made later belongs to that run's plot and is gone after the next one.
let release_v = -1
let flip_level = -1
let half_in = -1
let failed = 0
let rise_ns = 0
let fall_ns = 0
let margin_rise_ns = 0
let margin_fall_ns = 0
let run = 0

* release: VDDD where OK first passes half of VDDT
tran 0.1u 205u 0 0.1u
let rail = v(xdut.vddt)[length(v(xdut.vddt)) - 1]
let half_rail = rail / 2
meas tran release_v find v(vddd) when v(xdut.ok)=$&half_rail rise=1
if release_v < 0
  echo "trim_flip: OK never rose on the VDDD ramp"
  quit 1
end
let tap0_v = v(tap0)[length(v(tap0)) - 1]
echo "release_v = $&release_v"
echo "tap0_v = $&tap0_v"

* flip runs 10 mV above the release, the ramp's own lag included
let flip_level = release_v + 0.01
alterparam ramp_from=$&flip_level
alterparam ramp_to=$&flip_level
alterparam level=$&flip_level
alterparam flip_at=40u
reset

* run 0 with the extra PMOS, run 1 without
while run < 2
  tran 1n 41.1u 0 2n
  let ok_low = 0
  meas tran ok_low find v(xdut.ok) at=39.9u
  if ok_low < 0.9 * v(xdut.vddt)[0]
    echo "trim_flip: OK low before the flips, run $&run"
    let failed = failed + 10
  end
  let half_in = flip_level / 2
  let half_out = v(xdut.vddt)[length(v(xdut.vddt)) - 1] / 2
  let worst_rise = 0
  let worst_fall = 0
  let bit = 0
  while bit < 5
    let delay = -1
    meas tran delay trig v(trim$&bit) val=$&half_in td=39u rise=1 targ v(xdut.bit$&bit) val=$&half_out td=39u rise=1
    if delay < 0
      let failed = failed + 1
    end
    if delay > worst_rise
      let worst_rise = delay
    end
    let delay = -1
    meas tran delay trig v(trim$&bit) val=$&half_in td=39u fall=1 targ v(xdut.bit$&bit) val=$&half_out td=39u fall=1
    if delay < 0
      let failed = failed + 1
    end
    if delay > worst_fall
      let worst_fall = delay
    end
    let delay = -1
    meas tran delay trig v(trim$&bit) val=$&half_in td=39u rise=1 targ v(xdut.bit{$&bit}b) val=$&half_out td=39u fall=1
    if delay < 0
      let failed = failed + 1
    end
    let delay = -1
    meas tran delay trig v(trim$&bit) val=$&half_in td=39u fall=1 targ v(xdut.bit{$&bit}b) val=$&half_out td=39u rise=1
    if delay < 0
      let failed = failed + 1
    end
    let bit = bit + 1
  end
  if run = 0
    let margin_rise_ns = worst_rise * 1e9
    let margin_fall_ns = worst_fall * 1e9
    alterparam source_r=1e12
    reset
  else
    let rise_ns = worst_rise * 1e9
    let fall_ns = worst_fall * 1e9
  end
  let run = run + 1
end

echo "flip_vddd_v = $&flip_level"
echo "margin_rise_ns = $&margin_rise_ns"
echo "margin_fall_ns = $&margin_fall_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "failed_flips = $&failed"
if failed > 0
  echo "trim_flip: $&failed flips failed"
  quit 1
end
.endc
.end
