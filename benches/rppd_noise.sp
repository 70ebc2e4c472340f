rppd thermal noise against 4kTR, one kit resistor
* Three 80 um rppd in series, as the amplifier's source resistor, with a
* 10 uA bias. The kit's resistors run through an OSDI model, so we check
* that .noise sees their thermal noise before we trust a noise figure.
btemp junction 0 v=temper
xr1 top mid1 0 rppd w=2e-6 l=80u m=1 b=0
xr2 mid1 mid2 0 rppd w=2e-6 l=80u m=1 b=0
xr3 mid2 0 0 rppd w=2e-6 l=80u m=1 b=0
itest 0 top dc 10u ac 1

.control
set num_threads=1
op
let resistance = v(top) / 10e-6
let kelvin = 273.15 + v(junction)
let expected = sqrt(4 * 1.380649e-23 * kelvin * resistance)
echo "resistance_ohm = $&resistance"

* 1, 10 and 100 kHz; at 1 kHz the resistor's own flicker noise adds a little
noise v(top) itest dec 1 1k 100k
setplot noise1
if abs(frequency[0] - 1k) > 1 or abs(frequency[2] - 100k) > 100
  echo "rppd_noise: the points are not at 1 and 100 kHz"
  quit 1
end
let ratio_1k = onoise_spectrum[0] / op1.expected
let thermal_ratio = onoise_spectrum[2] / op1.expected
echo "ratio_1k = $&ratio_1k"
echo "thermal_ratio = $&thermal_ratio"
.endc
.end
