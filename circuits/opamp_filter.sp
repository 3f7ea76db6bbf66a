* Pendith filter op-amp

.subckt pendith_opamp_filter inp inn out vbamp vdd vss

* input pair
* A small pair keeps the gate that is part of C2, and that changes with the common mode, small.
XM1 n1 inn tail vss sg13_lv_nmos w=12u l=2u ng=2
XM2 n2 inp tail vss sg13_lv_nmos w=12u l=2u ng=2

* tail
* The long channel has four times the output resistance of a bias unit, which the filter's HD2 and tracking need
* (a 16u/2u tail read -82 dBc of HD2 at tt where this one reads -90). It sets 15 to 20 uA over the corners.
XM5 tail vbamp vss vss sg13_lv_nmos w=32u l=8u ng=16

* mirror load
* A 160u/4u load lowers Vsg, so the pair keeps saturation at code 510.
XM3 n1 n1 vdd vdd sg13_lv_pmos w=160u l=4u ng=10
XM4 n2 n1 vdd vdd sg13_lv_pmos w=160u l=4u ng=10

* output stage
* The 400u/0.5u source lifts n2 with it and keeps n2 about 30 mV above n1, where the curvature of the DC line is least.
XM6 out n2 vdd vdd sg13_lv_pmos w=400u l=0.5u ng=25
XM7 out vbamp vss vss sg13_lv_nmos w=20u l=1u ng=10

* compensation
* 2.2 pF and 8 kohm put the loop near 73 degrees at tt with 10 pF at out.
XRZ n2 nz vss rppd w=1u l=30.685u b=0
XCC nz out cap_cmim w=38.3u l=38.3u

.ends pendith_opamp_filter
