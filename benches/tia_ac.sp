Pendith TIA loop gain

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
* Every bit is driven from one bench level through its own 1 kohm, so one alter sets code 0 or 510.
vcode code 0 0
ra0 code a0 1k
ra1 code a1 1k
ra2 code a2 1k
ra3 code a3 1k
ra4 code a4 1k
ra5 code a5 1k
ra6 code a6 1k
ra7 code a7 1k
rb0 code b0 1k
rb1 code b1 1k
rb2 code b2 1k
rb3 code b3 1k
rb4 code b4 1k
rb5 code b5 1k
rb6 code b6 1k
rb7 code b7 1k

xdac a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vbu iout dump vdd 0 pendith_dac
xdump vcm dump vbamp vdd 0 pendith_dump

* TIA with the loop broken at the op-amp output
* vinject and iinject are the two injections of the double-injection method, both zero at DC.
xtia iout vcm vtia drive vbamp vdd 0 pendith_tia_loop
vinject vtia drive dc 0 ac 1
iinject 0 vtia dc 0 ac 0

* filter with its rated load
xfilter vtia out vbamp vdd 0 pendith_filter
cload out 0 10p
rload out 0 100k

* Start every operating point with the dump node at vcm, where the follower holds it at every code.
* Without it, the operating point at code 510 took about 4 minutes of gmin stepping at ff, 1.32 V and 85 C.
.nodeset v(dump)={0.46*vdd}

* Solve the operating points by source stepping
* Newton's first try fails at each operating point, and dynamic gmin stepping
* held the run at tt to over a minute, as in filter_ac.
.options gminsteps=0

.control
save v(drive) v(vtia) v(iout) v(vcm) vinject#branch vdd

* measure the supply, for the code 510 level
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"

* inject at code 0
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 50 1k 1g
set voltageplot = $curplot
let tv = -v(drive) / v(vtia)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 50 1k 1g
let ti = vinject#branch / (1 - vinject#branch)
let tv = {$voltageplot}.tv
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let gain = vdb(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac ugf0_hz when gain=0
meas ac phase0 find phase when gain=0
meas ac gain0_db find gain at=1k
let pm0_deg = 180 + phase0
let ugf0_mhz = ugf0_hz / 1e6
print pm0_deg ugf0_mhz
set pm0 = "$&pm0_deg"

* inject at code 510
alter vcode dc = $vhigh
op
let vtia510_v = v(vtia)
let error510_mv = (v(iout) - v(vcm)) * 1e3
print vtia510_v error510_mv
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 50 1k 1g
set voltageplot = $curplot
let tv = -v(drive) / v(vtia)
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
meas ac gain510_db find gain at=1k
let pm510_deg = 180 + phase510
let ugf510_mhz = ugf510_hz / 1e6
print pm510_deg ugf510_mhz

* report the worse code
let pm_deg = pm510_deg
if $pm0 < pm510_deg
  let pm_deg = $pm0
end
print pm_deg
.endc

.end
