* Pendith analog core
.include bias.sp
.include dac.sp
.include tia.sp
.include filter.sp
.include dump.sp

.subckt pendith_core a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iref out vdd vss
xbias iref vbu vbamp vcm vdd vss pendith_bias
xdac a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vbu iout dump vdd vss pendith_dac
xdump vcm dump vbamp vdd vss pendith_dump
xtia iout vcm vtia vbamp vdd vss pendith_tia
xfilter vtia out vbamp vdd vss pendith_filter

* estimated wire loads between blocks
cw_vbu vbu vss 50f
cw_vbamp vbamp vss 30f
cw_vcm vcm vss 20f
cw_dump dump vss 100f
cw_vtia vtia vss 30f
cw_out out vss 20f
.ends
