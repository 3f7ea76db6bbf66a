Pendith Rf resistance at midscale current

.include ../circuits/rf.sp

vsupply vdd 0 {vdd}

* Hold b at the summing node level and push the midscale current (256 units) in at a.
vhold b 0 {0.46*vdd}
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
.endc

.end
