Pendith agreement run, analog core at static codes

.include @HEADER@
.include @NETLIST@
.include @LEVELS@

vsupply vdd 0 {vdd}

* reference current with its source impedance
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

* bit inputs, each driven from its own level through 1 kohm
va0 la0 0 0
va1 la1 0 0
va2 la2 0 0
va3 la3 0 0
va4 la4 0 0
va5 la5 0 0
va6 la6 0 0
va7 la7 0 0
vb0 lb0 0 0
vb1 lb1 0 0
vb2 lb2 0 0
vb3 lb3 0 0
vb4 lb4 0 0
vb5 lb5 0 0
vb6 lb6 0 0
vb7 lb7 0 0
ra0 la0 a0 1k
ra1 la1 a1 1k
ra2 la2 a2 1k
ra3 la3 a3 1k
ra4 la4 a4 1k
ra5 la5 a5 1k
ra6 la6 a6 1k
ra7 la7 a7 1k
rb0 lb0 b0 1k
rb1 lb1 b1 1k
rb2 lb2 b2 1k
rb3 lb3 b3 1k
rb4 lb4 b4 1k
rb5 lb5 b5 1k
rb6 lb6 b6 1k
rb7 lb7 b7 1k

xcore a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iref out vdd 0 pendith_core

* rated load
cload out 0 10p
rload out 0 100k

* Start every operating point with the loops' nodes near where they settle: the dump node,
* vcm and the summing node at 0.46 x vdd, and the TIA and filter outputs near midscale.
* Without the outputs' guesses each point went through gmin stepping (about 1,000 iterations
* and 11 s at tt), and with them most points converge directly in about 35 iterations.
.nodeset v(xcore.dump)={0.46*vdd} v(xcore.vcm)={0.46*vdd} v(xcore.iout)={0.46*vdd}
.nodeset v(xcore.vtia)={0.46*vdd+0.15} v(out)={0.46*vdd+0.15}

.control
set num_threads=1
set numdgt=12

* Set each code's bits and record the output
echo "* core at static codes" > core_codes.txt
@CODE_STEPS@
.endc

.end
