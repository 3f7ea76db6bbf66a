* Pendith op-amp open loop

.param vcmin = {0.46 * vdd}

* supply
VDD vdd 0 {vdd}

* bias unit
* A bench current into a diode unit stands in for pendith_bias here.
IBIAS vdd vbamp 5u
XMB vbamp vbamp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* open-loop stage
* The 1 GH choke closes the loop at DC only, so the operating point is the follower's.
VIN in 0 dc {vcmin} ac 1
RIN in inp 1k
XOL inp inn out vbamp vdd 0 pendith_opamp_filter
LFB out inn 1e9
CFB inn 0 1
CL out 0 10p
RL out 0 100k

* dump follower sourcing 300 uA
VFOL fin 0 dc {vcmin}
RFIN fin fp 1k
XFOL fp fout fout vbamp vdd 0 pendith_opamp_dump
ISRC fout 0 300u

.control
save v(out) v(inp) v(inn) v(fout) v(fp) i(vdd)
op
let offset = (v(out) - v(inp)) * 1e3
print offset
let idd = -i(vdd) * 1e6
print idd

ac dec 40 1 1g
let gain = vdb(out)
let ph = 180 / pi * cph(v(out))
meas ac gain_db find gain at=1
meas ac gbw_hz when gain=0
meas ac ph_ugf find ph when gain=0
let gbw_mhz = gbw_hz / 1e6
let pm_deg = 180 + ph_ugf
print gain_db gbw_mhz pm_deg

dc vfol 0.4 1.3 0.005
let ferr = v(fout) - v(fp)
meas dc swing_v find v(fout) when ferr=-0.01 fall=1
meas dc err850_v find ferr at=0.85
let err850_mv = err850_v * 1e3
print swing_v err850_mv
.endc

.end
