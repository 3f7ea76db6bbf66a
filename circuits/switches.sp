* Pendith switch pairs and drivers

* Each bit steers its current to iout or to the dump node. Its driver splits ctl into both
* phases with equal delay, an inverter for one and a pass gate that is always on for the other,
* at one size for every bit, so every flip-flop sees the same load. A buffer and a driver
* follow on each phase, sized from the switch width w as 0.3u + w/18 and 0.15u + w/36
* (buffer) and 0.5u + w/4 and 0.15u + w/24 (driver), rounded to 10 nm. The driver's
* pull-down is about a third as strong as its pull-up, so the rising gate leads and both
* gates are high at the crossing. The pull-down stays short: a 1 um long one held the
* falling gate of bit 7 near vdd and made bit 7 late at the slow corner.
* Wide devices are split into fingers of at most 2.4 um (NMOS) and 2.65 um (PMOS).

.subckt pendith_steer0 d ctl iout dump vdd vss
* Split ctl into both phases
xinvp ctlb ctl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn ctlb ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp ctldelayed vss ctl vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpassn ctldelayed vdd ctl vss sg13_lv_nmos w=1u l=0.13u ng=1
* Buffer each phase, the on gate taking the pass gate's earlier phase
xbufonp gonb ctldelayed vdd vdd sg13_lv_pmos w=0.32u l=0.13u ng=1
xbufonn gonb ctldelayed vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
xbufoffp goffb ctlb vdd vdd sg13_lv_pmos w=0.32u l=0.13u ng=1
xbufoffn goffb ctlb vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
* Drive the switch gates
xdrvonp gon gonb vdd vdd sg13_lv_pmos w=0.58u l=0.13u ng=1
xdrvonn gon gonb vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
xdrvoffp goff goffb vdd vdd sg13_lv_pmos w=0.58u l=0.13u ng=1
xdrvoffn goff goffb vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
* Steer the bit current
xon iout gon d vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xoff dump goff d vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends pendith_steer0

.subckt pendith_steer1 d ctl iout dump vdd vss
xinvp ctlb ctl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn ctlb ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp ctldelayed vss ctl vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpassn ctldelayed vdd ctl vss sg13_lv_nmos w=1u l=0.13u ng=1
xbufonp gonb ctldelayed vdd vdd sg13_lv_pmos w=0.33u l=0.13u ng=1
xbufonn gonb ctldelayed vss vss sg13_lv_nmos w=0.17u l=0.13u ng=1
xbufoffp goffb ctlb vdd vdd sg13_lv_pmos w=0.33u l=0.13u ng=1
xbufoffn goffb ctlb vss vss sg13_lv_nmos w=0.17u l=0.13u ng=1
xdrvonp gon gonb vdd vdd sg13_lv_pmos w=0.65u l=0.13u ng=1
xdrvonn gon gonb vss vss sg13_lv_nmos w=0.18u l=0.13u ng=1
xdrvoffp goff goffb vdd vdd sg13_lv_pmos w=0.65u l=0.13u ng=1
xdrvoffn goff goffb vss vss sg13_lv_nmos w=0.18u l=0.13u ng=1
xon iout gon d vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xoff dump goff d vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends pendith_steer1

.subckt pendith_steer2 d ctl iout dump vdd vss
xinvp ctlb ctl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn ctlb ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp ctldelayed vss ctl vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpassn ctldelayed vdd ctl vss sg13_lv_nmos w=1u l=0.13u ng=1
xbufonp gonb ctldelayed vdd vdd sg13_lv_pmos w=0.37u l=0.13u ng=1
xbufonn gonb ctldelayed vss vss sg13_lv_nmos w=0.18u l=0.13u ng=1
xbufoffp goffb ctlb vdd vdd sg13_lv_pmos w=0.37u l=0.13u ng=1
xbufoffn goffb ctlb vss vss sg13_lv_nmos w=0.18u l=0.13u ng=1
xdrvonp gon gonb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xdrvonn gon gonb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xdrvoffp goff goffb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xdrvoffn goff goffb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xon iout gon d vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xoff dump goff d vss sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends pendith_steer2

.subckt pendith_steer3 d ctl iout dump vdd vss
xinvp ctlb ctl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn ctlb ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp ctldelayed vss ctl vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpassn ctldelayed vdd ctl vss sg13_lv_nmos w=1u l=0.13u ng=1
xbufonp gonb ctldelayed vdd vdd sg13_lv_pmos w=0.43u l=0.13u ng=1
xbufonn gonb ctldelayed vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1
xbufoffp goffb ctlb vdd vdd sg13_lv_pmos w=0.43u l=0.13u ng=1
xbufoffn goffb ctlb vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1
xdrvonp gon gonb vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xdrvonn gon gonb vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xdrvoffp goff goffb vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1
xdrvoffn goff goffb vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1
xon iout gon d vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xoff dump goff d vss sg13_lv_nmos w=2.4u l=0.13u ng=1
.ends pendith_steer3

.subckt pendith_steer4 d ctl iout dump vdd vss
xinvp ctlb ctl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn ctlb ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp ctldelayed vss ctl vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpassn ctldelayed vdd ctl vss sg13_lv_nmos w=1u l=0.13u ng=1
xbufonp gonb ctldelayed vdd vdd sg13_lv_pmos w=0.57u l=0.13u ng=1
xbufonn gonb ctldelayed vss vss sg13_lv_nmos w=0.28u l=0.13u ng=1
xbufoffp goffb ctlb vdd vdd sg13_lv_pmos w=0.57u l=0.13u ng=1
xbufoffn goffb ctlb vss vss sg13_lv_nmos w=0.28u l=0.13u ng=1
xdrvonp gon gonb vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1
xdrvonn gon gonb vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1
xdrvoffp goff goffb vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1
xdrvoffn goff goffb vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1
xon iout gon d vss sg13_lv_nmos w=4.8u l=0.13u ng=2
xoff dump goff d vss sg13_lv_nmos w=4.8u l=0.13u ng=2
.ends pendith_steer4

.subckt pendith_steer5 d ctl iout dump vdd vss
xinvp ctlb ctl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn ctlb ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp ctldelayed vss ctl vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpassn ctldelayed vdd ctl vss sg13_lv_nmos w=1u l=0.13u ng=1
xbufonp gonb ctldelayed vdd vdd sg13_lv_pmos w=0.83u l=0.13u ng=1
xbufonn gonb ctldelayed vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xbufoffp goffb ctlb vdd vdd sg13_lv_pmos w=0.83u l=0.13u ng=1
xbufoffn goffb ctlb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xdrvonp gon gonb vdd vdd sg13_lv_pmos w=2.9u l=0.13u ng=2
xdrvonn gon gonb vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1
xdrvoffp goff goffb vdd vdd sg13_lv_pmos w=2.9u l=0.13u ng=2
xdrvoffn goff goffb vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1
xon iout gon d vss sg13_lv_nmos w=9.6u l=0.13u ng=4
xoff dump goff d vss sg13_lv_nmos w=9.6u l=0.13u ng=4
.ends pendith_steer5

.subckt pendith_steer6 d ctl iout dump vdd vss
xinvp ctlb ctl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn ctlb ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp ctldelayed vss ctl vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpassn ctldelayed vdd ctl vss sg13_lv_nmos w=1u l=0.13u ng=1
xbufonp gonb ctldelayed vdd vdd sg13_lv_pmos w=1.37u l=0.13u ng=1
xbufonn gonb ctldelayed vss vss sg13_lv_nmos w=0.68u l=0.13u ng=1
xbufoffp goffb ctlb vdd vdd sg13_lv_pmos w=1.37u l=0.13u ng=1
xbufoffn goffb ctlb vss vss sg13_lv_nmos w=0.68u l=0.13u ng=1
xdrvonp gon gonb vdd vdd sg13_lv_pmos w=5.3u l=0.13u ng=2
xdrvonn gon gonb vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1
xdrvoffp goff goffb vdd vdd sg13_lv_pmos w=5.3u l=0.13u ng=2
xdrvoffn goff goffb vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1
xon iout gon d vss sg13_lv_nmos w=19.2u l=0.13u ng=8
xoff dump goff d vss sg13_lv_nmos w=19.2u l=0.13u ng=8
.ends pendith_steer6

.subckt pendith_steer7 d ctl iout dump vdd vss
xinvp ctlb ctl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn ctlb ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp ctldelayed vss ctl vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpassn ctldelayed vdd ctl vss sg13_lv_nmos w=1u l=0.13u ng=1
xbufonp gonb ctldelayed vdd vdd sg13_lv_pmos w=2.43u l=0.13u ng=1
xbufonn gonb ctldelayed vss vss sg13_lv_nmos w=1.22u l=0.13u ng=1
xbufoffp goffb ctlb vdd vdd sg13_lv_pmos w=2.43u l=0.13u ng=1
xbufoffn goffb ctlb vss vss sg13_lv_nmos w=1.22u l=0.13u ng=1
xdrvonp gon gonb vdd vdd sg13_lv_pmos w=10.1u l=0.13u ng=4
xdrvonn gon gonb vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1
xdrvoffp goff goffb vdd vdd sg13_lv_pmos w=10.1u l=0.13u ng=4
xdrvoffn goff goffb vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1
xon iout gon d vss sg13_lv_nmos w=38.4u l=0.13u ng=16
xoff dump goff d vss sg13_lv_nmos w=38.4u l=0.13u ng=16
.ends pendith_steer7

.subckt pendith_switches da0 da1 da2 da3 da4 da5 da6 da7 db0 db1 db2 db3 db4 db5 db6 db7
+ a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iout dump vdd vss
xa0 da0 a0 iout dump vdd vss pendith_steer0
xa1 da1 a1 iout dump vdd vss pendith_steer1
xa2 da2 a2 iout dump vdd vss pendith_steer2
xa3 da3 a3 iout dump vdd vss pendith_steer3
xa4 da4 a4 iout dump vdd vss pendith_steer4
xa5 da5 a5 iout dump vdd vss pendith_steer5
xa6 da6 a6 iout dump vdd vss pendith_steer6
xa7 da7 a7 iout dump vdd vss pendith_steer7
xb0 db0 b0 iout dump vdd vss pendith_steer0
xb1 db1 b1 iout dump vdd vss pendith_steer1
xb2 db2 b2 iout dump vdd vss pendith_steer2
xb3 db3 b3 iout dump vdd vss pendith_steer3
xb4 db4 b4 iout dump vdd vss pendith_steer4
xb5 db5 b5 iout dump vdd vss pendith_steer5
xb6 db6 b6 iout dump vdd vss pendith_steer6
xb7 db7 b7 iout dump vdd vss pendith_steer7
.ends pendith_switches
