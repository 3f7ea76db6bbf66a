Pendith start-up at the reset code

.include ../circuits/core.sp

* Ramp the supply over 1 us through the rail's resistance, and the reference with it
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
csupply vdd 0 200p
ireference 0 iref pwl(0 0 1u 10u)
rreference iref 0 10meg
creference iref 0 1p

* Hold the reset code, a = b = 128, from kit buffers on the ramping supply
xbufa0 a0 0 vdd 0 sg13g2_buf_1
xbufa1 a1 0 vdd 0 sg13g2_buf_1
xbufa2 a2 0 vdd 0 sg13g2_buf_1
xbufa3 a3 0 vdd 0 sg13g2_buf_1
xbufa4 a4 0 vdd 0 sg13g2_buf_1
xbufa5 a5 0 vdd 0 sg13g2_buf_1
xbufa6 a6 0 vdd 0 sg13g2_buf_1
xbufa7 a7 vdd vdd 0 sg13g2_buf_1
xbufb0 b0 0 vdd 0 sg13g2_buf_1
xbufb1 b1 0 vdd 0 sg13g2_buf_1
xbufb2 b2 0 vdd 0 sg13g2_buf_1
xbufb3 b3 0 vdd 0 sg13g2_buf_1
xbufb4 b4 0 vdd 0 sg13g2_buf_1
xbufb5 b5 0 vdd 0 sg13g2_buf_1
xbufb6 b6 0 vdd 0 sg13g2_buf_1
xbufb7 b7 vdd vdd 0 sg13g2_buf_1

xcore a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iref out vdd 0 pendith_core

* Rated load, the SoC's driver input
cload out 0 10p
rload out 0 100k

.control
set num_threads=1
save v(out) v(xcore.vcm) v(vdd)
tran 5n 20u 0 20n

* Time the output into 1 LSB and 0.5 LSB of its final level, from the end of the supply ramp
meas tran final_v avg v(out) from=18u to=20u
meas tran vcm_v avg v(xcore.vcm) from=18u to=20u
let lsb_v = (final_v - vcm_v) / 256
let error_lsb = abs(v(out) - final_v) / lsb_v
meas tran settle1_time when error_lsb=1 fall=last
meas tran settle_half_time when error_lsb=0.5 fall=last
let settle1_us = (settle1_time - 1u) * 1e6
let settle_half_us = (settle_half_time - 1u) * 1e6
let final_lsb = (final_v - vcm_v) / lsb_v
print settle1_us settle_half_us lsb_v
.endc

.end
