ninvref supply rejection, whole circuit
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/benches/trim_pins.inc

vsupply VDD 0 dc {vdd} ac 1
vcore VDDD 0 {vddd}

xref VDD 0 VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF ninvref
cload VREF 0 10p

.control
set num_threads=1
save VREF VDD xref.VA
op
if v(xref.VA) < 0.5
  echo "psrr_10k_db = core_not_started"
  quit 1
end
if v(VREF) < 0.8
  echo "psrr_10k_db = no_reference"
  quit 1
end

ac dec 20 1 10meg
let rejection_db = -db(v(VREF)/v(VDD))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_dc_db find rejection_db at=1
set wr_singlescale
wrdata psrr_curve.txt rejection_db
.endc
.end
