* Pendith output noise at midscale
.include ../circuits/core.sp

* Supply and reference
vsupply vdd 0 {vdd}
ireference 0 iref dc 10u ac 1
rreference iref 0 10meg
creference iref 0 1p

* Hold a = b = 128 at DC levels
* The dither is left out because ngspice has no periodic noise analysis, so this is the static midscale noise.
xdut 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd iref out vdd 0 pendith_core

* Rated load
cload out 0 10p
rload out 0 100k

* Bias a lone rppd strip with 10 uA
itest 0 rtest dc 10u ac 1
xrtest rtest 0 0 rppd w=1u l=20u b=0

* Read the circuit temperature
btemp tempc 0 v=temper

.nodeset v(xdut.dump)={0.46*vdd}

* The band runs from 1 kHz to 1 MHz. It holds the 50 kHz tone, its harmonics up
* to the fifth and the filter's roll-off, while the synchronous demodulation of
* the bioimpedance channel moves noise far below the tone away from its output.
* Much of the output noise lies above 1 MHz, so the total to 100 MHz is
* printed as a wideband record.
.control
op
let kelvin = v(tempc) + 273.15
let rppd_ohm = v(rtest) / 10e-6
set opplot = $curplot

* Integrate the output noise over the band and wideband
noise v(out) ireference dec 50 1k 1meg
let out_noise_uv = onoise_total * 1e6
echo "out_noise_uv = $&out_noise_uv"
noise v(out) ireference dec 50 1k 100meg
let out_noise_wide_uv = onoise_total * 1e6
echo "out_noise_wide_uv = $&out_noise_wide_uv"

* Take the spot noise at the tone
noise v(out) ireference lin 1 50k 50k
let out_spot_nv = onoise_spectrum * 1e9
echo "out_spot_nv = $&out_spot_nv"

* Compare the strip's noise with 4kTR at 1 MHz, clear of its flicker noise
noise v(rtest) itest lin 1 1meg 1meg
let rppd_kohm = {$opplot}.rppd_ohm / 1e3
let rppd_noise_ratio = onoise_spectrum^2 / (4 * 1.380649e-23 * {$opplot}.kelvin * {$opplot}.rppd_ohm)
echo "rppd_kohm = $&rppd_kohm"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
