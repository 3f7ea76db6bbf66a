* Pendith summing TIA

* Loop body with the op-amp output on its own port, so a testbench can break the loop there.
.subckt pendith_tia_loop iout vcm vtia drive vbamp vdd vss
* cc and rz put the loop near 68 degrees at tt with the filter input as load
* The output stage sources 0 to 255 uA more as the code rises. A 300 uA sink and a
* source twice the default keep its current within a factor of two over the code
* range, so the bend of the summing node stays near -80 dBc of second harmonic.
xamp vcm iout drive vbamp vdd vss pendith_opamp cc=2p rz=2k outfingers=80 sinkfingers=60

* Rf is 1.18 kohm, 1 LSB of 0.5 uA is 0.59 mV at vtia
xrf vtia iout vss pendith_rf
.ends pendith_tia_loop

.subckt pendith_tia iout vcm vtia vbamp vdd vss
xloop iout vcm vtia vtia vbamp vdd vss pendith_tia_loop
.ends pendith_tia
