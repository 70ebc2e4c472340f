ninvref output noise, whole circuit
.include $ROOT/spice/ninvref_trim.spice
.include $ROOT/spice/ninvref.spice
.include $ROOT/benches/trim_pins.inc

vsupply VDD 0 dc {vdd} ac 0
vcore VDDD 0 {vddd}

xref VDD 0 VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF ninvref
cload VREF 0 10p
iload VREF 0 dc 0 ac 0

.control
set num_threads=1
op
if v(xref.VA) < 0.5
  echo "noise: the core did not start"
  quit 1
end
if v(VREF) < 0.8
  echo "noise: no reference (VREF $&v(VREF) V)"
  quit 1
end

let vref_v = v(VREF)
echo "vref_v = $&vref_v"

* The band totals come from the noise analysis's own integration (its second
* plot), one analysis a band. The spectrum runs 20 points a decade from
* 0.1 Hz, so 1 kHz and 10 Hz lie on points 80 and 40.
noise v(VREF) vsupply dec 20 0.1 10
let band_01_10_uv = noise2.onoise_total * 1e6
echo "band_01_10_uv = $&band_01_10_uv"
noise v(VREF) vsupply dec 20 10 100k
let band_10_100k_uv = noise4.onoise_total * 1e6
echo "band_10_100k_uv = $&band_10_100k_uv"
noise v(VREF) vsupply dec 20 0.1 1meg
setplot noise5
if abs(frequency[80] - 1k) > 1 or abs(frequency[40] - 10) > 0.01
  echo "noise: the spectrum's points are not where expected"
  quit 1
end
let density_1k_nv = onoise_spectrum[80] * 1e9
let density_10_nv = onoise_spectrum[40] * 1e9
echo "density_1k_nv = $&density_1k_nv"
echo "density_10_nv = $&density_10_nv"
set wr_singlescale
wrdata noise_spectrum.txt onoise_spectrum

* output impedance, a 1 A ac current drawn from VREF
alter @iload[acmag] = 1
ac dec 20 1 10meg
let zout = mag(v(VREF))
let zout_dc_kohm = zout[0] / 1e3
echo "zout_dc_kohm = $&zout_dc_kohm"
.endc
.end
