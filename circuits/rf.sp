* Pendith TIA feedback resistor

* a goes to vtia, b to the summing node iout, vss is the substrate under the strip.
.subckt pendith_rf a b vss
* One 2 um strip of 4.4 squares. Each head adds about 17.5 ohm, so 1.18 kohm at tt.
* A single body keeps only two heads, whose resistance has no corner spread and its own
* temperature coefficient in the kit, so Rf follows the sheet resistance the gain budget assumes.
xbody a b vss rppd w=2u l=8.83u b=0
.ends pendith_rf
