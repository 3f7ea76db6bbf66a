* Pendith reconstruction filter

* Loop body with the op-amp output on its own port, so a testbench can break the loop there.
.subckt pendith_filter_loop in out drive vbamp vdd vss
xr1 in mid vss rppd w=1u l=580u b=0
xr2 mid plus vss rppd w=1u l=580u b=0

* C1 = 2 x C2 sets Q = 0.707 with equal resistors, and 10.1 pF puts the -3 dB point at 148 kHz
* C2 is drawn 0.1 pF short of half C1 because the op-amp input adds about that much at plus.
xc1 mid out cap_cmim w=82u l=82u
xc2 plus vss cap_cmim w=57.4u l=57.4u

* Op-amp sized for the follower's 0.33 V common-mode swing at 1.08 V
* The input pair is 12u/2u so that its gate, which is part of C2 and changes with the
* common mode, stays small. A 160u/4u load lowers Vsg, so the pair keeps saturation at
* code 510. The source twice the default lifts n2 with it and keeps n2 about 30 mV above
* n1, where the curvature of the DC line is least. The 32u/8u tail has twice the output
* resistance of the default. Its long channel sets 15 to 20 uA over the corners.
* cc and rz put the loop near 73 degrees at tt and 67 at the fast corner with 10 pF at out.
* 21 to 34 degrees of that come from the zero of rz, so a shorted rz leaves 43 to 47 degrees over the corners.
xamp plus out drive vbamp vdd vss pendith_opamp cc=2.2p rz=8k outfingers=80
+ inw=12u inl=2u inng=2 loadw=160u loadl=4u loadng=32 tailw=32u taill=8u tailng=16
.ends pendith_filter_loop

.subckt pendith_filter in out vbamp vdd vss
xloop in out out vbamp vdd vss pendith_filter_loop
.ends pendith_filter
