* Pendith bias

.subckt pendith_bias iref vbu vbamp vcm vdd vss

* Mirror iref into a stacked cascode diode whose lower device is 20 array units wide, so vbu sets 0.5 uA a unit.
xref vbu vbu vss vss sg13_lv_nmos w=1.5u l=12u ng=1 m=20
xrefc iref iref vbu vss sg13_lv_nmos w=4u l=1u ng=1 m=2

* Sink 5 uA through a cascoded half-size copy into the PMOS mirror.
xsink sinkd vbu vss vss sg13_lv_nmos w=1.5u l=12u ng=1 m=10
* The short cascode has a higher Vt, which gives it 60 mV over Vdsat at ss, 1.08 V and leaves the lower device 70 mV at ff.
xsinkc pgate iref sinkd vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xpmirror vbamp pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* Set vbamp on the bias unit that the op-amps mirror, carrying 5 uA.
xbiasunit vbamp vbamp vss vss sg13_lv_nmos w=2u l=1u ng=1

* Divide vdd into vcm with 27 equal rppd segments above and 23 below, so vcm is 0.46 x vdd.
xtop1 vdd t1 vss rppd w=1u l=12u
xtop2 t1 t2 vss rppd w=1u l=12u
xtop3 t2 t3 vss rppd w=1u l=12u
xtop4 t3 t4 vss rppd w=1u l=12u
xtop5 t4 t5 vss rppd w=1u l=12u
xtop6 t5 t6 vss rppd w=1u l=12u
xtop7 t6 t7 vss rppd w=1u l=12u
xtop8 t7 t8 vss rppd w=1u l=12u
xtop9 t8 t9 vss rppd w=1u l=12u
xtop10 t9 t10 vss rppd w=1u l=12u
xtop11 t10 t11 vss rppd w=1u l=12u
xtop12 t11 t12 vss rppd w=1u l=12u
xtop13 t12 t13 vss rppd w=1u l=12u
xtop14 t13 t14 vss rppd w=1u l=12u
xtop15 t14 t15 vss rppd w=1u l=12u
xtop16 t15 t16 vss rppd w=1u l=12u
xtop17 t16 t17 vss rppd w=1u l=12u
xtop18 t17 t18 vss rppd w=1u l=12u
xtop19 t18 t19 vss rppd w=1u l=12u
xtop20 t19 t20 vss rppd w=1u l=12u
xtop21 t20 t21 vss rppd w=1u l=12u
xtop22 t21 t22 vss rppd w=1u l=12u
xtop23 t22 t23 vss rppd w=1u l=12u
xtop24 t23 t24 vss rppd w=1u l=12u
xtop25 t24 t25 vss rppd w=1u l=12u
xtop26 t25 t26 vss rppd w=1u l=12u
xtop27 t26 vcm vss rppd w=1u l=12u
xbot1 vcm b1 vss rppd w=1u l=12u
xbot2 b1 b2 vss rppd w=1u l=12u
xbot3 b2 b3 vss rppd w=1u l=12u
xbot4 b3 b4 vss rppd w=1u l=12u
xbot5 b4 b5 vss rppd w=1u l=12u
xbot6 b5 b6 vss rppd w=1u l=12u
xbot7 b6 b7 vss rppd w=1u l=12u
xbot8 b7 b8 vss rppd w=1u l=12u
xbot9 b8 b9 vss rppd w=1u l=12u
xbot10 b9 b10 vss rppd w=1u l=12u
xbot11 b10 b11 vss rppd w=1u l=12u
xbot12 b11 b12 vss rppd w=1u l=12u
xbot13 b12 b13 vss rppd w=1u l=12u
xbot14 b13 b14 vss rppd w=1u l=12u
xbot15 b14 b15 vss rppd w=1u l=12u
xbot16 b15 b16 vss rppd w=1u l=12u
xbot17 b16 b17 vss rppd w=1u l=12u
xbot18 b17 b18 vss rppd w=1u l=12u
xbot19 b18 b19 vss rppd w=1u l=12u
xbot20 b19 b20 vss rppd w=1u l=12u
xbot21 b20 b21 vss rppd w=1u l=12u
xbot22 b21 b22 vss rppd w=1u l=12u
xbot23 b22 vss vss rppd w=1u l=12u

* Bypass vcm to vss.
xbypass vcm vss cap_cmim w=40u l=40u

.ends pendith_bias
