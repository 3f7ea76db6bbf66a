* Pendith two-stage Miller op-amp

.subckt pendith_opamp inp inn out vbamp vdd vss cc=2p rz=2k outfingers=40 sinkfingers=10
+ inw=40u inl=4u inng=8 loadw=40u loadl=2u loadng=8 tailw=8u taill=1u tailng=4

* Size the Miller cap as a square cmim plate and the nulling resistor as a 1 um rppd strip
* (260 ohm/sq and about 35 ohm at each head), so each instance sets cc and rz in ohms and farads.
.param ccside = {sqrt(cc / 1.5e-3)}
.param rzlength = {max(rz - 70, 26) / 260 * 1.006e-6}

* input pair
* By default the long channel keeps Vt near 0.2 V for a 0.45 V common mode and doubles the NMOS output resistance.
XM1 n1 inn tail vss sg13_lv_nmos w={inw} l={inl} ng={inng}
XM2 n2 inp tail vss sg13_lv_nmos w={inw} l={inl} ng={inng}

* tail, by default 4 bias units (20 uA)
XM5 tail vbamp vss vss sg13_lv_nmos w={tailw} l={taill} ng={tailng}

* mirror load
* By default wide so its Vsg stays low and the pair keeps saturation at a 0.85 V common mode
XM3 n1 n1 vdd vdd sg13_lv_pmos w={loadw} l={loadl} ng={loadng}
XM4 n2 n1 vdd vdd sg13_lv_pmos w={loadw} l={loadl} ng={loadng}

* output stage, in fingers of 5 um (source) and 2 um (sink, 5 uA each)
* At the default 40 fingers the source's W/L is 20 times the load's, so 300 uA is sourced within 0.25 V of Vsd at 1.08 V.
* The default 50 uA sink holds n2 above n1, which costs about 1.5 mV of systematic offset.
XM6 out n2 vdd vdd sg13_lv_pmos w={5u*outfingers} l=0.5u ng={outfingers}
XM7 out vbamp vss vss sg13_lv_nmos w={2u*sinkfingers} l=1u ng={sinkfingers}

* compensation
XRZ n2 nz vss rppd w=1u l={rzlength} b=0
XCC nz out cap_cmim w={ccside} l={ccside}

.ends pendith_opamp
