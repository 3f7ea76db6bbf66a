Pendith settling and glitch at the major carry

.include ../circuits/bias.sp
.include ../circuits/dac.sp
.include ../circuits/tia.sp
.include ../circuits/filter.sp
.include ../circuits/dump.sp

vsupply vdd 0 {vdd}

* Feed the reference current through the source impedance of the bench.
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias
xdac a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vbu iout dump vdd 0 pendith_dac
xdump vcm dump vbamp vdd 0 pendith_dump
xtia iout vcm vtia vbamp vdd 0 pendith_tia

* Load the TIA with the filter and its rated load.
xfilter vtia out vbamp vdd 0 pendith_filter
cload out 0 10p
rload out 0 100k

* Estimated wire loads between blocks, as in the core
cwirevbu vbu 0 50f
cwirevbamp vbamp 0 30f
cwirevcm vcm 0 20f
cwiredump dump 0 100f
cwirevtia vtia 0 30f

* Step channel A from 127 to 128 at 200 ns and back at 1200 ns, every bit from its own kit buffer as the flip-flops do.
vlow low 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 1200n 0 1200.1n {vdd})
vhigh high 0 pwl(0 0 200n 0 200.1n {vdd} 1200n {vdd} 1200.1n 0)
xbuffer0 a0 low vdd 0 sg13g2_buf_2
xbuffer1 a1 low vdd 0 sg13g2_buf_2
xbuffer2 a2 low vdd 0 sg13g2_buf_2
xbuffer3 a3 low vdd 0 sg13g2_buf_2
xbuffer4 a4 low vdd 0 sg13g2_buf_2
xbuffer5 a5 low vdd 0 sg13g2_buf_2
xbuffer6 a6 low vdd 0 sg13g2_buf_2
xbuffer7 a7 high vdd 0 sg13g2_buf_2

* Hold channel B at 128, so the sum steps across midscale (255 to 256).
rb0 b0 0 1k
rb1 b1 0 1k
rb2 b2 0 1k
rb3 b3 0 1k
rb4 b4 0 1k
rb5 b5 0 1k
rb6 b6 0 1k
rb7 vdd b7 1k

* Start the operating point with the dump node at vcm, where the follower holds it.
.nodeset v(dump)={0.46*vdd}

.control
set num_threads=1
save v(vtia) v(vcm)
tran 0.1n 2200n 0 1n

* Take the LSB from the settled output at code 255, where the TIA holds vcm at zero current.
meas tran vtia_127 find v(vtia) at=195n
meas tran vcm_v find v(vcm) at=195n
meas tran vtia_128 find v(vtia) at=1195n
meas tran vtia_back find v(vtia) at=2195n
let lsb_mv = (vtia_127 - vcm_v)/255*1e3
let step_lsb = (vtia_128 - vtia_127)*1e3/lsb_mv
print lsb_mv step_lsb

* Measure the error against the final value in LSB, up and down.
let up_lsb = (v(vtia) - vtia_128)*1e3/lsb_mv
let down_lsb = (v(vtia) - vtia_back)*1e3/lsb_mv
let up_abs = abs(up_lsb)
let down_abs = abs(down_lsb)

* Time the settling to within 0.5 LSB from each edge.
meas tran settle_up_time when up_abs=0.5 fall=last from=200n to=1195n
meas tran settle_down_time when down_abs=0.5 fall=last from=1200n to=2195n
let settle_up_ns = (settle_up_time - 200n)*1e9
let settle_down_ns = (settle_down_time - 1200n)*1e9
print settle_up_ns settle_down_ns

* Integrate the error against a straight step at the edge over the first 50 ns.
meas tran glitch_up integ up_lsb from=200n to=250n
meas tran glitch_down integ down_lsb from=1200n to=1250n
meas tran glitch_up_area integ up_abs from=200n to=250n
meas tran glitch_down_area integ down_abs from=1200n to=1250n
let glitch_up_lsbns = glitch_up*1e9
let glitch_down_lsbns = glitch_down*1e9
let glitch_up_abs_lsbns = glitch_up_area*1e9
let glitch_down_abs_lsbns = glitch_down_area*1e9
print glitch_up_lsbns glitch_down_lsbns glitch_up_abs_lsbns glitch_down_abs_lsbns
meas tran peak_up_lsb max up_abs from=200n to=1195n
meas tran peak_down_lsb max down_abs from=1200n to=2195n
.endc

.end
