* Pendith reconstruction filter

* Loop body with the op-amp output on its own port, so a testbench can break the loop there.
.subckt pendith_filter_loop in out drive vbamp vdd vss
xr1 in mid vss rppd w=1u l=580u b=0
xr2 mid plus vss rppd w=1u l=580u b=0

* C1 = 2 x C2 sets Q = 0.707 with equal resistors, and 10.1 pF puts the -3 dB point at 148 kHz
* C2 is drawn 0.25 pF short of half C1 because the op-amp input adds that much at plus.
xc1 mid out cap_cmim w=82u l=82u
xc2 plus vss cap_cmim w=56.4u l=56.4u

* cc and rz put the loop near 69 degrees at tt and 63 at the fast corner with 10 pF at out
* About 18 degrees of that come from the zero of rz, so a shorted rz leaves 47 to 52 degrees over the corners.
xamp plus out drive vbamp vdd vss pendith_opamp cc=3p rz=3k
.ends pendith_filter_loop

.subckt pendith_filter in out vbamp vdd vss
xloop in out out vbamp vdd vss pendith_filter_loop
.ends pendith_filter
