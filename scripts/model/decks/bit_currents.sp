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

xdac a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vbu iout dump vdd 0 pendith_dac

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

* Turn each bit on alone
foreach bit a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
  alter v$bit dc = $high
  op
  let current_ua = -i(vout)*1e6
  echo "point $bit" >> bit_points.txt
  print current_ua >> bit_points.txt
  alter v$bit dc = 0
end
.endc

.end
