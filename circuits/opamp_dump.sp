* Pendith dump follower op-amp

.subckt pendith_opamp_dump inp inn out vbamp vdd vss

* input pair
* The follower's input sits at vcm at every code. 80u/4u has about 45 mV less Vgs than 40u/4u at ss, 1.08 V and
* 0 C, which keeps the tail in saturation there, where the filter cell's long tail is not.
XM1 n1 inn tail vss sg13_lv_nmos w=80u l=4u ng=4
XM2 n2 inp tail vss sg13_lv_nmos w=80u l=4u ng=4

* tail, 4 bias units (20 uA)
XM5 tail vbamp vss vss sg13_lv_nmos w=8u l=1u ng=4

* mirror load
XM3 n1 n1 vdd vdd sg13_lv_pmos w=40u l=2u ng=4
XM4 n2 n1 vdd vdd sg13_lv_pmos w=40u l=2u ng=4

* output stage
* The source's W/L is 20 times the load's, so the 255 uA of unused bit current is sourced within 0.25 V of Vsd at 1.08 V.
XM6 out n2 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=16
XM7 out vbamp vss vss sg13_lv_nmos w=20u l=1u ng=10

* compensation
* 3 pF and 3.7 kohm keep the loop near 67 degrees at the fast corner with the 5 pF hold capacitor at out,
* where 2.7 kohm left 62 once drawn.
XRZ n2 nz vss rppd w=1u l=14.045u b=0
XCC nz out cap_cmim w=44.72u l=44.72u

.ends pendith_opamp_dump
