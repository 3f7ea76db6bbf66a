* Pendith logic on transistors at code 256

* The routed logic and its clock tree come with the top level
.include ../circuits/pendith.sp

* Supply
vsupply vdd 0 {vdd}

* Clock at 16 MHz, first rising edge at 31.25 ns
vclock clock_source 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
rclock clock_source clk 100

* Reset from time zero, released at 0.3 us
vreset reset_source 0 pwl(0 0 300n 0 301n {vdd})
rreset reset_source rst_n 1k

* Dither on and code 256
renable dither_en vdd 10k
rcode0 code0 0 10k
rcode1 code1 0 10k
rcode2 code2 0 10k
rcode3 code3 0 10k
rcode4 code4 0 10k
rcode5 code5 0 10k
rcode6 code6 0 10k
rcode7 code7 0 10k
rcode8 code8 vdd 10k

xlogic clk rst_n dither_en code0 code1 code2 code3 code4 code5 code6 code7 code8
+ a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 ovr vdd vss pendith_logic
vground vss 0 0

* Switch driver input and wire on every output
cload_a0 a0 0 5f
cload_a1 a1 0 5f
cload_a2 a2 0 5f
cload_a3 a3 0 5f
cload_a4 a4 0 5f
cload_a5 a5 0 5f
cload_a6 a6 0 5f
cload_a7 a7 0 5f
cload_b0 b0 0 5f
cload_b1 b1 0 5f
cload_b2 b2 0 5f
cload_b3 b3 0 5f
cload_b4 b4 0 5f
cload_b5 b5 0 5f
cload_b6 b6 0 5f
cload_b7 b7 0 5f
cload_ovr ovr 0 5f

* Tighten the absolute tolerances for this bench. With the defaults, ngspice accepts loosely converged steps inside the flip-flops and then stops with 'timestep too small' at a later clock edge.
.option vntol=1e-7 abstol=1e-13

.control
save vdd a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 ovr vsupply#branch
tran 0.5n 2.6u 0 2n

* Decode the codes just before chosen rising edges
let supply = mean(v(vdd))
let half = supply / 2
let acode = (v(a0) gt half) * 1 + (v(a1) gt half) * 2 + (v(a2) gt half) * 4 + (v(a3) gt half) * 8 + (v(a4) gt half) * 16 + (v(a5) gt half) * 32 + (v(a6) gt half) * 64 + (v(a7) gt half) * 128
let bcode = (v(b0) gt half) * 1 + (v(b1) gt half) * 2 + (v(b2) gt half) * 4 + (v(b3) gt half) * 8 + (v(b4) gt half) * 16 + (v(b5) gt half) * 32 + (v(b6) gt half) * 64 + (v(b7) gt half) * 128
let sumcode = acode + bcode
let ovrbit = v(ovr) gt half
meas tran a_reset find acode at=270n
meas tran b_reset find bcode at=270n
meas tran a_release find acode at=520n
meas tran b_release find bcode at=520n
meas tran a_run1 find acode at=1520n
meas tran b_run1 find bcode at=1520n
meas tran a_run2 find acode at=1770n
meas tran b_run2 find bcode at=1770n
meas tran a_run3 find acode at=2145n
meas tran b_run3 find bcode at=2145n
meas tran a_run4 find acode at=2520n
meas tran b_run4 find bcode at=2520n
meas tran sum_min min sumcode from=300n to=2.6u
meas tran sum_max max sumcode from=300n to=2.6u
meas tran a_min min acode from=1.3u to=2.6u
meas tran a_max max acode from=1.3u to=2.6u
meas tran ovr_max max ovrbit from=300n to=2.6u
meas tran supply_current avg vsupply#branch from=0.6u to=2.6u
let supply_power_uw = -supply_current * supply * 1e6
print supply_power_uw
.endc

.end
