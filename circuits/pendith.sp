* Pendith top level
.include core.sp
.include ../build/logic/pendith_logic.sp

* Clock tree of kit buffers, in place of the flow's own
* The logic's 36 flip-flops come as five leaves of at most 8 clock pins, the
* Liberty's fan-out limit. A leaf carries near 31 fF (8 pins of 2.8 fF and its
* 9 fF wire estimate), which sg13g2_buf_2 drives with edges near 75 ps. The
* root sg13g2_buf_4 drives the five leaf inputs and 20 fF of trunk wire
* (near 140 um at the flow's 0.145 fF/um clock wire) with edges near 50 ps.
* A buffer must sit between the clock pin and the flip-flops, because with the
* bench source driving them directly ngspice stopped at a falling clock edge.
.subckt pendith_clock clk leaf0 leaf1 leaf2 leaf3 leaf4 vdd vss
xroot trunk clk vdd vss sg13g2_buf_4
cw_trunk trunk vss 20f
xleaf0 leaf0 trunk vdd vss sg13g2_buf_2
xleaf1 leaf1 trunk vdd vss sg13g2_buf_2
xleaf2 leaf2 trunk vdd vss sg13g2_buf_2
xleaf3 leaf3 trunk vdd vss sg13g2_buf_2
xleaf4 leaf4 trunk vdd vss sg13g2_buf_2
.ends

.subckt pendith clk rst_n dither_en code0 code1 code2 code3 code4 code5 code6 code7 code8 iref out ovr vdd vss
xclock clk clk_leaf0 clk_leaf1 clk_leaf2 clk_leaf3 clk_leaf4 vdd vss pendith_clock
xlogic clk_leaf0 clk_leaf1 clk_leaf2 clk_leaf3 clk_leaf4 rst_n dither_en code0 code1 code2 code3 code4 code5 code6 code7 code8
+ a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 ovr vdd vss pendith_logic
xcore a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iref out vdd vss pendith_core

* estimated wire loads from the flip-flops to the switch drivers
cw_a0 a0 vss 5f
cw_a1 a1 vss 5f
cw_a2 a2 vss 5f
cw_a3 a3 vss 5f
cw_a4 a4 vss 5f
cw_a5 a5 vss 5f
cw_a6 a6 vss 5f
cw_a7 a7 vss 5f
cw_b0 b0 vss 5f
cw_b1 b1 vss 5f
cw_b2 b2 vss 5f
cw_b3 b3 vss 5f
cw_b4 b4 vss 5f
cw_b5 b5 vss 5f
cw_b6 b6 vss 5f
cw_b7 b7 vss 5f
.ends
