* Pendith 50 kHz tone on the analog core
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

* Logic in Icarus, the routed netlist with its tone source
* Sense at one threshold, because a level between in_low and in_high reads as unknown and gives the flip-flops a second clock edge.
.model sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
asense [clk rst_n] [clk_d rst_d] sense
alogic [clk_d rst_d] [a0_d a1_d a2_d a3_d a4_d a5_d a6_d a7_n_d b0_d b1_d b2_d b3_d b4_d b5_d b6_d b7_n_d ovr_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pendith_cosim.vvp"]

* Drive the core from kit buffers, which stand in for the flip-flop outputs.
* The d_cosim output delay is left at its default, so every bit moves after the same delay and only the buffers shape the edges.
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)
adrive [a0_d a1_d a2_d a3_d a4_d a5_d a6_d b0_d b1_d b2_d b3_d b4_d b5_d b6_d]
+ [ad0 ad1 ad2 ad3 ad4 ad5 ad6 bd0 bd1 bd2 bd3 bd4 bd5 bd6] drive

* Restore bit 7 with bridges of swapped levels
* A dac_bridge puts out its low level at the operating point, so these two
* start high and the core's operating point is the reset code, a = b = 128.
* Swapping the levels rather than adding an inverter keeps every bit behind
* the same buffer, so bit 7 gains no skew.
.model drive_inverted dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)
adrive_msb [a7_n_d b7_n_d] [ad7 bd7] drive_inverted

* Buffer every bit
xbufa0 a0 ad0 vdd 0 sg13g2_buf_1
xbufa1 a1 ad1 vdd 0 sg13g2_buf_1
xbufa2 a2 ad2 vdd 0 sg13g2_buf_1
xbufa3 a3 ad3 vdd 0 sg13g2_buf_1
xbufa4 a4 ad4 vdd 0 sg13g2_buf_1
xbufa5 a5 ad5 vdd 0 sg13g2_buf_1
xbufa6 a6 ad6 vdd 0 sg13g2_buf_1
xbufa7 a7 ad7 vdd 0 sg13g2_buf_1
xbufb0 b0 bd0 vdd 0 sg13g2_buf_1
xbufb1 b1 bd1 vdd 0 sg13g2_buf_1
xbufb2 b2 bd2 vdd 0 sg13g2_buf_1
xbufb3 b3 bd3 vdd 0 sg13g2_buf_1
xbufb4 b4 bd4 vdd 0 sg13g2_buf_1
xbufb5 b5 bd5 vdd 0 sg13g2_buf_1
xbufb6 b6 bd6 vdd 0 sg13g2_buf_1
xbufb7 b7 bd7 vdd 0 sg13g2_buf_1

xdut a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iref out vdd 0 pendith_core

* Rated load, the SoC's driver input
cload out 0 10p
rload out 0 100k

* Solver settings, for CI time
* A charge tolerance of 1 pC in place of 10 fC lets the step grow on the small
* nodes of the switches and buffers, while the nodes that carry the tone (the
* filter's capacitors and the 10 pF load, several pC each) keep the step control
* of reltol. It cut a tt run's iterations 3.2 times and moved THD by at most
* 0.2 dB at the three corners (0.09 dB at tt). KLU keeps the fast corner's
* factor time at tt's: the default solver spent half of a fast run reordering
* its pivots.
.options chgtol=1e-12 klu

* Settle 16 us from the tone's start at 0.34 us, then run one tone period of 320 clocks.
* The tone is the harmonic-nulled table. Played from rest at midscale it would leave a
* transient near 60 LSB, which decays with the filter's poles (1.5 us at tt, 1.8 us at
* slow), so the table file adds a preamble of a few codes and a start code chosen on a
* model of the filter. The transient then starts near 13 LSB at tt, as measured.
* On 38.4 us records at tt and slow, the window check of a record ending at 36.4 us read
* 0.165 and 0.002 dB, and of one ending at 34.4 us 0.426 and 0.561 dB.
.control
save v(out)
tran 5n 36.4u 0 5n
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata whole_tone.txt out
.endc
.end
