Pendith dump op-amp follower loop

.param vcmin = {0.46 * vdd}

* supply
VDD vdd 0 {vdd}

* bias unit
* A bench current into a diode unit stands in for pendith_bias here.
IBIAS vdd vbamp 5u
XMB vbamp vbamp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* follower with the loop broken for AC
* The 1 GH choke closes the loop at DC only, so the operating point is the follower's at vcm.
VIN in 0 dc {vcmin} ac 1
RIN in inp 1k
XOL inp inn out vbamp vdd 0 pendith_opamp_dump
LFB out inn 1e9
CFB inn 0 1

* load of 5 pF, the hold capacitor on the dump node
CL out 0 5p

.control
save v(out) v(inp) v(inn)
op
let offset_mv = (v(out) - v(inp)) * 1e3
print offset_mv

ac dec 40 1 1g
let gain = vdb(out)
let ph = 180 / pi * cph(v(out))
meas ac gain_db find gain at=1
meas ac ugf_hz when gain=0
meas ac ph_ugf find ph when gain=0
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + ph_ugf
print gain_db ugf_mhz pm_deg
.endc

.end
