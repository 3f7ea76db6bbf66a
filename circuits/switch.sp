* Pendith bit switch

.subckt pendith_switch d ctl iout dump vdd vss w=0.3u

* Split ctl into both phases with equal delay, an inverter for one and a pass gate that is always on for the other.
xinvp ctlb ctl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn ctlb ctl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpassp ctldelayed vss ctl vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpassn ctldelayed vdd ctl vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Drive the gates with a strong pull-up and a weak, long pull-down, so the rising gate leads and both gates are high at the crossing.
* Scale the driver with the switch, so every bit turns on at the same time.
xdrvonp gon ctlb vdd vdd sg13_lv_pmos w={0.5u+w/6} l=0.13u ng=1
xdrvonn gon ctlb vss vss sg13_lv_nmos w={0.15u+w/96} l=1u ng=1
xdrvoffp goff ctldelayed vdd vdd sg13_lv_pmos w={0.5u+w/6} l=0.13u ng=1
xdrvoffn goff ctldelayed vss vss sg13_lv_nmos w={0.15u+w/96} l=1u ng=1

* Steer the bit current to iout or to the dump node.
xon iout gon d vss sg13_lv_nmos w={w} l=0.13u ng=1
xoff dump goff d vss sg13_lv_nmos w={w} l=0.13u ng=1

.ends pendith_switch
