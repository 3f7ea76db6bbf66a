Pendith model block run, filter tone

.include @HEADER@
.include @NETLIST@
.include @LEVELS@

vsupply vdd 0 {vdd}

* reference current with its source impedance
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias

* Drive the filter with a clean sine from a low-impedance source in place of the TIA.
vin in 0 sin(@CENTRE@ @AMPLITUDE@ @FREQUENCY@ 0 0 @PHASE@)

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
wrdata filter_tone.txt out
.endc

.end
