* Pendith TIA op-amp

.subckt pendith_opamp_tia inp inn out vbamp vdd vss

* input pair
* 80u/4u has about 45 mV less Vgs than 40u/4u at ss, 1.08 V and 0 C, which lifts the tail's drain
* at the lowest vcm. The long channel keeps Vt near 0.2 V and doubles the NMOS output resistance.
XM1 n1 inn tail vss sg13_lv_nmos w=80u l=4u ng=4
XM2 n2 inp tail vss sg13_lv_nmos w=80u l=4u ng=4

* tail, 4 bias units (20 uA)
XM5 tail vbamp vss vss sg13_lv_nmos w=8u l=1u ng=4

* mirror load
* Wide, so its Vsg stays low
XM3 n1 n1 vdd vdd sg13_lv_pmos w=40u l=2u ng=4
XM4 n2 n1 vdd vdd sg13_lv_pmos w=40u l=2u ng=4

* output stage
* The output sources 0 to 255 uA more as the code rises. A 300 uA sink (60 bias units) and a 400u/0.5u
* source keep its current within a factor of two over the code range, so the bend of the summing node stays
* near -80 dBc of second harmonic.
XM6 out n2 vdd vdd sg13_lv_pmos w=400u l=0.5u ng=25
XM7 out vbamp vss vss sg13_lv_nmos w=120u l=1u ng=60

* compensation
* 2.4 pF and 2.7 kohm keep the loop above 60 degrees at code 510 and the fast corner once drawn.
* The drawing adds about 70 fF from n2 to out that bypasses Rz, which cost 2.0 pF and 2 kohm 7 degrees there.
* Rz is a 1 um rppd strip of 260 ohm a square with about 35 ohm at each head.
XRZ n2 nz vss rppd w=1u l=10.175u b=0
XCC nz out cap_cmim w=40u l=40u

.ends pendith_opamp_tia
