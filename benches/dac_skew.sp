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

* Switch bit 0 at 20 ns and bit 7 at 120 ns, each from a kit buffer as the flip-flops do.
vedge0 edge0 0 pwl(0 0 20n 0 20.1n {vdd})
vedge7 edge7 0 pwl(0 0 120n 0 120.1n {vdd})
xbuffer0 a0 edge0 vdd 0 sg13g2_buf_2
xbuffer7 a7 edge7 vdd 0 sg13g2_buf_2

* Keep every other bit off.
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
va5 a5 0 0
va6 a6 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0

xdac a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vbu iout dump vdd 0 pendith_dac

.control
save i(vout) v(xdac.da0) v(xdac.da7)
tran 10p 220n 0 20p
let iout_ua = -i(vout)*1e6
meas tran off_ua find iout_ua at=19n
meas tran lsb_ua find iout_ua at=115n
meas tran all_ua find iout_ua at=215n

* Time each bit at the last crossing of half its own current after its own edge.
* The gate edges kick several LSB through the switches' gate-drain capacitance, and the
* first crossing of bit 0 comes before either of its gates has switched, so the skew is
* taken from the last crossings. The first crossings are printed as a record.
let lsb_half = off_ua + 0.5*(lsb_ua - off_ua)
let msb_half = lsb_ua + 0.5*(all_ua - lsb_ua)
meas tran lsb_half_time when iout_ua=lsb_half cross=last from=20n to=115n
meas tran msb_half_time when iout_ua=msb_half cross=last from=120n to=215n
let lsb_delay_ns = (lsb_half_time - 20n)*1e9
let msb_delay_ns = (msb_half_time - 120n)*1e9
* Judge the size of the skew, since the drawn switches can make bit 7 the earlier one.
let msb_lag_ns = msb_delay_ns - lsb_delay_ns
let skew_ns = abs(msb_lag_ns)
print lsb_delay_ns msb_delay_ns msb_lag_ns skew_ns
meas tran lsb_first_time when iout_ua=lsb_half cross=1 from=20n to=115n
meas tran msb_first_time when iout_ua=msb_half cross=1 from=120n to=215n
let first_skew_ns = (msb_first_time - 120n - lsb_first_time + 20n)*1e9
print first_skew_ns

* Time the settling of bit 7 to within half an LSB, and the dip of its bit line.
let error_ua = abs(iout_ua - all_ua)
meas tran msb_settle_time when error_ua=0.25 fall=last from=120n to=215n
let msb_settle_ns = (msb_settle_time - 120n)*1e9
print msb_settle_ns
meas tran da7_min_v min v(xdac.da7) from=115n to=220n
meas tran da7_final_v find v(xdac.da7) at=215n
let da7_dip_mv = (da7_final_v - da7_min_v)*1e3
print da7_dip_mv

.endc

.end
