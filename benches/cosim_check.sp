* Pendith logic in d_cosim at code 300 with dither

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* Clock at 16 MHz with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50

* Reset held from time zero, released at 0.3 us
vreset reset_source 0 pwl(0 0 0.3u 0 0.301u {vdd})
rreset reset_source rst_n 1k

* Dither on, code 300
rdither vdd dither_en 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 vdd code2 1k
rcode3 vdd code3 1k
rcode4 code4 0 1k
rcode5 vdd code5 1k
rcode6 code6 0 1k
rcode7 code7 0 1k
rcode8 vdd code8 1k

* Convert the inputs at half supply
abridge_in [clk rst_n dither_en code0 code1 code2 code3 code4 code5 code6 code7 code8]
+ [clk_d rst_n_d dither_en_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d]
+ bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Gate-level logic in Icarus
* The cell models carry no delays, so the d_cosim delay stands in for the
* flip-flops' clock to output time (near 0.16 ns at a light load).
acosim [clk_d rst_n_d dither_en_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d]
+ [a0_d a1_d a2_d a3_d a4_d a5_d a6_d a7_d b0_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d ovr_d]
+ logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pendith_ports_cosim.vvp"] delay=0.16n

* Drive the outputs like the flip-flops
* Each bridge output goes through 2 kohm, near the output resistance of a
* sg13g2_dfrbpq_1, so the load below shapes the edge.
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

* Load each bit with a switch driver input
xload_a0 drive_a0 a0 vdd vss sg13g2_inv_1
xload_a1 drive_a1 a1 vdd vss sg13g2_inv_1
xload_a2 drive_a2 a2 vdd vss sg13g2_inv_1
xload_a3 drive_a3 a3 vdd vss sg13g2_inv_1
xload_a4 drive_a4 a4 vdd vss sg13g2_inv_1
xload_a5 drive_a5 a5 vdd vss sg13g2_inv_1
xload_a6 drive_a6 a6 vdd vss sg13g2_inv_1
xload_a7 drive_a7 a7 vdd vss sg13g2_inv_1
xload_b0 drive_b0 b0 vdd vss sg13g2_inv_1
xload_b1 drive_b1 b1 vdd vss sg13g2_inv_1
xload_b2 drive_b2 b2 vdd vss sg13g2_inv_1
xload_b3 drive_b3 b3 vdd vss sg13g2_inv_1
xload_b4 drive_b4 b4 vdd vss sg13g2_inv_1
xload_b5 drive_b5 b5 vdd vss sg13g2_inv_1
xload_b6 drive_b6 b6 vdd vss sg13g2_inv_1
xload_b7 drive_b7 b7 vdd vss sg13g2_inv_1
cload_ovr ovr 0 5f

.csparam threshold = {vdd / 2}

.control
set num_threads=1
save a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 ovr
tran 0.1n 3.5u 0 2n

* Decode the analog outputs
let acode = (v(a0) gt threshold) * 1 + (v(a1) gt threshold) * 2 + (v(a2) gt threshold) * 4 + (v(a3) gt threshold) * 8 + (v(a4) gt threshold) * 16 + (v(a5) gt threshold) * 32 + (v(a6) gt threshold) * 64 + (v(a7) gt threshold) * 128
let bcode = (v(b0) gt threshold) * 1 + (v(b1) gt threshold) * 2 + (v(b2) gt threshold) * 4 + (v(b3) gt threshold) * 8 + (v(b4) gt threshold) * 16 + (v(b5) gt threshold) * 32 + (v(b6) gt threshold) * 64 + (v(b7) gt threshold) * 128
let ovrbit = v(ovr) gt threshold

* Sample 28 ns after every rising edge
* Rising edge n is at 31.25 ns + n x 62.5 ns. Reset releases before edge 5,
* edges 5 and 6 clock the release synchroniser, edge 7 loads x, and edge 8
* is the first to put the code on a and b. Edges 23 to 54 span the first
* whole dither period.
let points = length(time)
let reset_errors = 0
let sum_errors = 0
let ovr_count = 0
let a_lowest = 255
let a_highest = 0
let edge = 1
while edge <= 54
  let sample_time = 59.25e-9 + edge * 62.5e-9
  let index = points - floor(mean(time ge sample_time) * points + 0.5)
  let a_sample = acode[index]
  let b_sample = bcode[index]
  if edge <= 7
    if a_sample ne 128 or b_sample ne 128
      let reset_errors = reset_errors + 1
    end
  end
  if edge >= 8
    if a_sample + b_sample ne 300
      let sum_errors = sum_errors + 1
    end
    let ovr_count = ovr_count + ovrbit[index]
  end
  if edge >= 23
    if a_sample lt a_lowest
      let a_lowest = a_sample
    end
    if a_sample gt a_highest
      let a_highest = a_sample
    end
  end
  let edge = edge + 1
end

* Report
let swing_max = a_highest - a_lowest
print reset_errors sum_errors ovr_count swing_max a_lowest a_highest
.endc

.end
