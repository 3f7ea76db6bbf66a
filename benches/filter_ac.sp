Pendith filter response and loop gain

.include ../circuits/bias.sp
.include ../circuits/dac.sp
.include ../circuits/tia.sp
.include ../circuits/filter.sp
.include ../circuits/dump.sp

vsupply vdd 0 {vdd}

* reference current with its source impedance
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias

* hold code 256
* Bits 7 of both channels are tied high through 1 kohm and the rest low, so a = b = 128.
ra0 0 a0 1k
ra1 0 a1 1k
ra2 0 a2 1k
ra3 0 a3 1k
ra4 0 a4 1k
ra5 0 a5 1k
ra6 0 a6 1k
ra7 vdd a7 1k
rb0 0 b0 1k
rb1 0 b1 1k
rb2 0 b2 1k
rb3 0 b3 1k
rb4 0 b4 1k
rb5 0 b5 1k
rb6 0 b6 1k
rb7 vdd b7 1k

xdac a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vbu iout dump vdd 0 pendith_dac
xdump vcm dump vbamp vdd 0 pendith_dump

* AC stimulus at the summing node
* The current source has no DC and sits beside the DAC's own output, so it acts as a small code step.
istimulus 0 iout dc 0 ac 0

xtia iout vcm vtia vbamp vdd 0 pendith_tia

* filter with the loop broken at the op-amp output
* vinject and iinject are the two injections of the double-injection method, both zero at DC.
xfilter vtia out drive vbamp vdd 0 pendith_filter_loop
vinject out drive dc 0 ac 0
iinject 0 out dc 0 ac 0

* rated load
cload out 0 10p
rload out 0 100k

.control
save v(drive) v(out) v(vtia) vinject#branch

* run the response from the TIA output
alter istimulus acmag = 1e-6
ac dec 50 1k 100meg
let response = vdb(out) - vdb(vtia)
meas ac dcgain_db find response at=1k
let corner = response - dcgain_db + 3
meas ac f3db_hz when corner=0 fall=1
let f3db_khz = f3db_hz / 1e3
print dcgain_db f3db_khz

* write the response for the datasheet
set wr_singlescale
set wr_vecnames
wrdata filter_response.txt response

* inject a voltage
alter istimulus acmag = 0
alter vinject acmag = 1
ac dec 50 1k 1g
set voltageplot = $curplot
let tv = -v(drive) / v(out)

* inject a current
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 50 1k 1g
let ti = vinject#branch / (1 - vinject#branch)
let tv = {$voltageplot}.tv
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let gain = vdb(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac gain_db find gain at=1k
meas ac ugf_hz when gain=0
meas ac phase_ugf find phase when gain=0
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf_hz / 1e6
print gain_db ugf_mhz pm_deg
.endc

.end
