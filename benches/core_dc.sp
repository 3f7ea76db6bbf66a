Pendith core offset and gain at DC

.include ../circuits/core.sp

vsupply vdd 0 {vdd}

* reference current with its source impedance
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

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

xcore a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iref out vdd 0 pendith_core

* rated load
cload out 0 10p
rload out 0 100k

* Start every operating point with the loops' nodes near where they settle, the dump node,
* vcm and the summing node at 0.46 x vdd and the TIA and filter outputs near midscale.
* Without the outputs' guesses each point went through gmin stepping, which took most of the run.
.nodeset v(xcore.dump)={0.46*vdd} v(xcore.vcm)={0.46*vdd} v(xcore.iout)={0.46*vdd}
.nodeset v(xcore.vtia)={0.46*vdd+0.15} v(out)={0.46*vdd+0.15}

* Solve by source stepping where Newton alone fails
* With dynamic gmin stepping 20 seeds at tt took 6.9 minutes of CPU, against 2.7 by source stepping.
.options gminsteps=0

.control
set num_threads=1
save v(out) v(vdd)

* Take the output at code 0
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
let zero_v = v(out)
set zero_v = "$&zero_v"

* Take the output at code 510
alter vcode dc = $vhigh
op
let full_v = v(out)

* Offset against 0.46 x vdd and gain error against 510 x 0.5 uA x 1.18 kohm
let lsb_nominal = 0.5e-6*1180
let offset_mv = ($zero_v - 0.46*$vhigh)*1e3
let offset_lsb = ($zero_v - 0.46*$vhigh)/lsb_nominal
let gain_error_pct = ((full_v - $zero_v)/(510*lsb_nominal) - 1)*100
print offset_mv offset_lsb gain_error_pct
.endc

.end
