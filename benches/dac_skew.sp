Pendith bit skew through the DAC with the drawn array

.include ../circuits/bias.sp
.include ../circuits/dac.sp

vsupply vdd 0 {vdd}

* Feed the reference current through the source impedance of the bench.
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias

* Hold iout where the TIA holds it, and the dump node where its follower holds it.
vout iout 0 {0.46*vdd}
vdump dump 0 {0.46*vdd}

* Switch a0, a7, b0 and b7 in turn, 20 ns apart, each from a kit buffer as the flip-flops do.
* Bit 7 settles to half an LSB within 4 ns at every corner, so each edge starts from a settled current.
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

xdac a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vbu iout dump vdd 0 pendith_dac

.control
set num_threads=1
save i(vout) v(xdac.da7) v(xdac.db7)
tran 10p 85n 0 20p
let iout_ua = -i(vout)*1e6

* Take the settled current before each edge.
meas tran off_ua find iout_ua at=4n
meas tran a0_ua find iout_ua at=24n
meas tran a7_ua find iout_ua at=44n
meas tran b0_ua find iout_ua at=64n
meas tran b7_ua find iout_ua at=84n

* Time each bit at the last crossing of half its own current after its own edge.
* The gate edges kick several LSB through the switches' gate-drain capacitance, and the
* first crossing of bit 0 can come before either of its gates has switched, so the skew is
* taken from the last crossings. The first crossings are printed as a record.
let a0_half = off_ua + 0.5*(a0_ua - off_ua)
let a7_half = a0_ua + 0.5*(a7_ua - a0_ua)
let b0_half = a7_ua + 0.5*(b0_ua - a7_ua)
let b7_half = b0_ua + 0.5*(b7_ua - b0_ua)
meas tran a0_time when iout_ua=a0_half cross=last from=5n to=24n
meas tran a7_time when iout_ua=a7_half cross=last from=25n to=44n
meas tran b0_time when iout_ua=b0_half cross=last from=45n to=64n
meas tran b7_time when iout_ua=b7_half cross=last from=65n to=84n
let a_lsb_delay_ns = (a0_time - 5n)*1e9
let a_msb_delay_ns = (a7_time - 25n)*1e9
let b_lsb_delay_ns = (b0_time - 45n)*1e9
let b_msb_delay_ns = (b7_time - 65n)*1e9

* Judge the size of the worse channel's skew, since the drawn switches can make bit 7 the earlier one.
let a_msb_lag_ns = a_msb_delay_ns - a_lsb_delay_ns
let b_msb_lag_ns = b_msb_delay_ns - b_lsb_delay_ns
let skew_ns = max(abs(a_msb_lag_ns), abs(b_msb_lag_ns))
print a_lsb_delay_ns a_msb_delay_ns a_msb_lag_ns b_lsb_delay_ns b_msb_delay_ns b_msb_lag_ns skew_ns

meas tran a0_first_time when iout_ua=a0_half cross=1 from=5n to=24n
meas tran a7_first_time when iout_ua=a7_half cross=1 from=25n to=44n
meas tran b0_first_time when iout_ua=b0_half cross=1 from=45n to=64n
meas tran b7_first_time when iout_ua=b7_half cross=1 from=65n to=84n
let a_first_skew_ns = (a7_first_time - 25n - a0_first_time + 5n)*1e9
let b_first_skew_ns = (b7_first_time - 65n - b0_first_time + 45n)*1e9
print a_first_skew_ns b_first_skew_ns

* Time the settling of each bit 7 to within half an LSB, and the dip of its bit line.
let a_error_ua = abs(iout_ua - a7_ua)
let b_error_ua = abs(iout_ua - b7_ua)
meas tran a7_settle_time when a_error_ua=0.25 fall=last from=25n to=44n
meas tran b7_settle_time when b_error_ua=0.25 fall=last from=65n to=84n
let a_msb_settle_ns = (a7_settle_time - 25n)*1e9
let b_msb_settle_ns = (b7_settle_time - 65n)*1e9
print a_msb_settle_ns b_msb_settle_ns
meas tran da7_min_v min v(xdac.da7) from=25n to=44n
meas tran da7_final_v find v(xdac.da7) at=44n
meas tran db7_min_v min v(xdac.db7) from=65n to=84n
meas tran db7_final_v find v(xdac.db7) at=84n
let da7_dip_mv = (da7_final_v - da7_min_v)*1e3
let db7_dip_mv = (db7_final_v - db7_min_v)*1e3
print da7_dip_mv db7_dip_mv
.endc

.end
