* Pendith reconstruction filter

* Loop body with the op-amp output on its own port, so a testbench can break the loop there.
.subckt pendith_filter_loop in out drive vbamp vdd vss
xr1 in mid vss rppd w=1u l=580u b=0
xr2 mid plus vss rppd w=1u l=580u b=0

* C1 = 2 x C2 sets Q = 0.707 with equal resistors, and 10.1 pF puts the -3 dB point at 148 kHz
* C2 is drawn 0.1 pF short of half C1 because the op-amp input adds about that much at plus.
xc1 mid out cap_cmim w=82u l=82u
xc2 plus vss cap_cmim w=57.4u l=57.4u

* The op-amp's sizes and compensation are in its own cell.
xamp plus out drive vbamp vdd vss pendith_opamp_filter
.ends pendith_filter_loop

.subckt pendith_filter in out vbamp vdd vss
xloop in out out vbamp vdd vss pendith_filter_loop
.ends pendith_filter
