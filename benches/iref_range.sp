Pendith reference current range and compliance

.include ../circuits/core.sp

vsupply vdd 0 {vdd}

* Sweep the reference current through the source impedance of the bench
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

* Set every bit from one source, all on for code 510 or all off for code 0
vbits bits 0 {vdd}
ra0 bits a0 1k
ra1 bits a1 1k
ra2 bits a2 1k
ra3 bits a3 1k
ra4 bits a4 1k
ra5 bits a5 1k
ra6 bits a6 1k
ra7 bits a7 1k
rb0 bits b0 1k
rb1 bits b1 1k
rb2 bits b2 1k
rb3 bits b3 1k
rb4 bits b4 1k
rb5 bits b5 1k
rb6 bits b6 1k
rb7 bits b7 1k

xcore a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iref out vdd 0 pendith_core

* Rated load, the SoC's driver input
cload out 0 10p
rload out 0 100k

.control
set num_threads=1

* Sweep at code 510, then at code 0
dc ireference 4u 16u 0.5u
let full_out = v(out)
let pin = v(iref)
set fullplot = $curplot
alter vbits dc = 0
dc ireference 4u 16u 0.5u
let zero_out = v(out)
let full_out = {$fullplot}.full_out
let pin = {$fullplot}.pin

* Give the full-scale step against its share of the step at 10 uA
* The sweep has 25 points from 4 to 16 uA.
let reference = 4u + 0.5u * vector(25)
let step = full_out - zero_out
meas dc step_nominal find step at=10u
let tracking_pct = 100 * (step / step_nominal / (reference / 10u) - 1)
meas dc tracking5_pct find tracking_pct at=5u
meas dc tracking8_pct find tracking_pct at=8u
meas dc tracking9_pct find tracking_pct at=9u
meas dc tracking11_pct find tracking_pct at=11u
meas dc tracking12_pct find tracking_pct at=12u
meas dc tracking15_pct find tracking_pct at=15u
meas dc iref_pin_v find pin at=10u
meas dc iref_pin15_v find pin at=15u
let fullscale_mv = step_nominal * 1000
print fullscale_mv iref_pin_v iref_pin15_v tracking5_pct tracking8_pct tracking9_pct tracking11_pct tracking12_pct tracking15_pct
.endc

.end
