Design review
=============

The plan of Pendith was reviewed before design work began, by reading and hand calculation with short numerical models of the split, the channels and the filter. A second review of the plan later added the case R6. The dump node follower that fixes it changes the architecture, and its stability at both ends of the code range is covered by its own row. The first landing was then reviewed with the waveforms of one CI run, which added the cases R7 to R10 and m9 to m13. The table keeps each finding, its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - R1
     - The row thd_gain holds every one of 20 seeds to a 6 dB gain, while seeds near the quantization floor of the test tone gain less. The specification holds the bar on the seed worst without dither.
     - Serious
     - The locked row keeps its bar and stays pending with a reason that starts with 'tool:'. A short project check reads each seed's thd_plain and thd_gain from the sign-off tables and judges the seed worst without dither at each corner.
     - The model bench at every corner and seed, and ``make thd-gain`` (scripts/thd_gain.py, with tests/test_thd_gain.py), which CI runs after sign-off
   * - R2
     - Once the array is drawn, a fault planted in the array schematic reaches LVS only and moves no figure of the model.
     - Serious
     - The circuit fault that must move the model crosses channel A's bit lines 6 and 7 in ``pendith_dac``, which is never drawn.
     - The fault entry dac_bitlines_crossed, whose patch crosses a6 and a7 on to each other's bit lines, so the model's THD rises far above the limit
   * - R3
     - Moving one unit out of its common-centroid place keeps every connection, so LVS still matches.
     - Serious
     - The layout fault straps one unit's drain to the neighbouring bit line.
     - The fault entry of signoff/pendith_array.toml, whose patch straps a bit-7 unit of channel A on to the db7 line, so LVS reports da7 and db7 shorted
   * - R4
     - One compensation for both loops leaves the TIA loop with so much margin that a shorted nulling resistor is not seen, and can cost the TIA loop at code 510.
     - Serious
     - The Miller capacitor and nulling resistor are instance parameters of ``pendith_opamp``, set for each loop. tia_ac runs at codes 0 and 510 and reports the worse. filter_ac carries the rated load.
     - tia_ac and filter_ac at every corner, and the fault entry filter_nulling_short, which fails pm_filter at each corner (48.7, 51.4 and 46.9 degrees at tt, slow and fast)
   * - R5
     - The CI time was underestimated, mainly the filter settling of the tone bench and the device count of the midscale bench.
     - Serious
     - The tone bench runs the logic in d_cosim, both whole-circuit benches allow 45 minutes, and faults are aimed at short rows.
     - The measured CI wall time in the README: 45.9 minutes on 8 cores, set by whole_mid, which runs past its 45 minutes at every corner and stays open
   * - R6
     - The plan checks the model against the transistors with dither off. With dither on, every bit that turns on moves the charge of its common node, which sits 0.2 V higher while the bit is steered to a dump node at vdd, out of the summing node. The mean output then moves with the dither in a way that the model does not carry.
     - Serious
     - The dump node is held at vcm by a follower (``pendith_dump``), so the common node sits at the same voltage in both switch states. Its loop has its own phase margin row.
     - dither_charge at codes 128, 256 and 383 (``make dither``, outside CI), dump_ac, and agreement with the dither off. The design notes give the bound on the dithered mean (section "Agreement with the dither running").
   * - R7
     - The midscale bench needed reltol 1e-5 to pass the clock edges with the logic on transistors, and then finished inside its 45-minute guard on one machine and not on another, so CI's verdict depended on the machine.
     - Serious
     - The IP's clock enters through a tree of kit buffers, the bench puts a wire load on the clock pin, and whole_mid runs at the ordinary tolerances from its operating point in reset with a one-period record. The logic resets its phase two steps ahead of its zero, so the dither starts at the fifth edge.
     - whole_mid at every corner (rows residual and power). Its CPU time is in the README.
   * - R8
     - The tone's THD moved with the position of its window, because the step from code 0 was still decaying in it.
     - Serious
     - The operating point is the reset code, and the record is sized by the THD on the window one dither period earlier.
     - whole_tone at every corner, with the project row tone_settled (at most 0.5 dB)
   * - R9
     - CI did not fit a machine of 2 cores and 120 minutes.
     - Serious
     - The two configurations run side by side, dither_charge is a make target whose figures are recorded, each whole-circuit bench keeps to the record that it needs, whole_tone runs with a charge tolerance of 1 pC and KLU, and tia_ac starts from a nodeset of the dump node.
     - The CI time table in the README
   * - R10
     - The logic's SPICE netlist carried no wire loads.
     - Minor
     - The logic in the transistor benches is the flow's routed netlist, and each of its nets carries the capacitance that OpenROAD extracts from the routed layout, marked as such in the generated file.
     - tests/test_logic_netlist.py, and every bench with the logic on transistors
   * - m1
     - The test tone alone has a quantization floor near -73.5 dBc at the filter output, not -78 dBc.
     - Minor
     - The model's long records add a TPDF dither of 1 LSB to the tone. The transistor runs keep the plain tone.
     - The model bench, whose tone stays inside codes 128 to 383
   * - m2
     - A code register that resets to 0 sends a = b = 0 at the first edge after release.
     - Minor
     - Reset loads x = 256 and a = b = 128, and whole_mid starts at that state.
     - logic_tb (reset from time zero, release, and a reset pulse between clock edges, on the RTL and the routed netlist)
   * - m3
     - At code 511, b computed from the clamped a wraps to 0.
     - Minor
     - b is taken from the unclamped a, then both are clamped.
     - logic_tb (code 511 at every phase with dither on and off)
   * - m4
     - Code 127 fits at every phase yet was to be flagged, and the clamp at 511 with dither off was silent.
     - Minor
     - ovr is asserted whenever a clamp acts.
     - logic_tb (ovr checked at every code and phase)
   * - m5
     - The follower's gain error and the TIA's code-dependent offset were missing from the model.
     - Minor
     - The block runs fit the filter's DC gain and offset and the TIA's transfer with a quadratic.
     - agreement at every corner
   * - m6
     - a0..a7 named both the array drains and the logic outputs.
     - Minor
     - The array's ports are da0..da7 and db0..db7.
     - The schematics
   * - m7
     - With mismatch the static residual reaches 0.9 LSB before the filter and 0.16 LSB after it at the fast corner.
     - Minor
     - Budget corrected. The model bench prints each seed's residual.
     - The model bench's residual_lsb record at every corner and seed
   * - m8
     - The CPU time a clock was measured without the array.
     - Minor
     - About 10 s a clock is budgeted with it.
     - The CPU times in the README

   * - m9
     - array_dc holds the summing node at exactly 0.46 x vdd, while the TIA holds it 1.6 to 1.9 mV lower.
     - Minor
     - The model's block runs take the bit currents at the TIA's own level.
     - The model bench, and agreement at every corner
   * - m10
     - LVS merges parallel devices and allows 1 % in size, so a unit moved between the two bit-7 lines matches.
     - Minor
     - The layout fault shorts two bit lines.
     - The fault entry of signoff/pendith_array.toml
   * - m11
     - switch_tran drives a stand-in for the array, so it cannot see the drawn bit lines.
     - Minor
     - dac_skew measures the skew through pendith_dac with the extracted array.
     - dac_skew (0.33 ns at tt, over its 0.2 ns budget, open in signoff/pending)
   * - m12
     - One hand clock buffer on 36 flip-flops breaks the kit's fan-out limit of 8, which the flow's clock tree obeys.
     - Minor
     - The flow's own clock tree, built with clusters of at most eight flip-flops, is part of the routed netlist in the transistor benches.
     - logic_flow, whole_mid
   * - m13
     - The agreement codes miss the lower dithered end 127, and the model's tone with its TPDF dither reaches code 384.
     - Minor
     - The agreement codes run from 127 to 383, and the model's input stays inside 127 to 383.
     - The model and agreement benches

Loop margins
------------

The margins that R4 asks for, from the schematic, each by ``signoff sim signoff/pendith.toml BENCH --corner CORNER``. tia_ac and dump_ac report the worse of codes 0 and 510. The pm_tia figures are those after the TIA's output stage was resized (design notes, section "Dithered THD held up by the TIA's bend").

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - tt
     - slow
     - fast
   * - pm_tia (deg)
     - tia_ac
     - 68.4
     - 73.3
     - 65.0
   * - pm_filter (deg)
     - filter_ac
     - 68.7
     - 74.3
     - 62.8
   * - f3db (kHz)
     - filter_ac
     - 148.2
     - 123.7
     - 179.7
   * - pm_dump (deg)
     - dump_ac
     - 72.7
     - 76.8
     - 67.9

With the filter's nulling resistor shorted (the patch of the fault entry filter_nulling_short, applied to a copy), filter_ac read 48.7, 51.4 and 46.9 degrees at tt, slow and fast, each by ``signoff sim signoff/pendith.toml filter_ac --corner CORNER`` in that copy.
