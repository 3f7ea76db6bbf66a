* Pendith supply power at midscale with dither
.include ../circuits/pendith.sp

* Supply and reference
* The supply is ideal here. With 1 ohm of rail and 0.2 or 1 nF at the pin, ngspice stopped inside a
* clock edge with the logic on transistors, naming the node vdd (design notes).
vsupply vdd 0 {vdd}
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

* Clock at 16 MHz with 1 ns edges
* ngspice stops inside a clock edge of the routed logic at one corner or another as the core changes,
* and with the drawn core these edges ran where 2 ns edges stopped at slow (design notes).
vclock clock_source 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50

* Load the clock pin with the wire from the SoC's clock driver
* With only the root buffer's gate on the pin, the 50 ohm source made a 0.2 ps node and ngspice stopped at a clock edge.
cclock clk 0 100f

* Reset held from the operating point, released before the first clock edge
* The reset state is code 256, so the operating point is already midscale and
* only the dither, which starts at the fifth edge after release (0.28 us), moves the output.
vreset reset_source 0 pwl(0 0 20n 0 21n {vdd})
rreset reset_source rst_n 1k

* Load the reset pin with the wire from the SoC's reset driver
* With nothing on the pin but the logic's gates, ngspice stopped at clock edges naming rst_n once the
* reset was released just before the first edge (design notes).
creset rst_n 0 100f

* Dither on, code 256
rdither vdd dither_en 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rcode4 code4 0 1k
rcode5 code5 0 1k
rcode6 code6 0 1k
rcode7 code7 0 1k
rcode8 vdd code8 1k

xdut clk rst_n dither_en code0 code1 code2 code3 code4 code5 code6 code7 code8 iref out ovr vdd 0 pendith

* Rated load, the SoC's driver input
cload out 0 10p
rload out 0 100k

* KLU ran this bench 17 % faster than the default solver
.option klu

* Run one dither period from the dither's first step at 0.281 us, and no longer.
* The power is averaged over that period, 32 whole clocks.
* Hold the step to 1.5 ns. With 5 ns, and with 2 ns on the present core, ngspice stopped with 'timestep too small'
* inside a clock edge of the routed logic at tt (design notes).
.control
save v(out) v(xdut.xcore.vcm) i(vsupply)
tran 5n 2.29u 0 1.5n
let out = v(out)
let vcm = v(xdut.xcore.vcm)
let supply = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata whole_power.txt out vcm supply
.endc
.end
