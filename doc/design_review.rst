Design review
=============

The plan of Pendith was reviewed before design work began, by reading and hand calculation with short numerical models of the split, the channels and the filter. A second review of the plan later added the case R6. The dump node follower that fixes it changes the architecture, and its stability at both ends of the code range is covered by its own row. The table keeps each finding, its fix and the run that covers it. A covering run marked *not built yet* does not exist in the project today, and its row stands in ``signoff/pending``.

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
     - The model bench and that check (not built yet)
   * - R2
     - Once the array is drawn, a fault planted in the array schematic reaches LVS only and moves no figure of the model.
     - Serious
     - The circuit fault that must move the model crosses channel A's bit lines 6 and 7 in ``pendith_dac``, which is never drawn.
     - A fault entry on the thd row (not built yet)
   * - R3
     - Moving one unit out of its common-centroid place keeps every connection, so LVS still matches.
     - Serious
     - The layout fault straps one unit's drain to the neighbouring bit line.
     - A fault entry on the array's LVS (not built yet)
   * - R4
     - One compensation for both loops leaves the TIA loop with so much margin that a shorted nulling resistor is not seen, and can cost the TIA loop at code 510.
     - Serious
     - The Miller capacitor and nulling resistor are instance parameters of ``pendith_opamp``, set for each loop. tia_ac runs at codes 0 and 510 and reports the worse. filter_ac carries the rated load.
     - tia_ac and filter_ac at every corner. The fault on the filter's nulling resistor is not built yet.
   * - R5
     - The CI time was underestimated, mainly the filter settling of the tone bench and the device count of the midscale bench.
     - Serious
     - The tone bench runs the logic in d_cosim, both whole-circuit benches allow 45 minutes, and faults are aimed at short rows.
     - The measured CI wall time in the README: 45.9 minutes on 8 cores, set by whole_mid, which runs past its 45 minutes at every corner and stays open
   * - R6
     - The plan checks the model against the transistors with dither off. With dither on, every bit that turns on moves the charge of its common node, which sits 0.2 V higher while the bit is steered to a dump node at vdd, out of the summing node. The mean output then moves with the dither in a way that the model does not carry.
     - Serious
     - The dump node is held at vcm by a follower (``pendith_dump``), so the common node sits at the same voltage in both switch states. Its loop has its own phase margin row.
     - dither_charge at codes 128, 256 and 383 (typical corner), dump_ac. The dithered agreement run is not built yet.
   * - m1
     - The test tone alone has a quantization floor near -73.5 dBc at the filter output, not -78 dBc.
     - Minor
     - The model's long records add a TPDF dither of 1 LSB to the tone. The transistor runs keep the plain tone.
     - The model bench (not built yet)
   * - m2
     - A code register that resets to 0 sends a = b = 0 at the first edge after release.
     - Minor
     - Reset loads x = 256 and a = b = 128. whole_mid measures from 3 us after release.
     - RTL. The logic_tb case is not built yet.
   * - m3
     - At code 511, b computed from the clamped a wraps to 0.
     - Minor
     - b is taken from the unclamped a, then both are clamped.
     - RTL. The logic_tb case is not built yet.
   * - m4
     - Code 127 fits at every phase yet was to be flagged, and the clamp at 511 with dither off was silent.
     - Minor
     - ovr is asserted whenever a clamp acts.
     - RTL. The logic_tb case is not built yet.
   * - m5
     - The follower's gain error and the TIA's code-dependent offset were missing from the model.
     - Minor
     - The block runs fit the filter's DC gain and offset and the TIA's transfer with a quadratic.
     - agreement (not built yet)
   * - m6
     - a0..a7 named both the array drains and the logic outputs.
     - Minor
     - The array's ports are da0..da7 and db0..db7.
     - The schematics
   * - m7
     - With mismatch the static residual reaches 0.9 LSB before the filter and 0.16 LSB after it at the fast corner.
     - Minor
     - Budget corrected. The model bench prints each seed's residual.
     - The model bench (not built yet)
   * - m8
     - The CPU time a clock was measured without the array.
     - Minor
     - About 10 s a clock is budgeted with it.
     - The CPU times in the README

Loop margins
------------

The margins that R4 asks for, from the schematic, each by ``signoff sim signoff/pendith.toml BENCH --corner CORNER``. tia_ac and dump_ac report the worse of codes 0 and 510.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - tt
     - slow
     - fast
   * - pm_tia (deg)
     - tia_ac
     - 67.4
     - 71.2
     - 63.4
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

With the filter's nulling resistor shorted, filter_ac read 48.7 degrees at the typical corner, in a run made while the resistor was still 2.7 kohm. That planted fault is not a fault entry yet, and it has not been run at the slow and fast corners.
