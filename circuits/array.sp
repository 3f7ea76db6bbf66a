* Pendith unit current array

* Sink one unit current.
.subckt pendith_unit1 d vbu vss
xunit d vbu vss vss sg13_lv_nmos w=1.5u l=12u ng=1
.ends pendith_unit1

* Build each bit from two halves, so every unit stays its own instance.
.subckt pendith_unit2 d vbu vss
xhalf1 d vbu vss pendith_unit1
xhalf2 d vbu vss pendith_unit1
.ends pendith_unit2

.subckt pendith_unit4 d vbu vss
xhalf1 d vbu vss pendith_unit2
xhalf2 d vbu vss pendith_unit2
.ends pendith_unit4

.subckt pendith_unit8 d vbu vss
xhalf1 d vbu vss pendith_unit4
xhalf2 d vbu vss pendith_unit4
.ends pendith_unit8

.subckt pendith_unit16 d vbu vss
xhalf1 d vbu vss pendith_unit8
xhalf2 d vbu vss pendith_unit8
.ends pendith_unit16

.subckt pendith_unit32 d vbu vss
xhalf1 d vbu vss pendith_unit16
xhalf2 d vbu vss pendith_unit16
.ends pendith_unit32

.subckt pendith_unit64 d vbu vss
xhalf1 d vbu vss pendith_unit32
xhalf2 d vbu vss pendith_unit32
.ends pendith_unit64

.subckt pendith_unit128 d vbu vss
xhalf1 d vbu vss pendith_unit64
xhalf2 d vbu vss pendith_unit64
.ends pendith_unit128

.subckt pendith_array da0 da1 da2 da3 da4 da5 da6 da7 db0 db1 db2 db3 db4 db5 db6 db7 vbu vss

* Join 2^k units on bit line k of each channel.
xa0 da0 vbu vss pendith_unit1
xa1 da1 vbu vss pendith_unit2
xa2 da2 vbu vss pendith_unit4
xa3 da3 vbu vss pendith_unit8
xa4 da4 vbu vss pendith_unit16
xa5 da5 vbu vss pendith_unit32
xa6 da6 vbu vss pendith_unit64
xa7 da7 vbu vss pendith_unit128
xb0 db0 vbu vss pendith_unit1
xb1 db1 vbu vss pendith_unit2
xb2 db2 vbu vss pendith_unit4
xb3 db3 vbu vss pendith_unit8
xb4 db4 vbu vss pendith_unit16
xb5 db5 vbu vss pendith_unit32
xb6 db6 vbu vss pendith_unit64
xb7 db7 vbu vss pendith_unit128

.ends pendith_array
