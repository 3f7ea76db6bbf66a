* Pendith midscale drift with dither
.include ../circuits/core.sp

* Supply and reference
* Feed vdd through the resistance of the SoC's rail and bond, with the rail's own decoupling at the pin.
vsupply supply 0 {vdd}
rsupply supply vdd 1
csupply vdd 0 200p
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

* Clock at 16 MHz with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
cclock clk 0 5f

* Reset held from time zero, released at 0.1 us
vreset reset_source 0 pwl(0 0 0.1u 0 0.101u {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 5f

* Dither on, code 256
rdither vdd dither_en 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rcode4 code4 0 1k
rcode5 code5 0 1k
rcode6 code6 0 1k
rcode7 code7 0 1k
rcode8 vdd code8 1k
cdither dither_en 0 5f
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
abridge_out [a0_d a1_d a2_d a3_d a4_d a5_d a6_d b0_d b1_d b2_d b3_d b4_d b5_d b6_d ovr_d]
+ [a0_q a1_q a2_q a3_q a4_q a5_q a6_q b0_q b1_q b2_q b3_q b4_q b5_q b6_q ovr_q]
+ bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p

* Restore bit 7 through bridges of swapped levels
* A dac_bridge puts out its low level at the operating point, so these two
* start high and the core starts at the reset code, a = b = 128.
ainvertera7 a7_d a7_n_d inverter
ainverterb7 b7_d b7_n_d inverter
.model inverter d_inverter rise_delay=1p fall_delay=1p
abridge_msb [a7_n_d b7_n_d] [a7_q b7_q] bridge_inverted
.model bridge_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p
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

* Solver settings of the tone bench
.options chgtol=1e-12 klu

* Run 40 us, twenty dither periods after the dither's first step at 0.47 us
* Each period mean is taken over whole dither periods that start 0.53 us after
* reset release, and given against the mean of the last one.
.control
set num_threads=1
save v(out) v(xdut.vcm) i(vsupply)
tran 5n 40.53u 0 5n
meas tran vcm_mean avg v(xdut.vcm) from=38.53u to=40.53u
meas tran last avg v(out) from=38.53u to=40.53u
let lsb = (last - vcm_mean) / 256
meas tran period1 avg v(out) from=0.53u to=2.53u
meas tran period2 avg v(out) from=2.53u to=4.53u
meas tran period3 avg v(out) from=4.53u to=6.53u
meas tran period4 avg v(out) from=6.53u to=8.53u
meas tran period6 avg v(out) from=10.53u to=12.53u
meas tran period8 avg v(out) from=14.53u to=16.53u
meas tran period10 avg v(out) from=18.53u to=20.53u
meas tran period13 avg v(out) from=24.53u to=26.53u
meas tran period16 avg v(out) from=30.53u to=32.53u
meas tran period19 avg v(out) from=36.53u to=38.53u
let drift1_lsb = (period1 - last) / lsb
let drift2_lsb = (period2 - last) / lsb
let drift3_lsb = (period3 - last) / lsb
let drift4_lsb = (period4 - last) / lsb
let drift6_lsb = (period6 - last) / lsb
let drift8_lsb = (period8 - last) / lsb
let drift10_lsb = (period10 - last) / lsb
let drift13_lsb = (period13 - last) / lsb
let drift16_lsb = (period16 - last) / lsb
let drift19_lsb = (period19 - last) / lsb
print drift1_lsb drift2_lsb drift3_lsb drift4_lsb drift6_lsb drift8_lsb drift10_lsb drift13_lsb drift16_lsb drift19_lsb
let out = v(out)
let vcm = v(xdut.vcm)
let supply = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata mid_drift.txt out vcm supply
.endc

.end
