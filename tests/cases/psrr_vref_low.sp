reference near ground, which the psrr measurement must refuse
vsupply VDD 0 dc 3.3 ac 1
vbias BIAS 0 0

* 40 dB divider with a pole at 1 Hz
rtop VDD VREF 99k
rbottom VREF BIAS 1k
cbottom VREF 0 {1/(6.283185307179586*990)}

.control
set num_threads=1
save VREF VDD
op

if v(VREF) < 0.8
  echo "psrr_10k_db = no_reference"
  quit 1
end

ac dec 20 1 10meg
let rejection_db = -db(v(VREF)/v(VDD))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_dc_db find rejection_db at=1
.endc
.end
