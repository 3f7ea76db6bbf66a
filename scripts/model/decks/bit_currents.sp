Pendith model block run, bit currents

.include @HEADER@
.include @NETLIST@
.include @LEVELS@

vsupply vdd 0 {vdd}

* reference current with its source impedance
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias

* Hold iout at the level that the TIA holds it at midscale.
vout iout 0 @IOUT_LEVEL@

* dump node on its own follower
xdump vcm dump vbamp vdd 0 pendith_dump
.nodeset v(dump)={0.46*vdd}

va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
va5 a5 0 0
va6 a6 0 0
va7 a7 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0

* DAC with a 0 V source in each bit line
* The unit sources share only their gate and ground, so each bit line's current
* with every bit on is the current that bit steers into iout on its own.
xarray la0 la1 la2 la3 la4 la5 la6 la7 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 vbu 0 pendith_array
vla0 la0 da0 0
vla1 la1 da1 0
vla2 la2 da2 0
vla3 la3 da3 0
vla4 la4 da4 0
vla5 la5 da5 0
vla6 la6 da6 0
vla7 la7 da7 0
vlb0 lb0 db0 0
vlb1 lb1 db1 0
vlb2 lb2 db2 0
vlb3 lb3 db3 0
vlb4 lb4 db4 0
vlb5 lb5 db5 0
vlb6 lb6 db6 0
vlb7 lb7 db7 0
xswitches da0 da1 da2 da3 da4 da5 da6 da7 db0 db1 db2 db3 db4 db5 db6 db7
+ a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iout dump vdd 0 pendith_switches

.control
set num_threads=1
set numdgt=12

* Measure the current into iout with every bit off
op
let vhigh = v(vdd)
set high = $&vhigh
let current_ua = -i(vout)*1e6
echo "* bit currents" > bit_points.txt
echo "point off" >> bit_points.txt
print current_ua >> bit_points.txt

* Turn every bit on, and add each bit line's current to the all-off current
set off = "$&current_ua"
foreach bit a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
  alter v$bit dc = $high
end
op
let total_ua = -i(vout)*1e6 - $off
let sum_ua = 0
foreach bit a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
  let line_ua = -i(vl$bit)*1e6
  let sum_ua = sum_ua + line_ua
  let current_ua = $off + line_ua
  echo "point $bit" >> bit_points.txt
  print current_ua >> bit_points.txt
end
print total_ua sum_ua
.endc

.end
