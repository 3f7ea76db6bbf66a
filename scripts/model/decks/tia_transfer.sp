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

* Step the drawn current and record the TIA's output and summing node
echo "* TIA transfer" > tia_transfer.txt
foreach current @CURRENTS@
  alter idac dc = $current
  op
  let current_a = @idac[dc]
  let vtia_v = v(vtia)
  let iout_v = v(iout)
  let vcm_v = v(vcm)
  echo "point $current" >> tia_transfer.txt
  print current_a >> tia_transfer.txt
  print vtia_v >> tia_transfer.txt
  print iout_v >> tia_transfer.txt
  print vcm_v >> tia_transfer.txt
end
.endc

.end
