* Pendith dump node follower

* Loop body with the op-amp output on its own port, so a testbench can break the loop there.
.subckt pendith_dump_loop vcm dump drive vbamp vdd vss
xamp vcm dump drive vbamp vdd vss pendith_opamp_dump

* 5 pF holds the node through each clock's current step and keeps the output pole clear of the loop's crossover when the follower sources little.
xhold dump vss cap_cmim w=57.7u l=57.7u
.ends pendith_dump_loop

* Hold the dump node at vcm, so a bit's common node sits at the same voltage in both switch states and moves no charge through the summing node.
* The follower sources the unused bit current, 0 to 255 uA, through the op-amp's PMOS output stage.
.subckt pendith_dump vcm dump vbamp vdd vss
xloop vcm dump dump vbamp vdd vss pendith_dump_loop
.ends pendith_dump
