Pendith model block run, filter response

.include @HEADER@
.include @NETLIST@
.include @LEVELS@

vsupply vdd 0 {vdd}

* reference current with its source impedance
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias

* Drive the filter from a low-impedance source in place of the TIA.
vin in 0 dc 0 ac 1

xfilter in out vbamp vdd 0 pendith_filter
cload out 0 10p
rload out 0 100k

.control
set num_threads=1
set numdgt=12

* Sweep the input across the output range, each point from the last one's solution
dc vin @DC_START@ @DC_STOP@ @DC_STEP@
let in_all = v(in)
let out_all = v(out)
echo "* filter DC" > filter_dc.txt
let index = 0
while index < length(out_all)
  let in_v = in_all[index]
  let out_v = out_all[index]
  echo "point $&in_v" >> filter_dc.txt
  print in_v >> filter_dc.txt
  print out_v >> filter_dc.txt
  let index = index + 1
end

* Run the small-signal response at the TIA's midscale level
alter vin dc = @AC_LEVEL@
ac dec 20 1k 2meg
let response_re = real(v(out))
let response_im = imag(v(out))
set wr_singlescale
set wr_vecnames
wrdata filter_ac.txt response_re response_im
.endc

.end
