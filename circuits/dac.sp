* Pendith DAC channels

.include array.sp
.include switches.sp

.subckt pendith_dac a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vbu iout dump vdd vss

xarray da0 da1 da2 da3 da4 da5 da6 da7 db0 db1 db2 db3 db4 db5 db6 db7 vbu vss pendith_array

* Steer each bit line to iout or to the dump node.
xswitches da0 da1 da2 da3 da4 da5 da6 da7 db0 db1 db2 db3 db4 db5 db6 db7
+ a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iout dump vdd vss pendith_switches

* Load the wire from the switch block's iout bus to the TIA, which is not drawn.
* The drawn bus inside the block carries part of the former 300 fF estimate, which is kept whole to stay on the safe side.
cwireout iout vss 300f

.ends pendith_dac
