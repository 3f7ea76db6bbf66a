Pendith agreement run, filter on a sine held at the clock

.include @HEADER@
.include @NETLIST@
.include @LEVELS@

vsupply vdd 0 {vdd}

* reference current with its source impedance
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias

* Hold each level for one 16 MHz clock, with 1 ns edges
vheld held 0 pwl(
@LEVELS_PWL@
+ )

* Source impedance of the TIA's closed loop at midscale and tt, about 4.3 ohm up to
* 100 kHz and rising to near 290 ohm above 10 MHz, with the wire load of vtia
rsource held source 4.3
lsource source in 3.5u
rsourcehf source in 290
cwire in 0 30f

xfilter in out vbamp vdd 0 pendith_filter
cload out 0 10p
rload out 0 100k

.control
set num_threads=1
set numdgt=12
save v(out)

* Run past the filter's start transient, and keep the last period
tran @STEP@ @STOP@ @START@ @STEP@
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata filter_held.txt out
.endc

.end
