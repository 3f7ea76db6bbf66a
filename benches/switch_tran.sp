Pendith bit switch transient

.include ../circuits/bias.sp
.include ../circuits/array.sp
.include ../circuits/switches.sp

vsupply vdd 0 {vdd}

* Feed the reference current through the source impedance of the bench.
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias

* Sink the most significant bit's 128 units through channel a's bit 7 of one switch block.
* The block's other bit lines carry no current and stay off.
xunits d vbu 0 pendith_unit128
xswitch da0 da1 da2 da3 da4 da5 da6 d db0 db1 db2 db3 db4 db5 db6 db7
+ 0 0 0 0 0 0 0 ctl 0 0 0 0 0 0 0 0 iout dump vdd 0 pendith_switches
cwire d 0 100f

* Compare the timing with the least significant bit on the same ctl, through channel a's bit 0 of a second block.
xunit lsbd vbu 0 pendith_unit1
xlsbswitch lsbd la1 la2 la3 la4 la5 la6 la7 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7
+ ctl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lsbout dump vdd 0 pendith_switches
cwirelsb lsbd 0 30f

* Hold both outputs where the TIA holds iout, and the dump node where its follower holds it.
vout iout 0 {0.46*vdd}
vlsbout lsbout 0 {0.46*vdd}
vdump dump 0 {0.46*vdd}

* Drive ctl from a kit buffer, as the flip-flops do.
vedge edge 0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0)
xbuffer ctl edge vdd 0 sg13g2_buf_2

.control
tran 10p 120n 0 20p
let iout_ua = -i(vout)*1e6
meas tran i_on_ua find iout_ua at=65n
meas tran i_off_ua find iout_ua at=118n

* Take the gate voltage where the two switch gates cross on each edge.
meas tran cross_on_v find v(xswitch.xa7.gon) when v(xswitch.xa7.gon)=v(xswitch.xa7.goff) cross=1
meas tran cross_off_v find v(xswitch.xa7.gon) when v(xswitch.xa7.gon)=v(xswitch.xa7.goff) cross=2
meas tran lsb_cross_on_v find v(xlsbswitch.xa0.gon) when v(xlsbswitch.xa0.gon)=v(xlsbswitch.xa0.goff) cross=1
meas tran lsb_cross_off_v find v(xlsbswitch.xa0.gon) when v(xlsbswitch.xa0.gon)=v(xlsbswitch.xa0.goff) cross=2

* Find the lowest voltage of the shared source node, which both-off would pull down.
meas tran d_min_v min v(d) from=15n to=120n
meas tran d_on_v find v(d) at=65n
meas tran lsb_d_min_v min v(lsbd) from=15n to=120n
meas tran lsb_d_on_v find v(lsbd) at=65n

* Time the settling of the bit current to within 0.25 uA, half an LSB, after each edge.
let error_ua = abs(iout_ua - i_on_ua)
meas tran settle_on_time when error_ua=0.25 fall=last from=20n to=65n
let settle_on_ns = (settle_on_time - 20n)*1e9
let drop_ua = abs(iout_ua - i_off_ua)
meas tran settle_off_time when drop_ua=0.25 fall=last from=70n to=118n
let settle_off_ns = (settle_off_time - 70n)*1e9
print settle_on_ns settle_off_ns

* Compare the half-current times of the two bits on the rising edge of ctl.
* Take the last crossing of each, because the gate kick through the switch crosses half of bit 0 before its gates switch.
let lsb_ua = -i(vlsbout)*1e6
meas tran lsb_on_ua find lsb_ua at=65n
meas tran msb_half_time when iout_ua=0.5*i_on_ua cross=last from=20n to=65n
meas tran lsb_half_time when lsb_ua=0.5*lsb_on_ua cross=last from=20n to=65n
let skew_ns = (msb_half_time - lsb_half_time)*1e9
print skew_ns
meas tran msb_first_time when iout_ua=0.5*i_on_ua rise=1
meas tran lsb_first_time when lsb_ua=0.5*lsb_on_ua rise=1
let first_skew_ns = (msb_first_time - lsb_first_time)*1e9
print first_skew_ns
.endc

.end
