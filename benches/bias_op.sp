Pendith bias operating point

.include ../circuits/bias.sp

vsupply vdd 0 {vdd}

* Feed the reference current through the source impedance of the bench.
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias

* Hold one array unit a little below vcm, as the switch holds it when steered to iout.
vunit unitd 0 {0.46*vdd-0.05}
xunit unitd vbu 0 0 sg13_lv_nmos w=1.5u l=12u ng=1

* Mirror vbamp into a copy of the bias unit, as an op-amp tail does.
vampcopy ampcopy 0 {0.5*vdd}
xampcopy ampcopy vbamp 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
op
let vbu_v = v(vbu)
let vbamp_v = v(vbamp)
let vcm_v = v(vcm)
let vcm_ratio = v(vcm)/v(vdd)
let iref_pin_v = v(iref)
let iu_ua = -i(vunit)*1e6
let iamp_copy_ua = -i(vampcopy)*1e6
let supply_ua = -i(vsupply)*1e6
print vbu_v vbamp_v vcm_v vcm_ratio iref_pin_v iu_ua iamp_copy_ua supply_ua
.endc

.end
