* Pendith DAC channels

.include array.sp
.include switch.sp

.subckt pendith_dac a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vbu iout dump vdd vss

xarray da0 da1 da2 da3 da4 da5 da6 da7 db0 db1 db2 db3 db4 db5 db6 db7 vbu vss pendith_array

* Scale each switch with its bit, and send the unused current to the dump node.
xswa0 da0 a0 iout dump vdd vss pendith_switch w=0.3u
xswa1 da1 a1 iout dump vdd vss pendith_switch w=0.6u
xswa2 da2 a2 iout dump vdd vss pendith_switch w=1.2u
xswa3 da3 a3 iout dump vdd vss pendith_switch w=2.4u
xswa4 da4 a4 iout dump vdd vss pendith_switch w=4.8u
xswa5 da5 a5 iout dump vdd vss pendith_switch w=9.6u
xswa6 da6 a6 iout dump vdd vss pendith_switch w=19.2u
xswa7 da7 a7 iout dump vdd vss pendith_switch w=38.4u
xswb0 db0 b0 iout dump vdd vss pendith_switch w=0.3u
xswb1 db1 b1 iout dump vdd vss pendith_switch w=0.6u
xswb2 db2 b2 iout dump vdd vss pendith_switch w=1.2u
xswb3 db3 b3 iout dump vdd vss pendith_switch w=2.4u
xswb4 db4 b4 iout dump vdd vss pendith_switch w=4.8u
xswb5 db5 b5 iout dump vdd vss pendith_switch w=9.6u
xswb6 db6 b6 iout dump vdd vss pendith_switch w=19.2u
xswb7 db7 b7 iout dump vdd vss pendith_switch w=38.4u

* Estimated loads of the wires from the array's edge to the switches only
cwirea0 da0 vss 20f
cwirea1 da1 vss 20f
cwirea2 da2 vss 20f
cwirea3 da3 vss 20f
cwirea4 da4 vss 20f
cwirea5 da5 vss 20f
cwirea6 da6 vss 20f
cwirea7 da7 vss 20f
cwireb0 db0 vss 20f
cwireb1 db1 vss 20f
cwireb2 db2 vss 20f
cwireb3 db3 vss 20f
cwireb4 db4 vss 20f
cwireb5 db5 vss 20f
cwireb6 db6 vss 20f
cwireb7 db7 vss 20f
* estimated wire load
cwireout iout vss 300f

.ends pendith_dac
