* model shifter: the VDDD at which one level shifter passes a high TRIM pin, loaded by a mux
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vsupply vdd 0 {vdd}
vcore vddd 0 0
rtrim vddd trim 1k
xshift vdd vddd 0 trim bit bitb ninvref_shift
xmux vdd 0 tap_low tap_high bit bitb out ninvref_mux2
vlow tap_low 0 1.0
vhigh tap_high 0 1.1

.control
set num_threads=1

* the corner's own point, VDDD absent
op
if v(bit) > 0.1 * v(vdd)
  echo "shifter: the shifter output is high while VDDD is absent"
  quit 1
end
destroy all

* The sweep rises from 0 V, so the latch starts low and shows its flipping level.
dc vcore 0 1.5 0.005
let half = 0.5 * v(vdd)
let shifter_on = -1
meas dc shifter_on when v(bit)=half rise=1
if shifter_on < 0
  echo "shifter: the output never rises with VDDD"
  quit 1
end
echo "$&shifter_on" > shifter_on.txt
.endc
.end
