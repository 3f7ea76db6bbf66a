Pendith dump follower loop gain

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
xtia iout vcm vtia vbamp vdd 0 pendith_tia
xfilter vtia out vbamp vdd 0 pendith_filter
cload out 0 10p
rload out 0 100k

* follower with the loop broken at the op-amp output
* vinject and iinject are the two injections of the double-injection method, both zero at DC.
xdump vcm dump drive vbamp vdd 0 pendith_dump_loop
vinject dump drive dc 0 ac 0
iinject 0 dump dc 0 ac 0

* Start every operating point with the dump node at vcm, where the follower holds it at every code.
* Without it, the operating point at code 510 took about 5 minutes of gmin stepping at ss, 1.08 V and 0 C.
.nodeset v(dump)={0.46*vdd}

* Solve the operating points by source stepping
* Newton's first try fails at each operating point, and dynamic gmin stepping
* held the run at tt to over a minute, as in filter_ac.
.options gminsteps=0

.control
save v(drive) v(dump) vinject#branch vdd

* keep the supply for the code 510 level
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"

* code 0, where the follower sources all 255 uA
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 50 1k 1g
set voltageplot = $curplot
let tv = -v(drive) / v(dump)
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
let pm0_deg = 180 + phase0
print pm0_deg
set pm0 = "$&pm0_deg"

* code 510, where it sources almost nothing
alter vcode dc = $vhigh
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 50 1k 1g
set voltageplot = $curplot
let tv = -v(drive) / v(dump)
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
print pm510_deg

* report the worse code
let pm_deg = pm510_deg
if $pm0 < pm510_deg
  let pm_deg = $pm0
end
print pm_deg
.endc

.end
