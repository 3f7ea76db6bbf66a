Pendith array bit currents with every bit line at vcm

.include ../circuits/bias.sp

vsupply vdd 0 {vdd}

* Feed the reference current through the source impedance of the bench.
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias

* Hold every bit line where the TIA and the dump follower hold it.
vda0 da0 0 {0.46*vdd}
vda1 da1 0 {0.46*vdd}
vda2 da2 0 {0.46*vdd}
vda3 da3 0 {0.46*vdd}
vda4 da4 0 {0.46*vdd}
vda5 da5 0 {0.46*vdd}
vda6 da6 0 {0.46*vdd}
vda7 da7 0 {0.46*vdd}
vdb0 db0 0 {0.46*vdd}
vdb1 db1 0 {0.46*vdd}
vdb2 db2 0 {0.46*vdd}
vdb3 db3 0 {0.46*vdd}
vdb4 db4 0 {0.46*vdd}
vdb5 db5 0 {0.46*vdd}
vdb6 db6 0 {0.46*vdd}
vdb7 db7 0 {0.46*vdd}

xarray da0 da1 da2 da3 da4 da5 da6 da7 db0 db1 db2 db3 db4 db5 db6 db7 vbu 0 pendith_array

.control
option numdgt=9
op

* Write the bit currents for scripts/inl.py. No bit line is ever open here, so the off current is zero.
echo "off 0" > bit_currents.txt
foreach bit a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
  let ibit = -i(vd$bit)*1e6
  let i_{$bit}_ua = ibit
  print i_{$bit}_ua
  echo "$bit $&ibit" >> bit_currents.txt
end
.endc

.end
