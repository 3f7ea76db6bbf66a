* Pendith reconstruction filter

* Loop body with the op-amp output on its own port, so a testbench can break the loop there.
.subckt pendith_filter_loop in out drive vbamp vdd vss
xr1 in mid vss rppd w=1u l=580u b=0
xr2 mid plus vss rppd w=1u l=580u b=0

* C1 = 2 x C2 sets Q = 0.707 with equal resistors
xc1 mid out cap_cmim w=82.2u l=82.2u
xc2 plus vss cap_cmim w=58.1u l=58.1u

xamp plus out drive vbamp vdd vss pendith_opamp cc=5p rz=3k
.ends pendith_filter_loop

.subckt pendith_filter in out vbamp vdd vss
xloop in out out vbamp vdd vss pendith_filter_loop
.ends pendith_filter
