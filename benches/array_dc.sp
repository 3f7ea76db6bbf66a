Pendith DAC bit currents at DC

.include ../circuits/bias.sp
.include ../circuits/dac.sp

vsupply vdd 0 {vdd}

* Feed the reference current through the source impedance of the bench.
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias

* Hold iout where the TIA holds it.
vout iout 0 {0.46*vdd}

* Hold the dump node where its follower holds it.
vdump dump 0 {0.46*vdd}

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
set wr_singlescale
set wr_vecnames
option numdgt=9

* Measure the current into iout with every bit off.
op
let vhigh = v(vdd)
set high = $&vhigh
let ioff_ua = -i(vout)*1e6
print ioff_ua
echo "off $&ioff_ua" > bit_currents.txt

* Turn each bit on alone and record its current into iout.
foreach bit a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
  alter v$bit dc = $high
  op
  let ibit = -i(vout)*1e6
  let i_{$bit}_ua = ibit
  print i_{$bit}_ua
  echo "$bit $&ibit" >> bit_currents.txt
  alter v$bit dc = 0
end
.endc

.end
