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

* code inputs
* Bit 7 of both channels is tied high through 1 kohm and bits 0 to 6 follow one bench
* level through their own 1 kohm, so one alter moves from code 256 (a = b = 128) to 510.
vcode code 0 0
ra0 code a0 1k
ra1 code a1 1k
ra2 code a2 1k
ra3 code a3 1k
ra4 code a4 1k
ra5 code a5 1k
ra6 code a6 1k
ra7 vdd a7 1k
rb0 code b0 1k
rb1 code b1 1k
rb2 code b2 1k
rb3 code b3 1k
rb4 code b4 1k
rb5 code b5 1k
rb6 code b6 1k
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

* Start every operating point with the dump node at vcm, where the follower holds it at every code.
.nodeset v(dump)={0.46*vdd}

.control
save v(drive) v(out) v(vtia) v(vdd) vinject#branch

* take the tracking point at code 256
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
let vtia256 = v(vtia)
let error256 = v(out) - v(vtia)
set vtia256 = "$&vtia256"
set error256 = "$&error256"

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

* inject a voltage at code 256
alter istimulus acmag = 0
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 50 1k 1g
set voltageplot = $curplot
let tv = -v(drive) / v(out)

* inject a current at code 256
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 50 1k 1g
let ti = vinject#branch / (1 - vinject#branch)
let tv = {$voltageplot}.tv
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let gain = vdb(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac gain_db find gain at=1k
meas ac ugf256_hz when gain=0
meas ac phase256 find phase when gain=0
let pm256_deg = 180 + phase256
let ugf256_mhz = ugf256_hz / 1e6
print gain_db ugf256_mhz pm256_deg
set pm256 = "$&pm256_deg"

* take the tracking point at code 510
* The LSB is the bench's own vtia step over the 254 codes, so the figure holds at every corner.
alter vcode dc = $vhigh
op
let vtia510 = v(vtia)
let error510 = v(out) - v(vtia)
let lsb_mv = (vtia510 - $vtia256) / 254 * 1e3
let track_mv = (error510 - $error256) * 1e3
* Report the size of the move, so a fall reads as plainly as a rise.
let track_lsb = abs(track_mv / lsb_mv)
print vtia510 lsb_mv track_mv track_lsb

* inject a voltage at code 510
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 50 1k 1g
set voltageplot = $curplot
let tv = -v(drive) / v(out)

* inject a current at code 510
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 50 1k 1g
let ti = vinject#branch / (1 - vinject#branch)
let tv = {$voltageplot}.tv
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let gain = vdb(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac ugf510_hz when gain=0
meas ac phase510 find phase when gain=0
let pm510_deg = 180 + phase510
let ugf510_mhz = ugf510_hz / 1e6
print ugf510_mhz pm510_deg

* report the worse code
let pm_deg = pm510_deg
if $pm256 < pm510_deg
  let pm_deg = $pm256
end
print pm_deg
.endc

.end
