* Pendith top level
.include core.sp
.include ../build/logic/pendith_logic.sp

* The logic is the flow's routed netlist with its own clock tree, whose root
* buffer takes the clock pin. Its nets carry the routed layout's extracted
* capacitance, and the wires from its outputs to the switch drivers below are
* estimates.

.subckt pendith clk rst_n dither_en code0 code1 code2 code3 code4 code5 code6 code7 code8 iref out ovr vdd vss
xlogic clk rst_n dither_en code0 code1 code2 code3 code4 code5 code6 code7 code8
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
