Design review
=============

The plan of Pendith was reviewed before design work began, by reading and hand calculation with short numerical models of the split, the channels and the filter. A second review of the plan later added the case R6. The dump node follower that fixes it changes the architecture, and its stability at both ends of the code range is covered by its own row. The first landing was then reviewed with the waveforms of one CI run, which added the cases R7 to R10 and m9 to m13. The built specification was reviewed in turn, with short runs at tt and slow, which added R11 to R17 and m14 to m20. The drawn core was reviewed with one full CI run, which added R18 to R23 and m21 to m27. The table keeps each finding, its fix and the run that covers it.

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
     - Each loop has its own drawn op-amp cell (TIA, filter and dump follower), with its own Miller capacitor and nulling resistor. tia_ac runs at codes 0 and 510 and reports the worse. filter_ac carries the rated load.
     - tia_ac and filter_ac at every corner with the op-amps extracted. The filter op-amp's own configuration plants Rz one track low in its layout script, so that its lower head lands on n1, and catches it in LVS. The former schematic fault, which set rz = 0 on the filter's instance, failed pm_filter at each corner (44.7, 43.3 and 46.7 degrees) and reaches no drawn op-amp any more.
   * - R5
     - The CI time was underestimated, mainly the filter settling of the tone bench and the device count of the midscale bench.
     - Serious
     - The tone bench runs the logic in d_cosim, both whole-circuit benches allow 45 minutes, and faults are aimed at short rows.
     - The measured CI wall time and CPU time of each bench in the README, against the budget of 30 minutes on 8 cores and 180 CPU minutes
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
     - dac_skew at every corner, with the project row bit_skew (see m15)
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
   * - R11
     - The model's filter was linear, while the filter's buffer adds a second harmonic near -74 dBc at 50 kHz that its straight DC line can't show. At tt the model read HD2 -82.0 dBc on the tone bench's stimulus where the transistors read -73.0 dBc, so every THD of the model was about 5 dB optimistic.
     - Serious
     - The buffer's distortion was reduced at its cause (design notes, section "Filter follower out of headroom and its second harmonic"), and the model carries what is left as slope terms of second and third order fitted from a short transistor filter tone run at the same corner and seed (section "Model blind to the filter buffer's distortion").
     - The project row filter_match at every corner (agreement bench), and tests/test_model_agreement.py, which shows that a linear filter fails it
   * - R12
     - The agreement row could not see the model's curvature or dynamics: halving the TIA's quadratic term moved it from 0.028 to 0.066 LSB against 0.25, and no filter f0 or Q moved it.
     - Serious
     - The agreement bench prints the bow, the largest error after the straight line through the errors at both end codes is removed, as the project row bow (at most 0.1 LSB). The dynamic comparison of R11 covers f0, Q and the buffer.
     - The rows bow and filter_match at every corner. The test of a halved quadratic term stays in tests/test_model_agreement.py as an expected failure, because the fitted term bends the output by only about 0.02 LSB, so the bow can't see it halved.
   * - R13
     - LVS merges parallel devices and allows 1 % in size, so an array with one bit-7 unit drawn as a dummy (127 units) or one spare place tied to da7 (129) matches, and its INL (0.781 LSB) passes.
     - Serious
     - The item stands in signoff/pending with a reason that starts with 'tool:', and a project test counts the units on every bit line of the netlist that ``signoff extract`` writes.
     - tests/test_count_units.py in CI (exactly 2^k units a line, 102 dummies with every terminal on vss), which catches the planted patch tests/faults/array_missing_unit.patch
   * - R14
     - The logic's input hold rested on an unstated minimum input delay of 1.0 ns from the clock pin. With 0.1 ns the code paths missed hold by 0.25 ns at slow and 0.07 ns at fast.
     - Serious
     - The inputs are timed from the flip-flop clock pin nearest the clock tree's mean arrival, with a minimum delay of 0.1 ns, so the flow pads the input paths. The datasheet gives the input window at clk and the latency.
     - logic_flow (flow_hold), which also prints the input setup and hold times at the clock pin
   * - R15
     - At code 510, ss and 1.08 V, the filter op-amp's input device left saturation (-2 mV of margin at 0 C, -44 mV at 85 C with wcs passives), and out - vtia moved by 4.8 LSB between codes 256 and 510.
     - Serious
     - The filter op-amp's input pair was given headroom (design notes, section "Filter follower out of headroom and its second harmonic").
     - The project row filter_track (at most 0.5 LSB) of filter_ac at every corner and at the slow crossings
   * - R16
     - The datasheet gave 0.46 x vdd for the output at code 0, where the runs read 1.0 to 1.7 mV above it, and called the midscale drift settling while at slow it still grew at 3 us and was 2.5 times the detrended residual.
     - Serious
     - The agreement bench prints the offset at code 0 and the gain error. whole_mid prints the raw peak to peak beside the detrended one, and a 40 us midscale run with the logic in d_cosim shows where the drift settles.
     - agreement (offset_mv, gain_error_pct), whole_mid (residual_raw_lsb), and ``make drift`` (mid_drift at slow, outside CI, recorded in the README)
   * - R17
     - Stale and missing statements: the CI time of this table, the row dither_shift and the open residual and power in the design notes, a DRC called clean with no word of the rules that it leaves out, and a datasheet without DNL, settling, glitch, input timing, latency, reference current range and compliance, start-up, or a list of what is not characterised.
     - Serious
     - Each statement was corrected or added, with the run that made its figure.
     - The README, the datasheet and the design notes
   * - m14
     - The plain test tone alone gives -73.5 dBc after the filter, so the transistor THD sits near what its stimulus allows.
     - Minor
     - The README and the datasheet say so beside the figure, and the model carries the dithered tone.
     - whole_tone, and the model bench
   * - m15
     - Bit 7 switched 0.33 ns after bit 0 at tt and 0.46 ns at slow, against 0.2 ns. The first crossing of half the bit current was a kick through the gate-drain capacitance, the split stage was one size for every bit, and the long pull-down of the gate driver held the bit-7 crossing late.
     - Minor
     - The switch driver has a buffer stage scaled with the bit and short pull-downs, and both skew benches time each bit at its last crossing of half its current.
     - The project row bit_skew (dac_skew, extracted array and switch block) at every corner, the switch block's own row switches_skew, and switch_tran at the crossings
   * - m16
     - Each row's vss strap of the array is one Metal2 line, with 2.7 mV of drop and a 2.5 % gain error that C-only extraction can't show.
     - Minor
     - Each row's vss track has a 1 um Metal3 strap over it, joined by a 1 um Metal3 strap over every column, and the left vss spine is 2 um wide. The worst drop, estimated by hand from the sheet resistance, is about 0.65 mV.
     - The array's own DRC and LVS, and array_inl on the extracted array (C-only extraction still shows no drop)
   * - m17
     - The op-amp's tail device has 38 mV and the bias cascode 14 mV over Vdsat at slow.
     - Minor
     - The TIA and dump op-amps have an 80 mV tail margin at slow, and the bias cascode 60 mV (2u/0.5u). The filter op-amp's long tail, which its HD2 and tracking need, sits 36 mV below Vdsat at code 0 at slow and stays open.
     - bias_op and an operating point of each op-amp by hand at slow. Open for the filter op-amp's tail
   * - m18
     - Every bench's supply was ideal, and the reference pin's compliance was not stated.
     - Minor
     - whole_tone, mid_drift and startup feed vdd through 1 ohm with 200 pF at the pin. whole_mid stopped at a clock edge in four such variants and keeps an ideal supply, an open item in signoff/pending. iref_range gives the reference pin's voltage and the range of iref over which the full scale tracks it.
     - whole_tone in CI, and iref_range, mid_drift and startup outside CI
   * - m19
     - Tests that didn't test what they said: the descending case of test_thd_gain left the seeds in the same order, a negative-error test had its larger error positive, the sign of thd_gain_db was untested, and the logic test fixed PATH to system folders.
     - Minor
     - Each test was mended.
     - tests/test_thd_gain.py, tests/test_model_records.py, tests/logic/test_logic_tb.py
   * - m20
     - In the array picture the pin labels piled up and bits and channels could not be told apart.
     - Minor
     - The picture colours each unit by its bit, hatches channel B, and labels each line once in a key.
     - ``make layout-picture``, doc/pendith_array.png

   * - R18
     - CI took 65.2 minutes and 320 CPU minutes on a slow day (193 on another), set by whole_mid with the routed logic on transistors at every corner, whole_tone, and the model's planted fault, which reran the model's 60 runs. A CI machine may have 2 cores and 120 minutes.
     - Serious
     - whole_mid runs the routed logic in d_cosim at every corner, through the same 1 ohm and 200 pF supply as whole_tone. The power row's figure comes from whole_power, the whole circuit with the routed logic on transistors at tt alone, over one dither period after the dither starts. The crossed bit lines fail the project row thd_nominal, the model without mismatch, so the fault reruns three runs. The loop and core DC benches solve their operating points by source stepping, and dac_skew and agreement were cut to what they measure.
     - The CI time table in the README, and residual_power (whole_power's own residual at tt) beside whole_mid's residual
   * - R19
     - The TIA op-amp's own row ran the cell as a follower with 2.5 pF and read 4 to 5 degrees above the real TIA loop, so a drawing change could pass the cell and fail pm_tia.
     - Serious
     - opamp_tia_ol breaks the loop at the op-amp output inside the TIA's own network (Rf from out to inn, the summing node's capacitance at inn, the DAC current as a sink at codes 0 and 510, inp at vcm, the filter on out) and judges the worse code. The filter and dump variants' benches carry their real next stage.
     - opamp_tia_pm, opamp_filter_pm and opamp_dump_pm at every corner, each below the loop row that it bounds (pm_tia, pm_filter, pm_dump)
   * - R20
     - The drawn Rf's row compared the C-only extraction with the same kit device, so it read 0.0 by construction and repeated LVS's size check.
     - Serious
     - The row says so beside it, with a hand estimate of the heads' contacts and Metal1 (at most 3.6 ohm, 0.3 % of 1.18 kohm, beyond the 17.5 ohm a head that the kit's model holds). The cell has a row that its drawing can move, rf_cap, its whole extracted capacitance to the substrate against 20 fF, where 100 fF at the summing node costs the TIA loop about half a degree.
     - rf and rf_cap of the Rf configuration at every corner, and its planted strip length slip
   * - R21
     - The datasheet gave the output offset from nominal runs, while the filter op-amp's pair alone spreads its input offset by 0.98 mV sigma over seeds.
     - Serious
     - core_dc takes the core's operating points at codes 0 and 510 on 20 seeds at every corner and prints the offset at code 0 and the gain error. Their mean and 3 sigma are records of the main configuration and figures of the datasheet. The pair stays, because a larger pair costs the filter's HD2.
     - core_dc, rows core_offset_mean, core_offset_3sigma, core_gain_error_mean and core_gain_error_3sigma
   * - R22
     - The dither gain and the least gain over the seeds were given from three different runs in the README, the datasheet and the pending list.
     - Serious for a release
     - Every figure of the README, the datasheet's table of electrical characteristics and signoff/pending comes from one named CI run.
     - The README, the datasheet and signoff/pending
   * - R23
     - whole_tone's third harmonic was the plain rounded test tone's own floor (-73.5 dBc after the filter), so the transistor THD said nothing below that floor.
     - Serious
     - A script rounds each of the table's 320 samples up or down so that its quantization error has no component at harmonics 2 to 5 over the period (floor -121.7 dBc, -131.1 dBc after the filter). whole_tone and the model both play it, with a preamble that puts the filter near its steady state. The plain table's floor stays in the datasheet as what a plain look-up table gives.
     - tests/test_tone_table.py (the plain floor as a known answer, the nulled floor, garbled tables refused), whole_tone at every corner with tone_settled, and the model's nulled figures beside whole_tone's in the README
   * - m21
     - ``make tone`` on a fresh clone ran 19 minutes and then stopped because matplotlib was missing, and CI's pip install failed where Debian's python3 is first on PATH.
     - Minor
     - ``make setup`` (scripts/setup.sh) makes a virtual environment in build/venv with NumPy, pytest and matplotlib, installing python3-venv where it is missing, and CI runs it. The Makefile puts that environment first on PATH, and ``make tone`` checks its imports before the run.
     - .ci/run on a clean clone with an empty HOME
   * - m22
     - dac_skew switched channel A only, and switches_skew loaded the bit lines with typed capacitances.
     - Minor
     - dac_skew switches bits 0 and 7 of both channels and judges the worse. switches_skew loads the bit lines with the extracted array, which its configuration now lists beside the switch block.
     - bit_skew and switches_skew at every corner
   * - m23
     - filter_match compared no harmonic at slow and fast, because none was above -90 dBc there, so the row read 0.
     - Minor
     - The row always compares HD2 and HD3, and any higher harmonic above -90 dBc in either, and fails when HD2 or HD3 is missing.
     - filter_match at every corner, and tests/test_model_agreement.py
   * - m24
     - filter_track ran codes 256 and 510 only, and the filter op-amp's tail sits 36 mV under Vdsat at code 0 at slow.
     - Minor
     - filter_track runs codes 0 to 510. The tail is left as it is, because a wider pair or a shorter tail costs the filter's HD2, and the row's text gives the range where it is back in saturation (from about code 70 at slow).
     - filter_track at every corner
   * - m25
     - The two Rz slips were Metal3 straps across the resistor, a deliberate short, and the TIA pair slip's header did not say what its hunk does.
     - Minor
     - The filter op-amp's slip places Rz one track low, so that its lower head lands on n1. The dump op-amp's slip puts the stack under Cc's bottom plate on the n2 track. The TIA slip's header says that half of the inn device drains into n2.
     - The faults of the three op-amp configurations, each caught by LVS
   * - m26
     - The TIA's output carried up to about 0.55 mA on a 0.3 um Metal2 track, and no current density was checked.
     - Minor
     - The kit allows 0.6 mA on Metal2 at 0.3 um and 2 mA/um above it, and 0.4 mA a via (process specification, section 2.15). The TIA op-amp draws 0.65 mA at code 510 at fast, so every op-amp's output is one 0.9 um Metal2 band, rated 1.8 mA, and the layout script stops if the band falls under 0.65 mA.
     - The op-amp configurations' DRC and LVS, and the layout script's own check
   * - m27
     - The flow's input window read only the first path group, rst_n's removal check, and missed the code paths' hold.
     - Minor
     - The flow times each input over every path group at both corners and writes a table by input, and the datasheet gives the window of each input.
     - logic_flow (input_setup_ns and input_hold_ns, the worst over every input)
   * - m28
     - The datasheet's noise figures came from the earlier filter op-amp and read up to 38 % low.
     - Minor
     - noise_out was rerun on the drawn core, and its figures replace them.
     - noise_out at tt, slow and fast, outside CI
   * - R24
     - The TIA's and dump's input pairs, with 20 um fingers, reached up to 24.2 um from the nearest substrate tie, over the 20 um of latch-up rule LU.b. The kit's deck judges an active area by its nearest part, so the sign-off DRC passed.
     - Serious
     - A ring of substrate tie closes round each of those pairs, contacted along its length.
     - The op-amp configurations' DRC, which covers LU.d1 on the ring but judges LU.b only by whole areas, and a one-off KLayout measurement of each part, outside CI

Loop margins
------------

The margins that R4 asks for, from the CI run of the merged design (schematic with the extracted array). tia_ac and dump_ac report the worse of codes 0 and 510, and filter_ac the worse of codes 256 and 510.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - tt
     - slow
     - fast
   * - pm_tia (deg)
     - tia_ac
     - 68.6
     - 73.6
     - 65.2
   * - pm_filter (deg)
     - filter_ac
     - 73.0
     - 77.0
     - 67.4
   * - f3db (kHz)
     - filter_ac
     - 148.7
     - 123.8
     - 181.1
   * - pm_dump (deg)
     - dump_ac
     - 72.8
     - 76.9
     - 68.0

With the filter's nulling resistor shorted on the schematic, before the op-amps were drawn, filter_ac read 44.7, 43.3 and 46.7 degrees at tt, slow and fast, each by ``signoff sim signoff/pendith.toml filter_ac --corner CORNER`` on a patched copy. The op-amp is now a drawn cell, so that fault is planted in its layout script and caught by the cell's own LVS.
