* trim: VREF over the 32 trim codes, the one-point trim and its range
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/benches/trim_pins.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xdut vdd 0 vddd trim0 trim1 trim2 trim3 trim4 vref ninvref
cload vref 0 10p
btarget target 0 v={vref_target}

.control
set num_threads=1
shell rm -f trim_table.txt target.txt
let level = 0
let target_mv = 0
let code = -16
let word = 0
let bit = 0
let value = 0

* middle code first, which also gives VDDD and the target
op
let level = v(vddd)
let target_mv = v(target) * 1e3
echo "$&target_mv" > target.txt
destroy all
while code < 16
  let word = code + 32 * (code lt 0)
  let bit = 0
  while bit < 5
    let value = level * (floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1)))
    alter vtrim$&bit dc = $&value
    let bit = bit + 1
  end
  op
  let vref_mv = v(vref) * 1e3
  echo "$&code $&vref_mv" >> trim_table.txt
  destroy all
  let code = code + 1
end
.endc
.end
