Pendith Rf resistance and capacitance

.include ../circuits/rf.sp

vsupply vdd 0 {vdd}

* Hold b at the summing node level and push the midscale current (256 units) in at a.
* The AC drive on b moves both ends together, because a is fed from a current source,
* so the AC current into b is that of Rf's whole capacitance to the substrate.
vhold b 0 dc {0.46*vdd} ac 1
isource 0 a 128u
xrf a b 0 pendith_rf

* Bias a kit strip of the size the gain budget assumes (2 x 8.83 um, 1.18 kohm at tt) alike.
vbudget budget_b 0 {0.46*vdd}
ibudget 0 budget_a 128u
xbudget budget_a budget_b 0 rppd w=2u l=8.83u b=0

.control
op
let rf_ohm = (v(a) - v(b)) / 128u
let budget_ohm = (v(budget_a) - v(budget_b)) / 128u
let rf_error_pct = 100 * (rf_ohm / budget_ohm - 1)
print rf_ohm budget_ohm rf_error_pct

* take the capacitance at 1 MHz
ac lin 1 1meg 1meg
let rf_cap_ff = -imag(vhold#branch) / (2 * pi * 1e6) * 1e15
print rf_cap_ff
.endc

.end
