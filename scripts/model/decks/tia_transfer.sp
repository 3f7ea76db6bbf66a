Pendith model block run, TIA transfer

.include @HEADER@
.include @NETLIST@
.include @LEVELS@

vsupply vdd 0 {vdd}

* reference current with its source impedance
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias

* Draw the DAC's current out of the summing node.
idac iout 0 0

xtia iout vcm vtia vbamp vdd 0 pendith_tia

* filter input as the TIA's load, with its own rated load
xfilter vtia out vbamp vdd 0 pendith_filter
cload out 0 10p
rload out 0 100k

.control
set num_threads=1
set numdgt=12

* Sweep the drawn current, so that each point starts from the last one's solution.
* A separate operating point at each current took dynamic gmin stepping every time
* (7,600 iterations for 11 points at tt with the drawn op-amps, against about 1,000 for this sweep).
dc idac 0 @STOP@ @STEP@
let vtia_all = v(vtia)
let iout_all = v(iout)
let vcm_all = v(vcm)
echo "* TIA transfer" > tia_transfer.txt
let index = 0
while index < length(vtia_all)
  let current_a = index * @STEP@
  let vtia_v = vtia_all[index]
  let iout_v = iout_all[index]
  let vcm_v = vcm_all[index]
  echo "point $&current_a" >> tia_transfer.txt
  print current_a >> tia_transfer.txt
  print vtia_v >> tia_transfer.txt
  print iout_v >> tia_transfer.txt
  print vcm_v >> tia_transfer.txt
  let index = index + 1
end
.endc

.end
