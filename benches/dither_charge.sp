* Pendith output shift from dither
.include ../circuits/core.sp

* Supply and reference
vsupply vdd 0 {vdd}
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

* Clock at 16 MHz with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
cclock clk 0 5f

* Reset held from time zero, released at 0.3 us
vreset reset_source 0 pwl(0 0 0.3u 0 0.301u {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 5f

* Set segment boundaries on falling clock edges
* Every segment is 64 clocks, so each boundary falls 31 ns ahead of a rising edge.
.param start = 0.3125u
.param segment = 4u
.param edge = 1n
.param t1 = {start + 1 * segment}
.param t2 = {start + 2 * segment}
.param t3 = {start + 3 * segment}
.param t4 = {start + 4 * segment}
.param t5 = {start + 5 * segment}

* Step dither on and off in every segment pair
vdither dither_source 0 pwl(0 {vdd} {t1} {vdd} {t1 + edge} 0 {t2} 0 {t2 + edge} {vdd}
+ {t3} {vdd} {t3 + edge} 0 {t4} 0 {t4 + edge} {vdd} {t5} {vdd} {t5 + edge} 0)
rdither dither_source dither_en 1k
cdither dither_en 0 5f

* Step the code from 128 to 256 to 383
vcode_low code_low_source 0 pwl(0 0 {t4} 0 {t4 + edge} {vdd})
vcode7 code7_source 0 pwl(0 {vdd} {t2} {vdd} {t2 + edge} 0)
vcode8 code8_source 0 pwl(0 0 {t2} 0 {t2 + edge} {vdd})
rcode0 code_low_source code0 1k
rcode1 code_low_source code1 1k
rcode2 code_low_source code2 1k
rcode3 code_low_source code3 1k
rcode4 code_low_source code4 1k
rcode5 code_low_source code5 1k
rcode6 code_low_source code6 1k
rcode7 code7_source code7 1k
rcode8 code8_source code8 1k
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f
ccode7 code7 0 5f
ccode8 code8 0 5f

* Convert the inputs at half supply
abridge_in [clk rst_n dither_en code0 code1 code2 code3 code4 code5 code6 code7 code8]
+ [clk_d rst_n_d dither_en_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d]
+ bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Gate-level logic in Icarus
* The cell models carry no delays, so the d_cosim delay stands in for the
* flip-flops' clock to output time.
acosim [clk_d rst_n_d dither_en_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d]
+ [a0_d a1_d a2_d a3_d a4_d a5_d a6_d a7_d b0_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d ovr_d]
+ logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pendith_ports_cosim.vvp"] delay=0.16n

* Drive the switches like the flip-flops
* Each bridge output goes through 2 kohm, near the output resistance of a
* sg13g2_dfrbpq_1, so the switch input shapes the edge.
abridge_out [a0_d a1_d a2_d a3_d a4_d a5_d a6_d a7_d b0_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d ovr_d]
+ [a0_q a1_q a2_q a3_q a4_q a5_q a6_q a7_q b0_q b1_q b2_q b3_q b4_q b5_q b6_q b7_q ovr_q]
+ bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p
ra0 a0_q a0 2k
ra1 a1_q a1 2k
ra2 a2_q a2 2k
ra3 a3_q a3 2k
ra4 a4_q a4 2k
ra5 a5_q a5 2k
ra6 a6_q a6 2k
ra7 a7_q a7 2k
rb0 b0_q b0 2k
rb1 b1_q b1 2k
rb2 b2_q b2 2k
rb3 b3_q b3 2k
rb4 b4_q b4 2k
rb5 b5_q b5 2k
rb6 b6_q b6 2k
rb7 b7_q b7 2k
rovr ovr_q ovr 2k
cload_ovr ovr 0 5f

xdut a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iref out vdd 0 pendith_core

* Rated load, the SoC's driver input
cload out 0 10p
rload out 0 100k

.control
set num_threads=1
save v(xdut.vtia)
tran 5n 24.3125u 0 5n

* Average the last 32 clocks of each segment
meas tran vtia128_on avg v(xdut.vtia) from=2.3125u to=4.3125u
meas tran vtia128_off avg v(xdut.vtia) from=6.3125u to=8.3125u
meas tran vtia256_on avg v(xdut.vtia) from=10.3125u to=12.3125u
meas tran vtia256_off avg v(xdut.vtia) from=14.3125u to=16.3125u
meas tran vtia383_on avg v(xdut.vtia) from=18.3125u to=20.3125u
meas tran vtia383_off avg v(xdut.vtia) from=22.3125u to=24.3125u

* Convert to millivolts and LSB
let mean128_on_mv = vtia128_on * 1000
let mean128_off_mv = vtia128_off * 1000
let mean256_on_mv = vtia256_on * 1000
let mean256_off_mv = vtia256_off * 1000
let mean383_on_mv = vtia383_on * 1000
let mean383_off_mv = vtia383_off * 1000
let lsb_mv = (mean383_off_mv - mean128_off_mv) / 255
let shift128_lsb = (mean128_on_mv - mean128_off_mv) / lsb_mv
let shift256_lsb = (mean256_on_mv - mean256_off_mv) / lsb_mv
let shift383_lsb = (mean383_on_mv - mean383_off_mv) / lsb_mv

* Take the largest magnitude
* Build the maximum from abs, because the control language has no two-argument max.
let shift_worst_lsb = abs(shift128_lsb)
let shift_worst_lsb = (shift_worst_lsb + abs(shift256_lsb) + abs(shift_worst_lsb - abs(shift256_lsb))) / 2
let shift_worst_lsb = (shift_worst_lsb + abs(shift383_lsb) + abs(shift_worst_lsb - abs(shift383_lsb))) / 2

print mean128_on_mv mean128_off_mv mean256_on_mv mean256_off_mv mean383_on_mv mean383_off_mv
print lsb_mv shift128_lsb shift256_lsb shift383_lsb shift_worst_lsb
.endc

.end
