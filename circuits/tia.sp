* Pendith summing TIA

* Loop body with the op-amp output on its own port, so a testbench can break the loop there.
.subckt pendith_tia_loop iout vcm vtia drive vbamp vdd vss
xamp vcm iout drive vbamp vdd vss pendith_opamp_tia

* Rf is 1.18 kohm, 1 LSB of 0.5 uA is 0.59 mV at vtia
xrf vtia iout vss pendith_rf
.ends pendith_tia_loop

.subckt pendith_tia iout vcm vtia vbamp vdd vss
xloop iout vcm vtia vtia vbamp vdd vss pendith_tia_loop
.ends pendith_tia
