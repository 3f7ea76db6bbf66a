* Pendith bit switch

.subckt pendith_switch d ctl iout dump vdd vss w=0.3u

* Split ctl into both phases with equal delay, an inverter for one and a pass gate that is always on for the other.
* The stage has one size for every bit, so every flip-flop sees the same load and gives the same edge.
xinvp ctlb ctl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn ctlb ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp ctldelayed vss ctl vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpassn ctldelayed vdd ctl vss sg13_lv_nmos w=1u l=0.13u ng=1

* Buffer each phase with a stage scaled with the switch, so the split stage drives no more than its own size at bit 7.
* The on gate takes the pass gate's phase, the earlier of the two.
xbufonp gonb ctldelayed vdd vdd sg13_lv_pmos w={0.3u+w/18} l=0.13u ng=1
xbufonn gonb ctldelayed vss vss sg13_lv_nmos w={0.15u+w/36} l=0.13u ng=1
xbufoffp goffb ctlb vdd vdd sg13_lv_pmos w={0.3u+w/18} l=0.13u ng=1
xbufoffn goffb ctlb vss vss sg13_lv_nmos w={0.15u+w/36} l=0.13u ng=1

* Drive the gates with a strong pull-up and a pull-down about a third as strong, so the rising gate leads and both gates are high at the crossing.
* Scale the driver with the switch, so every bit turns on at the same time.
* Keep the pull-down short. A 1 um long one held the falling gate of bit 7 near vdd until the rising gate reached the top of its tail, which made bit 7 late at the slow corner.
xdrvonp gon gonb vdd vdd sg13_lv_pmos w={0.5u+w/4} l=0.13u ng=1
xdrvonn gon gonb vss vss sg13_lv_nmos w={0.15u+w/24} l=0.13u ng=1
xdrvoffp goff goffb vdd vdd sg13_lv_pmos w={0.5u+w/4} l=0.13u ng=1
xdrvoffn goff goffb vss vss sg13_lv_nmos w={0.15u+w/24} l=0.13u ng=1

* Steer the bit current to iout or to the dump node.
xon iout gon d vss sg13_lv_nmos w={w} l=0.13u ng=1
xoff dump goff d vss sg13_lv_nmos w={w} l=0.13u ng=1

.ends pendith_switch
