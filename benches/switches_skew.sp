Pendith bit skew through the switch block alone

vsupply vdd 0 {vdd}

* Hold iout where the TIA holds it, and the dump node where its follower holds it.
vout iout 0 {0.46*vdd}
vdump dump 0 {0.46*vdd}

* Sink each bit's current from its line.
ida0 da0 0 0.5u
ida1 da1 0 1u
ida2 da2 0 2u
ida3 da3 0 4u
ida4 da4 0 8u
ida5 da5 0 16u
ida6 da6 0 32u
ida7 da7 0 64u
idb0 db0 0 0.5u
idb1 db1 0 1u
idb2 db2 0 2u
idb3 db3 0 4u
idb4 db4 0 8u
idb5 db5 0 16u
idb6 db6 0 32u
idb7 db7 0 64u

* Load the lines with the drawn array's extraction, its units held off with vbu at vss.
* The lines then carry the array's own wire capacitance and unit drains, as drawn now.
xarray da0 da1 da2 da3 da4 da5 da6 da7 db0 db1 db2 db3 db4 db5 db6 db7 0 0 pendith_array

* Switch a0, a7, b0 and b7 in turn, 20 ns apart, each from a kit buffer as the flip-flops do.
vedgea0 edgea0 0 pwl(0 0 5n 0 5.1n {vdd})
vedgea7 edgea7 0 pwl(0 0 25n 0 25.1n {vdd})
vedgeb0 edgeb0 0 pwl(0 0 45n 0 45.1n {vdd})
vedgeb7 edgeb7 0 pwl(0 0 65n 0 65.1n {vdd})
xbuffera0 a0 edgea0 vdd 0 sg13g2_buf_2
xbuffera7 a7 edgea7 vdd 0 sg13g2_buf_2
xbufferb0 b0 edgeb0 vdd 0 sg13g2_buf_2
xbufferb7 b7 edgeb7 vdd 0 sg13g2_buf_2

* Keep every other bit off.
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
va5 a5 0 0
va6 a6 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0

xswitches da0 da1 da2 da3 da4 da5 da6 da7 db0 db1 db2 db3 db4 db5 db6 db7
+ a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iout dump vdd 0 pendith_switches

.control
set num_threads=1
save i(vout)
tran 10p 85n 0 20p
let iout_ua = -i(vout)*1e6
meas tran off_ua find iout_ua at=4n
meas tran a0_ua find iout_ua at=24n
meas tran a7_ua find iout_ua at=44n
meas tran b0_ua find iout_ua at=64n
meas tran b7_ua find iout_ua at=84n

* Time each bit at the last crossing of half its own current after its own edge.
* The gate edges kick the summing current through the switches' gate-drain capacitance,
* so the first crossing of a small bit can come before its gates switch.
let a0_half = off_ua + 0.5*(a0_ua - off_ua)
let a7_half = a0_ua + 0.5*(a7_ua - a0_ua)
let b0_half = a7_ua + 0.5*(b0_ua - a7_ua)
let b7_half = b0_ua + 0.5*(b7_ua - b0_ua)
meas tran a0_time when iout_ua=a0_half cross=last from=5n to=24n
meas tran a7_time when iout_ua=a7_half cross=last from=25n to=44n
meas tran b0_time when iout_ua=b0_half cross=last from=45n to=64n
meas tran b7_time when iout_ua=b7_half cross=last from=65n to=84n
let a_skew_ns = (a7_time - 25n - a0_time + 5n)*1e9
let b_skew_ns = (b7_time - 65n - b0_time + 45n)*1e9
print a_skew_ns b_skew_ns

* Judge the larger of the two channels.
let skew_ns = max(abs(a_skew_ns), abs(b_skew_ns))
print skew_ns
.endc

.end
