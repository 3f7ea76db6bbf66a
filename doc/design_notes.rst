Design notes
============

Each entry is a failure met while Pendith was built, with its cause and its fix. Figures come from the schematic on the typical corner unless the entry says otherwise, and each names the bench that gave it. Entries after the drawing of the array say where they used the extracted array.

Unit current above 0.5 uA
-------------------------

The array_dc bench reads a unit current of 0.513 to 0.520 uA at the typical corner, about 4 % above the plan. The reference diode of the bias sits at a drain voltage of vbu (0.34 V), while the array's units sit at the summing node less the switch drop (near 0.54 V), so channel-length modulation raises the unit current. The error is a gain error only and moves no INL figure. No fix was made. The model will take the bit currents from the block runs, so it carries the same gain.

Bit skew over its budget
------------------------

The switch_tran bench shows the bit-7 switch 0.30 ns later than the bit-0 switch at the typical corner (0.39 ns with the dump node at vdd), against a budget of 0.2 ns. The drivers scale with the switch width, but the wire load estimated on the bit-7 line is larger. The skew adds to the glitch at the major carry. It is left open until the array is drawn and the real wire loads are known.

Midscale bench stops at a clock edge
------------------------------------

whole_mid stopped at the typical corner with "timestep too small" at 4.53 us, naming the node iref. The logic on transistors alone (logic_tran) stopped the same way at 0.78 us, naming clk, so the core was not the cause. Every stop fell 0.3 to 0.7 ns into a clock edge, and the node named is only the first one that ngspice checks. Changing the integration method, reltol, gmin, itl4, rshunt, the solver or the tie cell moved the stop in time but did not remove it. With vntol = 1e-7 V and abstol = 1e-13 A, ngspice no longer accepts loosely converged steps inside the flip-flops, and logic_tran ran its whole 2.6 us. logic_tran now sets these two options in its deck, at the cost of about 13 s of CPU a clock for the logic alone. whole_mid still stopped at 1.875 us at the typical corner with them, at the start of a falling clock edge, and with vntol = 1e-8 V and abstol = 1e-14 A as well. A maximum step of 2 ns made it stop at the reset release instead. Only reltol = 1e-5 carried a 2 us run of whole_mid past that edge, at about 27 s of CPU a clock, so the whole 5.3 us (85 clocks) ran past the bench's 45 minutes at every corner. The rows residual and power stayed open until the bench ran in its time, which the sections "Midscale bench stops inside a falling clock edge" and the CI time in the README describe.

Clock read twice in the tone bench
----------------------------------

In the first cut of whole_tone the logic in d_cosim sent unknown outputs after reset release, so every switch read half supply. The adc_bridge on the clock had thresholds at 40 % and 60 % of vdd and reports an unknown level in between, so the flip-flop models saw two rising edges (0 to unknown, unknown to 1) on each clock edge. The bridges now sense at one threshold, half the supply.

Mean output moves with the dither
---------------------------------

A bit that was steered to a dump node at vdd held its common node near 0.75 V, and near 0.54 V when steered to the summing node. At each turn-on the unit sources discharged the common node, so less current was drawn from the summing node for a moment and the TIA output fell. The charge was not returned at turn-off, because the dump side recharged the node. The dither_charge bench (typical corner, schematic) measured the mean TIA output with dither on against dither off:

.. list-table::
   :header-rows: 1

   * - Code
     - Dump node at vdd
     - Dump node held at vcm (10 pF hold capacitor)
   * - 128
     - -1.39 LSB
     - 0.079 LSB
   * - 256
     - -1.46 LSB
     - 0.034 LSB
   * - 383
     - -1.02 LSB
     - 0.008 LSB

The shift is not the same at every code, so it also bent the transfer: whole_tone read -56.1 dBc at the typical corner with the second harmonic at -56.5 dBc, while the static transfer of the core (operating points at nine codes from 128 to 383, run by hand outside the benches) predicts a second harmonic near -68 dBc. The fix is a follower (``pendith_dump``, a third instance of ``pendith_opamp`` with a hold capacitor on its output) that holds the dump node at vcm, so the common node sits within a few millivolts of the same voltage in both switch states (switch_tran). With it, whole_tone reads -64.3 dBc at the typical corner. The follower adds about 70 uA of supply current. Its loop margin is the row pm_dump of the project's configuration, run by dump_ac at codes 0 and 510, and the shift is measured by dither_charge (``make dither``, outside CI), with no row. With the final 5 pF hold capacitor (see below) the CI run read a worst shift of 0.068 LSB at the typical corner.

Follower margin at code 510
---------------------------

With a 10 pF hold capacitor, dump_ac read 62.5 degrees at code 510 against 81.8 degrees at code 0 (typical corner). At code 510 the follower sources almost no current, so its PMOS output stage runs at the 50 uA of the sink alone, and the output pole with 10 pF moved close to the crossover. The hold capacitor is now 5 pF, which gives 72.7 degrees at the typical corner and 67.9 degrees at the fast corner, and still holds the dither shift to 0.068 LSB.

Loop bench printed no margin
----------------------------

The first tia_ac printed "not measured". The deck read ``$voltageplot.tv`` as one variable name, read the supply after the operating-point plot was gone, and compared margins from plots in which the measured values no longer existed. The deck now writes ``{$voltageplot}.tv``, stores the supply and the first margin with ``set``, and picks the worse margin with ``if``. The double-injection formula was checked on a loop of known gain 31.25.

Filter corner below 148 kHz
---------------------------

With C1 = 2 x C2 drawn exactly, filter_ac read 140 kHz at the typical corner. The op-amp's input adds about 0.23 pF at the plus node, in parallel with C2, which lowers the corner and raises Q. C2 is now drawn that much short (56.4 um square) and C1 is 82 um square, which gives 148.2 kHz.

Midscale bench at the ordinary tolerances
-----------------------------------------

whole_mid now starts from its operating point in reset, where the logic holds code 256, releases reset at 0.1 us and runs 3 us, which holds one dither period from 0.5 us after the dither's first step. The logic's phase resets two steps ahead of its zero (phase 6), so the dither starts at the fifth edge after release instead of the nineteenth, while every edge before it leaves a = b = 128.

With the clock entering through a tree of kit buffers (an sg13g2_buf_4 root and five sg13g2_buf_2 leaves of at most eight flip-flops), whole_mid at reltol 1e-4 still stopped with "timestep too small" at 0.594 us at the typical corner and at 0.813 us at the fast corner, each 0.3 ns into a clock edge and at the same instant on a rerun. The bench drove the IP's clock pin from its 50 ohm source with nothing on the pin but the root buffer's gate, a time constant near 0.2 ps, so every edge of the source was a near step on that node. The bench now puts 100 fF on the pin for the wire from the SoC's clock driver. With it the typical corner ran past the failing edge. The deck also sets KLU, which ran a 1.2 us trial 17 % faster than the default solver.

The logic on transistors costs 20 to 30 s of CPU a clock at reltol 1e-4 (180 to 250 timepoints a clock, most in the 2.5 ns after each rising edge), so one settled dither period from reset (48 clocks) takes 20 to 25 minutes of one core a corner. That is over the 10 minutes planned for this bench.

Midscale residual read the settling of the mean
-----------------------------------------------

After the dither starts, the mean output keeps moving through the filter for several microseconds. At the slow corner, 2 us after the start, it was still falling 35 uV a microsecond, which was two thirds of the peak-to-peak figure (0.095 LSB raw against 0.036 LSB without the drift). The measurement now removes the straight line between the window's ends, which lie one dither period apart, so the line carries the drift alone, and it prints that drift as drift_lsb.

Tone THD moved with its window
------------------------------

whole_tone started from code 0 at its operating point and then ran the tone, and the filter had not settled inside the window (-64.3, -60.5 and -57.1 dBc on the last period and on the periods ending 2 us and 4 us earlier at the typical corner). The d_cosim wrapper now sends bit 7 of each channel inverted, and bridges with swapped levels restore it, so the operating point is the reset code a = b = 128 and only the tone's own start remains. That start leaves a transient near 50 LSB, which decays with the filter's poles (1.5 us at tt, 1.8 us at slow). A soft start of the tone's amplitude, tried on a model of the filter, settled no sooner. The record is 34.4 us, sized so that the THD of the window one dither period earlier reads within 0.5 dB (the project row tone_settled). On a 36.4 us record the shift read 0.038 dB at tt and 0.155 dB at slow, and the slow corner's THD read -66.2 dBc settled, against -62.0 dBc from the unsettled window of the first cut.

Unit array drawn
----------------

The array is drawn by ``scripts/layout/array.py`` (``make layout``) as 32 x 16 units of sg13_lv_nmos (w = 1.5 um, l = 12 um) inside a ring of 100 dummies, with the two spare places drawn as dummies too. Channels A and B sit on opposite squares of a checkerboard, and every bit from bit 1 up is built from point-symmetric pairs, so its centroid is at the centre of the array. Bit 0 is half a pitch off the centre in x and y. Each bit line runs on Metal2 tracks joined by one Metal3 spine, and the gates share a vbu mesh. The array measures 487.10 x 237.88 um. signoff/pendith_array.toml signs it off on its own (DRC, LVS, capacitance extraction and the INL of its extracted bit currents over 20 seeds). The sign-off DRC runs the kit's KLayout deck without its antenna rules, and without density rules on a cell that is not marked as a finished tile, so neither is checked on the array, and signoff/pendith.toml simulates it extracted in every bench that contains it.

The first placement ran a serpentine through the half array, 16 places a row for each channel. Because 16 is a power of two, every unit of bit 4 landed in the four middle columns and bits 1 to 3 at the edges. Against a bowl-shaped gradient those bits sat up to 0.35 (bit 4) and 0.64 (bit 3) of the gradient away from the array's mean. The units now follow a Hilbert curve, which keeps every bit from bit 4 up within 0.04.

DRC first reported M3.d (minimum area) and Pin.f_M3. The spines of da0 and db0 reach one track each, so each was a single via pad, and the pin box stuck out of it. Every spine now runs 0.6 um past its end tracks.

The first run of the array's own INL bench (array_inl) failed on all 20 seeds with "full-scale current is not positive", because the current through a voltage source is positive into its + node. The deck now takes the negative.

Bit skew through the DAC
------------------------

dac_skew switches bit 0 and then bit 7 of pendith_dac, with the extracted array, from kit buffers, and compares the delay of each bit current. It reads 0.33 ns of skew at the typical corner, 0.46 ns at slow and 0.26 ns at fast, against a budget of 0.2 ns (0.28 ns at tt on the schematic with 20 fF wire loads). The drawn bit lines add only 0.03 to 0.05 ns. Bit 7 settles to half an LSB in 2.8 ns at tt and 3.6 ns at slow. The inverter and pass gate that split ctl in pendith_switch have a fixed size, while the stage behind them scales with the switch. Scaling them with the switch width (1 um + w/6 and 0.5 um + w/12) brought tt and fast to 0.09 and 0.06 ns in a scratch copy, but left slow at 0.45 ns, whose cause is not found. The change was not made then. The section "Bit skew closed in the switch driver" below gives the cause at slow and the fix.

Crossings of the specification's ranges
---------------------------------------

The locked corners pair slow transistors with slow passives and fast transistors with fast passives, each at one supply and one temperature. The crossings set the other ends of the specification's ranges (1.08 to 1.32 V, 0 to 85 C) against them. Each block's shortest testbench is run once at every crossing, outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - rppd, cmim and hbt
   * - slow_cold
     - ss
     - 1.08 V
     - 0 C
     - typical
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - fast_wcs
     - ff
     - 1.08 V
     - 85 C
     - wcs

The locked slow corner is already slow, cold and at 1.08 V, so slow_cold differs from it only in its passives. fast_hot_low is the fast corner at the lowest supply. The two crossings of passives against transistors were placed by a sweep of filter_ac, tia_ac and dump_ac over both ends of the supply and temperature ranges (``--at vdd=1.08,1.32 --at temp=0,85``). Every loop margin at both crossings was lowest at 1.08 V and 85 C, and the op-amps have the least headroom at 1.08 V. With wcs passives, 85 C also gives the lowest filter corner (121.7 kHz against 123.6 kHz at 0 C), because rppd rises with temperature. With bcs passives the highest filter corner falls at 0 C instead (182.8 kHz at 1.32 V against 179.5 kHz at 85 C and 1.08 V). It is still 17 kHz inside the limit, while the filter margin at 85 C (63.3 degrees) is the tighter figure.

You can run every crossing with::

   make crossings

This runs ``signoff sim signoff/crossings/pendith_crossings.toml`` on the benches below at the four crossings, two runs at a time, and leaves its logs under build/signoff. Every figure in the table was made by one bench at one crossing, with the bench of its row and the crossing of its column::

   signoff sim signoff/crossings/pendith_crossings.toml BENCH --corner CROSSING -j 1

The crossings configuration holds the specification's rows pm_tia, pm_filter, f3db and inl, the project's row pm_dump, and its own rows that show each block working. The inl row is the worst of three mismatch seeds. All figures come from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - Unit current
     - bias_op
     - 0.45 to 0.55 uA
     - 0.503
     - 0.512
     - 0.504
     - 0.512
   * - Op-amp bias unit current
     - bias_op
     - 4 to 6 uA
     - 5.27
     - 5.62
     - 5.33
     - 5.62
   * - vcm over vdd
     - bias_op
     - 0.455 to 0.465
     - 0.460
     - 0.460
     - 0.460
     - 0.460
   * - inl, worst of 3 seeds
     - array_dc
     - at most 1.0 LSB
     - 0.282
     - 0.170
     - 0.185
     - 0.170
   * - Skew of bit 7 against bit 0
     - switch_tran
     - at most 0.2 ns
     - 0.454 (missed)
     - 0.308 (missed)
     - 0.448 (missed)
     - 0.308 (missed)
   * - Off current of bit 7
     - switch_tran
     - at most 0.25 uA
     - 3.4e-7
     - 1.6e-5
     - 1.9e-6
     - 1.6e-5
   * - Settling of bit 7 to half an LSB
     - switch_tran
     - recorded
     - 2.95 ns
     - 3.22 ns
     - 3.77 ns
     - 3.22 ns
   * - Gain at 1 Hz
     - opamp_ol
     - at least 50 dB
     - 61.4
     - 59.5
     - 59.2
     - 59.5
   * - Follower output at 300 uA
     - opamp_ol
     - at least 0.61 V
     - 0.817
     - 0.821
     - 0.780
     - 0.821
   * - Unity-gain margin with 10 pF
     - opamp_ol
     - recorded
     - 64.0 deg
     - 56.4 deg
     - 57.5 deg
     - 66.5 deg
   * - pm_tia, worse of codes 0 and 510
     - tia_ac
     - at least 60 deg
     - 67.9
     - 63.2
     - 64.0
     - 69.7
   * - pm_filter
     - filter_ac
     - at least 60 deg
     - 69.3
     - 62.5
     - 63.3
     - 71.9
   * - f3db
     - filter_ac
     - 110 to 200 kHz
     - 148.8
     - 179.4
     - 179.5
     - 121.7
   * - pm_dump, worse of codes 0 and 510
     - dump_ac
     - at least 60 deg
     - 73.4
     - 67.4
     - 67.7
     - 74.1
   * - Channels at the lowest dither phase, and ovr
     - logic_tran
     - a = 64, b = 192, ovr low
     - met
     - stopped at 1.594 us
     - met
     - stopped at 1.594 us

The logic testbench contains no kit resistor or capacitor, so fast_wcs repeats fast_hot_low there, as it does for switch_tran and array_dc.

Every row of the specification holds at every crossing. The least margins are pm_filter at fast_hot_low (62.5 degrees) and f3db at fast_wcs (121.7 kHz). The open-loop margin of opamp_ol falls to 56.4 degrees at fast_hot_low, but no row holds it: that testbench biases one op-amp from a bench current and pairs the dump follower's compensation (3 pF, 2.7 kohm) with the filter's 10 pF load, which no loop of the design does. Each loop measured with its own load and compensation keeps more than 60 degrees.

Logic testbench stops at fast and hot at 1.08 V
-----------------------------------------------

logic_tran stopped at fast_hot_low and at fast_wcs with "timestep too small" at 1.594 us, naming the node clk, at the rising clock edge of the 25th cycle. The testbench drives the clock pins of all 36 flip-flops from its pulse source through 100 ohm, which is the case that stopped whole_mid at a falling edge. With a kit buffer (sg13g2_buf_4) and 20 fF of wire between the source and clk, the same run finished its 2.6 us at fast_hot_low with the right channel codes at every sampled phase, in 707 s of CPU. It also passed at slow_cold and slow_bcs. logic_tran now takes the IP's clock tree (circuits/pendith.sp) in place of that trial buffer, and with it, and its own tightened tolerances, it stopped at 1.969 us at the typical corner. The clock-pin wire load that lets whole_mid pass has not been tried in logic_tran, which has no row, so the logic alone on transistors is not shown working at ff, 1.08 V and 85 C. The item stands in signoff/pending.

With the routed logic and its own clock tree in place of the hand tree, logic_tran finished at the typical corner and at fast_hot_low (12 to 14 minutes each, ``signoff sim`` of the main and the crossings configuration). The channel codes at the sampled edges were right at both, but two rows of the crossings configuration first read 80 and 176 in place of 64 and 192, because their sample still sat where the dither's lowest phase was before the reset phase moved two steps earlier. The sample now sits two clocks later, and at fast_hot_low all three rows are met (64, 192 and no ovr). The item is closed.

Bit skew at the crossings
-------------------------

switch_tran reads 0.45 ns of skew between bit 7 and bit 0 with slow transistors at 1.08 V (slow_cold, slow_bcs) and 0.31 ns with fast ones, against 0.30 ns at the typical corner and a budget of 0.2 ns. Measured in the same deck run by hand, the skew at slow_cold splits into 0.09 ns in the split stage at the switch input, 0.08 ns in the gate driver and 0.28 ns between the gate and the output current (0.06, 0.05 and 0.19 ns at the typical corner). The split stage has the same size for every bit, while the driver behind it scales with the switch. The largest part comes from the bit-7 common node, which carries 128 unit drains and 100 fF of estimated wire. Slow transistors at low supply lengthen all three parts by about half. The skew through pendith_dac with the drawn array is in the section below. It stays an open item.

Follower testbench slow at code 510
-----------------------------------

dump_ac took 1107 s of CPU at slow_cold and 322 s at fast_hot_low, against 14 to 17 s at the other two crossings. Every operating point at code 510 took about 5 minutes of dynamic gmin stepping at slow_cold, both from the code-0 solution and from a cold start, and ended at the expected solution (dump node at 0.498 V). The testbench now sets a nodeset of the dump node at 0.46 x vdd, where the follower holds it at every code. That brought it to about 20 s at slow_cold, with the same margins at all four crossings and at the three locked corners (72.7, 76.8 and 67.9 degrees at tt, slow and fast).

CI over its time budget
-----------------------

One CI run on a clean clone (commit 750401f, 8 cores) took 70.6 minutes and 224.6 CPU minutes, against a budget of 30 minutes and 180 CPU minutes. whole_tone took 38.4 and 38.6 minutes at tt and slow and 68.4 minutes at fast, and whole_mid 19.5 to 21.9 minutes a corner. On a 34.4 us record the tone's window check read 0.011, 0.069 and 0.004 dB at tt, slow and fast, so the slow corner leaves some room to shorten the record, but the tone's start transient (near 50 LSB, decaying with a time constant of 1.8 us at slow) keeps it above 30 us. tia_ac also spent 4.1 minutes at the fast corner, against 0.5 minutes elsewhere.

Cause. Shortened copies of the benches were profiled by hand with ngspice's ``rusage all``, outside CI (the copies were not kept). About 90 % of each run goes into loading the matrix, that is into evaluating the PSP103 transistors through OSDI. The extracted array (510 units and 102 dummies) costs about 13 % more than its schematic, so the array is not the cost. In whole_tone the step is held short by the charge tolerance (chgtol, 10 fC by default) on the small nodes of the switches and buffers: a maximum step of 10 or 20 ns in place of 5 ns, trtol = 20, abstol, itl4, 1 ns bridge edges, trapezoidal integration and KLU each left the count of iterations within 5 % (about 145 timepoints a clock, most of them in the 2.5 ns after each rising edge), while chgtol = 1 pC cut it 3.2 times. The fast corner took the same timepoints as tt at 1.75 times the CPU each, and in a 3 us trial at fast the default sparse solver spent 192 s of 402 s factoring, most of it reordering pivots. With KLU a 1.5 us trial factored in 71 s at fast against 67 s at tt. tia_ac's fast run spent its 4 minutes in gmin stepping at the operating point of code 510, the same kind of slow operating point that the nodeset cured in dump_ac.

Fix. whole_tone sets ``chgtol=1e-12`` and ``klu``. The nodes that carry the tone (the filter's capacitors and the 10 pF load) hold several pC, so reltol still controls the step on them. On the full 34.4 us record (``signoff sim signoff/pendith.toml whole_tone --corner tt``, then ``--corner slow,fast -j 2``, by hand outside CI) the THD moved from -64.89 to -64.98 dBc at tt, from -66.58 to -66.38 dBc at slow and from -62.56 to -62.60 dBc at fast, and the window check from 0.011 to 0.011 dB, 0.069 to 0.031 dB and 0.004 to 0.003 dB. The slow and fast runs took 6.6 and 6.8 minutes each, run side by side on an otherwise idle machine, and the tt run, alone, 6.5 minutes. whole_tone's guard is now 60 minutes. tia_ac sets a nodeset of the dump node at 0.46 x vdd, as dump_ac does: its fast run took 25 s with the same margin (62.77 degrees).

Failed attempts on whole_mid. The same kind of loosening on whole_mid stopped with 'timestep too small' at one corner or more, each tried on a 0.6 to 3 us record by hand: chgtol = 5e-14, 1e-13 and 1e-12, a larger itl4, and trapezoidal integration with chgtol = 1e-13 (which passed slow and fast, residual 0.031 and 0.038 LSB, and stopped at tt). chgtol = 3e-14 passed a 0.6 us trial only 10 % faster. whole_mid keeps its settings (Gear integration, the default charge tolerance, KLU). Its three runs hold three cores, side by side with the rest, so the wall time stays near one whole_mid run on a machine of 8 cores.

Result. The CI run on a clean clone of commit b6a1c79 (8 cores, empty HOME) took 15.3 minutes and 69.4 CPU minutes, with whole_mid at 12.7 to 14.1 minutes a corner and whole_tone at 7.0 to 7.5. The same whole_mid deck had taken 19.5 to 21.9 minutes in the run of commit 750401f, so this machine's speed varied by about 1.6 times between the two runs; the budget holds at the slower speed too (the CI time table in the README). The open item of the CI time is closed.

Logic testbench read known outputs as unknown
---------------------------------------------

In Icarus 13, ``if ($isunknown(...))`` took its true branch for known values, although the same call printed 0, so every sample of a, b and ovr counted as unknown. The testbench now compares the reduction XOR of the three outputs with ``1'bx``. A failed check also printed a line starting with ERROR, which makes signoff void a command bench's run, so a broken design gave a void run in place of a failing figure. The testbench prints MISMATCH instead. With both fixes, logic_tb reads 0 failures and 0 unknown outputs in 42,507 checks of each view (RTL and gate level), and the planted odd-LSB fault gives 17,236 failures.

Dithered THD held up by the TIA's bend
--------------------------------------

The first model runs (``signoff sim signoff/pendith.toml model``, 20 seeds a corner, extracted array) met thd at every corner, with a worst dithered THD of -66.4, -68.6 and -63.3 dBc at tt, slow and fast, but the seed worst without dither gained only 4.6 dB at tt and 2.4 dB at fast (7.6 dB at slow), against the specification's 6 dB. The TIA transfer that the model fits bent with the drawn current by 17.6 V/A² at tt, which alone gives a second harmonic near -66 dBc that no dither can remove. Rf is linear to 0.01 %, and the bend is in the summing node. The op-amp's output stage sourced 50 uA at code 0 and 305 uA at code 510, so its gate voltage, and with it the first stage's systematic offset, moved by a large and curved step over the code range. A scratch copy of the same model with the bend set to zero read -78.5 dBc on the worst seed at tt.

The TIA's op-amp now has a 300 uA sink and a source of twice the default size (instance parameters ``sinkfingers`` and ``outfingers`` of ``pendith_opamp``; the filter and the follower keep the defaults). The output stage's current then stays within a factor of two over the code range. In a TIA transfer run at tt the bend fell to 3.3 V/A² with the sink alone and 2.9 V/A² with both, a second harmonic near -81 dBc. The model then read a worst dithered THD of -78.0, and the worst seed without dither gained 14.2, 15.3 and 12.4 dB at tt, slow and fast. The TIA loop gained margin (68.4, 73.3 and 65.0 degrees at tt, slow and fast, from 66.6, 71.2 and 62.8), and the supply rises by 250 uA.

Model fits
----------

A quadratic missed the TIA transfer by 60 uV (0.1 LSB) over 0 to 255 uA, with most of the bend near zero current. The block run now takes 11 points and fits those from 48 to 208 uA, which covers codes 127 to 383 with room for the spread of the unit current, to within 8.4 uV. The filter's buffer adds 8 degrees of phase at 1 MHz, so a biquad fitted to 1 MHz missed by 11 %, and the fit now runs from 1 kHz to 300 kHz (2 to 2.7 % over the corners). ngspice's ``echo $&vector`` prints six digits, which is too coarse for bit currents, so the block runs ``print`` with numdgt = 12. A first model record started its filter from 0 V, because ``always @*`` did not run at time zero; the model uses ``always_comb``, asserts reset at time zero and starts the filter at its first known level. With w0² in the filter's state matrix the discrete DC gain was off by 2e-10, so the state is scaled by w0. A run at tt seed 9 was first stopped by the bench's own log check on a failed gmin stepping, after which source stepping converged; the check now looks only for errors, aborts, interrupts, too small time steps and iteration limits.

Routed logic
------------

The logic now goes through the kit's stock OpenROAD flow (``scripts/flow/run.sh``, slow and fast Liberty corners, a 5 % derate), and its final netlist, with the flow's own clock tree, is the logic of every transistor and d_cosim bench. Three things failed on the way. The flow's default mapping drove a7 and b7, whose flip-flops reset to 1, through an inverter after a reset flip-flop, so those two bits would switch one gate later than the others. A mapping file of the project's own puts them on reset flip-flops that store the inverse and drive the port from Q_N, but its first version used escaped module names, which the flow does not read, and synthesis stopped with "cannot be legalized". The unused Q of those flip-flops has no wire, so the routed extraction gives it no capacitance, and the netlist converter first failed on it; one-pin nets that are not ports now get no load, and any other net missing from the extraction still fails. The clock-tree tool adds dummy loads with unconnected outputs, and each now gets an open net of its own, with its direction checked against the cell's definition.

The routed logic has 243 cells against 128 before (26 input buffers, 9 clock buffers, 7 dummy clock loads and 2 hold delay cells), and it meets setup with 42.3 ns and hold with 0.13 ns to spare at the slow and fast corners with no routing or antenna violation (``signoff sim signoff/pendith.toml logic_flow``). With its own clock tree, logic_tran finished at the typical corner (12.1 minutes), where it had stopped with the hand tree, and its channel codes followed the triangle at every sampled edge.

Agreement with the dither running
---------------------------------

The row agreement compares the model with the transistors at 16 static codes with the dither off. With the dither on, the model's mean output at a code is exactly its static output, because a + b = x at every phase and its bit currents do not depend on the switching. On transistors the mean moves by the dither shift, which dither_charge measures at codes 128, 256 and 383 as the mean TIA output over whole dither periods with the dither on against off (``make dither``, outside CI). The filter passes that mean at its DC gain, so at those codes the model's dithered mean differs from the transistors' by at most the static error of agreement plus the shift. With the extracted array and the TIA's present output stage, ``signoff sim signoff/pendith.toml dither_charge`` read a worst shift of 0.058, 0.140 and 0.124 LSB at tt, slow and fast (at codes 128, 256 and 128). No separate dithered comparison is run. With the resized switch driver and filter op-amp the same bench read 0.059, 0.158 and 0.071 LSB (at codes 383, 256 and 383), so with agreement's 0.024, 0.049 and 0.030 LSB the dithered mean stays within 0.21 LSB of the model at every corner.

Midscale bench stops inside a falling clock edge
------------------------------------------------

With the routed logic and the resized TIA output stage together, whole_mid stopped at the typical corner with 'timestep too small' at 1.094 us, 0.36 ns into a falling clock edge, naming the node _117_ of the phase counter's next-state logic (a NAND2 output that feeds an XOR2 into the D pin of a flip-flop). Each change alone had passed: the routed logic with the old TIA (residual 0.029 LSB) and the resized TIA with the synthesised logic (0.030 LSB). The stop moves with settings that should not bear on it. Each of the following was run by hand on a copy of the deck at tt: the same deck stopped at 3 us length and passed the same edge at 1.25 us; without KLU it stopped at 0.594 us (node iref); with maxord = 2 at 1.094 us; with rshunt = 1e12 at 1.813 us (node _117_ again). rshunt = 1e10, trtol = 1, and a maximum step of 2 ns in place of 5 ns each ran the 3 us at tt (residual 0.031 LSB, power 1.006 mW with 2 ns), and the first and last also at slow and fast. whole_mid now holds the step to 2 ns, because that adds no element to the circuit. It costs about a fifth more CPU (971 s at tt against about 800 s).

Tone record too short once the THD fell
---------------------------------------

After the TIA's output stage was resized, the CI run of commit 69296a5 read -71.4 dBc on whole_tone's last period at the slow corner, and -70.4 dBc on the window 2 us earlier, so the project row tone_settled failed with 1.0 dB against its 0.5 dB. The record had been sized when the THD was near -66 dBc, where the rest of the start transient (decaying with the filter's poles, 1.9 us at slow) lay far below the harmonics. At -71 dBc the same rest is only about 15 dB below them. The record is now 4 us longer (38.4 us), which takes the transient down by about 18 dB more, and ``signoff sim signoff/pendith.toml whole_tone --corner slow`` read -71.2 dBc with a shift of 0.075 dB.

Bit skew closed in the switch driver
------------------------------------

dac_skew, with the extracted array, read 0.33, 0.46 and 0.26 ns of skew at tt, slow and fast against the plan's budget of 0.2 ns, and a copy of the switch with its split stage scaled with the width read 0.09 ns at tt but 0.45 ns at slow. A copy of the deck that saved every node of the two switches showed three causes.

The first is in the measurement. The edges at the switch gates kick several LSB into iout through the gate-drain capacitance of a 0.3 um switch, so the first crossing of half the bit-0 current came 0.03 to 0.05 ns after the switch input moved, before either of its gates had switched (at slow, gon of bit 0 was still at -0.02 V and its gates crossed 0.07 ns later). The 0.09 ns of the scaled copy came from the same kind of kick on bit 7, which reached 0.54 of its current at tt and 0.36 at slow, so the real transfer of bit 7 was timed at slow only. Both benches now time each bit at the last crossing of half its current after its edge, and print the first crossings as a record (first_skew_ns). Timed this way, the switch as it was read 0.25, 0.34 and 0.20 ns at tt, slow and fast, so the design still had to change.

The second is the chain in front of the bit-7 switch. The split stage, one size for every bit, drove about 7 times its own gate area at bit 7 and about once its own at bit 0. Scaling it with the width moved that load onto the flip-flop instead.

The third is the crossing. The 1 um long pull-down held goff of bit 7 near vdd for about 0.6 ns, so the current moved only when gon had come within a few percent of vdd (gates crossing at 1.15 V at tt and 1.02 V at slow), on the slow tail of its edge. Bit 0 crossed at 0.88 and 0.84 of vdd. After the crossing, the gate-drain charge of the 38.4 um switch and the bump of the common node cost bit 7 another 0.1 ns.

The switch now has three stages on each phase:

.. list-table::
   :header-rows: 1

   * - Stage
     - PMOS
     - NMOS
     - Before
   * - Split (inverter and pass gate)
     - 2 um
     - 1 um
     - 1 um and 0.5 um
   * - Buffer of each phase
     - 0.3 um + w/18
     - 0.15 um + w/36
     - none
   * - Gate driver
     - 0.5 um + w/4
     - 0.15 um + w/24, 0.13 um long
     - 0.5 um + w/6 and 0.15 um + w/96, 1 um long

The split stage keeps one size, so every flip-flop output sees the same load (about 2.5 fF more than before), and at bit 7 it drives a buffer of about its own size. The on gate takes the pass gate's phase, which is the earlier one. The short pull-down starts the falling gate of bit 7 down while the rising one arrives, so its gates cross at 0.95 V at tt and 0.84 V at slow, close to those of bit 0. The common node of bit 7 dips by about 4 mV at the crossing, against 2 mV before. The switch transistors and their widths are unchanged, and the static voltages of the common nodes of bits 0 and 7 and the currents of both bits read the same as before to five digits (0.5472, 0.4846 and 0.6043 V on bit 7 at tt, slow and fast), so the bit currents, the off current and the model's block runs do not move. The gate width in front of the bit-7 switches grows from 17.9 um to 37.0 um, and its gate area from 3.3 to 4.8 um2 because the long pull-downs are gone, small beside the 10 um2 of the two switches.

The project row bit_skew holds dac_skew to the budget at every corner, and the crossings configuration holds it at every crossing. The figures with the extracted array come from ``signoff sim signoff/pendith.toml dac_skew``, and the two crossings with their own transistors, supply and temperature from the same configuration with ``--corner slow --at temp=85`` and ``--corner fast --at vdd=1.08``, because the deck has no kit resistor or capacitor on its path. The crossings configuration simulates the schematic array.

.. list-table::
   :header-rows: 1

   * - Corner
     - dac_skew, extracted array
     - First crossings
     - dac_skew, schematic array
     - switch_tran
     - Settling of bit 7, extracted
     - Gates of bit 7 cross at
   * - tt
     - 0.113 ns
     - 0.183 ns
     -
     - 0.102 ns
     - 1.10 ns
     - 0.95 V
   * - slow
     - 0.161 ns
     - 0.258 ns
     -
     -
     - 1.76 ns
     - 0.84 V
   * - fast
     - 0.084 ns
     - 0.142 ns
     -
     -
     - 0.84 ns
     - 1.06 V
   * - slow_cold
     - 0.161 ns (as slow)
     -
     - 0.158 ns
     - 0.153 ns
     -
     -
   * - fast_hot_low
     - 0.117 ns
     - 0.185 ns
     - 0.105 ns
     - 0.105 ns
     - 1.12 ns
     - 0.86 V
   * - slow_bcs
     - 0.160 ns
     - 0.259 ns
     - 0.152 ns
     - 0.151 ns
     - 1.67 ns
     - 0.85 V
   * - fast_wcs
     - 0.117 ns (as fast_hot_low)
     -
     - 0.105 ns
     - 0.105 ns
     -
     -

switch_tran reads an off current of bit 7 of 2.7e-6 uA at tt and 3.4e-7 to 1.6e-5 uA at the crossings, as before, and its bit 7 settles to half an LSB in 0.56 ns at tt and 0.58 to 0.94 ns at the crossings (2.95 to 3.77 ns before). The skew now has 0.04 ns of margin at slow, where the stage delays still differ. Two changes in a copy gained little more: a split stage of 3 um and 1.5 um with a larger buffer stage read 0.155 ns at slow, for three times the old input load, and a larger buffer stage slowed the split stage more than it sped the driver.

Attempts that did not close the skew, each at slow with the extracted array and timed at the last crossing: the split stage scaled with the width (0.34 ns), with the pull-up at w/3 as well (0.37 ns) or the long pull-down at w/48 (0.32 ns); a buffer stage with the 1 um long pull-down (0.25 ns); and that buffer stage with long pull-downs of w/24 and w/12, whose gates loaded the buffer (0.24 and 0.27 ns, with the bit-7 gates crossing as low as 0.69 V).

Settling and glitch at the major carry
--------------------------------------

dac_glitch runs pendith_dac with the extracted array into the TIA, the dump follower and the filter with its rated load, with channel B at 128. Channel A steps from 127 to 128 at 200 ns and back at 1200 ns, every bit from its own kit buffer. The LSB is taken from the settled TIA output at code 255 as (vtia - vcm)/255. The settling time runs from the edge to the last time that the TIA output is more than 0.5 LSB from its final value. The glitch impulse is the area of the error against a straight step to the final value at the edge, over the first 50 ns, given both signed and as the area of its magnitude. Each run takes about 25 s of CPU (``signoff sim signoff/pendith.toml dac_glitch``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - LSB at the TIA output
     - 0.604 mV
     - 0.646 mV
     - 0.558 mV
   * - Major-carry step
     - 1.04 LSB
     - 1.19 LSB
     - 1.01 LSB
   * - Settling to 0.5 LSB, 127 to 128
     - 20.5 ns
     - 22.8 ns
     - 19.0 ns
   * - Settling to 0.5 LSB, 128 to 127
     - 25.9 ns
     - 23.6 ns
     - 28.5 ns
   * - Glitch impulse, 127 to 128, signed and magnitude
     - -22.3 and 24.2 LSB ns
     - -27.9 and 29.2 LSB ns
     - -19.7 and 22.7 LSB ns
   * - Glitch impulse, 128 to 127, signed and magnitude
     - 26.2 and 28.4 LSB ns
     - 25.9 and 27.4 LSB ns
     - 29.0 and 31.3 LSB ns
   * - Peak error, 127 to 128 and 128 to 127
     - 3.1 and 6.6 LSB
     - 3.3 and 7.1 LSB
     - 3.4 and 6.8 LSB

The switching itself shows as the peak within the first nanosecond. After it, the error stays near one LSB and decays over about 40 ns, which is the TIA loop's own response to the step, and it makes most of the impulse. With the switch as it was, the same deck at tt read peaks of 11.1 and 13.2 LSB, impulses of 0.3 and 44.7 LSB ns signed (29.5 and 51.7 in magnitude) and settling times of 6.9 and 36.2 ns. Its short settling time up is a chance of its larger kicks, after which the error overshot to 0.49 LSB.

Model blind to the filter buffer's distortion
---------------------------------------------

On the tone of whole_tone (its own 320 rounded codes a period, dither on) the model read a second harmonic of -82.0 dBc at the typical corner, where the transistors read -73.0 dBc. The filter alone gives -73.8 dBc of second harmonic on a clean 50 kHz sine of the tone's size, while its DC line is straight to 7 uV. The distortion is dynamic and comes from the filter's op-amp, and the model's filter was linear.

The model bench now makes a fourth block run at each corner and seed, filter_tone. It drives the filter (with pendith_bias and the rated load of 10 pF and 100 kohm) with a clean sine at the tone's centre and amplitude at the TIA output, about 77 mV around 0.71 V at tt, for 60 us with a maximum step of 20 ns. The last 20 us give the complex fundamental F, second harmonic S and third harmonic T of the output, and from them c2 = S / F² and c3 = T / F³. The run adds about 0.9 s of CPU to a model run, which spends about 7 s of CPU in ngspice and Icarus.

The model's filter is now a module of its own, pendith_model_filter, which runs the zero-order-hold equivalent of the fitted biquad in state form, so the slope of its output is known at every edge. Its output is

.. code-block:: text

   linear = FILTER_OFFSET + FILTER_GAIN y
   x      = linear - BUFFER_CENTRE
   s      = FILTER_GAIN SLOPE_SCALE w
   out    = linear + BUFFER_XS x s + BUFFER_SS s² + BUFFER_XSS x s² + BUFFER_SSS s³

where y is the state's output, w its slope over w0, s the slope of the output over the tone's angular frequency (SLOPE_SCALE = f0 / 50 kHz), and BUFFER_CENTRE the mean of the fitted run. On a sine the four terms put c2 F² on the second harmonic and c3 F³ on the third when

.. list-table::
   :header-rows: 1

   * - Term
     - Coefficient
   * - BUFFER_XS (x s)
     - 2 Im c2
   * - BUFFER_SS (s²)
     - -2 Re c2
   * - BUFFER_XSS (x s²)
     - -4 Re c3
   * - BUFFER_SSS (s³)
     - -4 Im c3

Every term holds the slope, so a settled level sees none of them, and the static outputs of the agreement bench do not move. Terms in x² or x³ alone would have curved the static line by up to 0.03 LSB, which the filter's DC line does not show. s² has a mean of its own, so the tone's mean rises by a few microvolts.

With the terms, the model reads the figures below on the nominal runs (``signoff sim signoff/pendith.toml model --corner tt,slow,fast --samples 0``). The columns without the terms come from the same fitted parameters with the four coefficients set to zero, run by hand outside the bench.

.. list-table:: Dithered tone of the model bench, in dBc
   :header-rows: 1

   * - Corner
     - Terms
     - HD2
     - HD3
     - HD4
     - HD5
     - THD
   * - tt
     - with
     - -72.3
     - -83.0
     - -92.9
     - -100.4
     - -71.9
   * - tt
     - without
     - -87.5
     - -83.0
     - -92.9
     - -100.3
     - -81.3
   * - slow
     - with
     - -72.0
     - -79.3
     - -94.9
     - -107.2
     - -71.2
   * - slow
     - without
     - -90.9
     - -80.5
     - -94.9
     - -107.2
     - -80.0
   * - fast
     - with
     - -72.4
     - -82.7
     - -90.7
     - -96.3
     - -71.9
   * - fast
     - without
     - -83.5
     - -82.3
     - -90.7
     - -96.3
     - -79.4

On the tone of whole_tone the model's second harmonic is now -72.3 dBc at tt (-82.1 without the terms) against -73.0 dBc on transistors, and its THD -70.1 dBc against -70.7 dBc.

The project row filter_match compares the model's filter with the transistor filter on the sine held at the 16 MHz clock, as the model's filter sees it. The agreement bench feeds the same 960 levels to the model's filter and, as a PWL source with 1 ns edges, to the transistor filter through the TIA's closed-loop output impedance at tt (4.3 ohm in series with 3.5 uH beside 290 ohm, and 30 fF of wire). The figure is the largest difference of HD2 to HD5 over the harmonics that either side puts above -90 dBc, with a level taken as no lower than -160 dBc. The held steps change nothing measurable in the buffer. The transistor filter's HD2 on the held sine is within 0.01 dB of its HD2 on the clean sine at every corner.

.. list-table:: Filter on the held sine (agreement bench, no mismatch)
   :header-rows: 1

   * - Corner
     - HD2 model
     - HD2 transistors
     - HD3 model
     - HD3 transistors
     - filter_match
   * - tt
     - -73.78 dBc
     - -73.80 dBc
     - -99.15 dBc
     - -99.34 dBc
     - 0.020 dB
   * - slow
     - -73.02 dBc
     - -73.05 dBc
     - -93.91 dBc
     - -94.12 dBc
     - 0.032 dB
   * - fast
     - -74.66 dBc
     - -74.67 dBc
     - -103.60 dBc
     - -103.56 dBc
     - 0.013 dB

A linear filter misses the recorded tt HD2 by 86 dB, and tests/test_model_sim.py checks that it fails the row. The terms carry the second and third harmonics only, so the row fails if the buffer ever puts HD4 or HD5 above -90 dBc.

Dither gain after the buffer's distortion
-----------------------------------------

The buffer's second harmonic does not move with the dither, so it now sets a floor under the dithered THD near -71 to -72 dBc. On 20 seeds a corner (``signoff sim signoff/pendith.toml model``, run once by hand) the worst dithered THD is -71.1, -70.7 and -70.9 dBc at tt, slow and fast, against -77.9, -77.2 and -76.3 dBc before. The seed worst without dither is seed 3 at every corner, and it gains 8.14, 9.43 and 7.52 dB with the dither (``python3 scripts/thd_gain.py`` on the runs' values.csv), against 14.2, 15.3 and 12.4 dB before. The bar of 6 dB still holds, with 1.5 dB to spare at the fast corner. A buffer nearer -85 dBc of second harmonic would restore most of the margin. With the filter's op-amp resized (section "Filter follower out of headroom and its second harmonic"), the CI run of the merged design read a worst dithered THD of -77.2, -76.5 and -75.9 dBc, and seed 3 gained 13.6, 14.9 and 12.1 dB.

Bow row blind to the TIA's quadratic term
-----------------------------------------

The agreement bench also prints bow_lsb, the largest error of the model against the transistors at its 16 codes after the straight line through the errors at codes 127 and 383 is removed, and the project row bow holds it to 0.1 LSB. It reads 0.0032, 0.0111 and 0.0022 LSB at tt, slow and fast. The row can't see an error in the TIA's quadratic term at its present size. The recorded tt run fits 2.9 V/A², which bends the output by only about 0.02 LSB over codes 127 to 383. Halving the term moves the bow from 0.0032 to 0.0085 LSB at tt (from 0.0111 to 0.0043 at slow and from 0.0022 to 0.0157 at fast), and removing it gives 0.019 LSB. The test of a halved term in tests/test_model_agreement.py is therefore an expected failure.

The agreement bench also runs the core at codes 0 and 510, outside the model comparison, and prints the offset at code 0 against 0.46 x vdd and the gain error of the step from code 0 to 510 against 510 x 0.5 uA x 1.18 kohm. offset_lsb is taken in the nominal LSB of 0.59 mV.

.. list-table:: Offset and gain error (agreement bench, no mismatch)
   :header-rows: 1

   * - Corner
     - offset_mv
     - offset_lsb
     - gain_error_pct
   * - tt
     - 1.10
     - 1.86
     - 2.62
   * - slow
     - 0.79
     - 1.34
     - 9.98
   * - fast
     - 1.74
     - 2.95
     - -5.13

Filter follower out of headroom and its second harmonic
--------------------------------------------------------

filter_ac now also takes code 510, where the filter input sits near vcm + 0.30 V (0.33 V with wcs passives). With slow transistors at 1.08 V the input device on the mirror side of the filter's op-amp left saturation there, by 2 mV at 0 C and 44 mV at 85 C, and the filter output moved against its input by 4.83 LSB between codes 256 and 510 at slow_hot (``signoff sim signoff/crossings/pendith_crossings.toml filter_ac --corner slow_hot``, schematic, before the fix). The same figure read 0.41, 0.67 and 0.48 LSB at tt, slow and fast, and 0.83 LSB at slow_bcs. It is now the project row filter_track, at most 0.5 LSB at every corner and crossing.

The new testbench filter_tone drives the filter alone from a clean 50 kHz sine at the main tone's amplitude and level, through 5 ohm and with the rated load. It read a second harmonic of -73.9, -73.3 and -74.3 dBc at tt, slow and fast with the old op-amp. Replacing parts of the op-amp by ideal elements in copies of the deck, run by hand, showed two causes of about equal size. The gate of the 40u/4u input device is part of C2, and its capacitance at plus fell by 40 fF/V with the common mode. The tail current followed the common mode through the tail's output resistance (100 kohm), so the current of the mirror diode, and its node voltage, carried a second harmonic into the pair. An ideal tail with the old input pair gave -81.7 dBc, and an ideal tail with the input gate isolated gave -99 dBc. The DC line was straight, so neither cause shows in a static fit.

The filter's op-amp now takes instance parameters for its input pair, mirror load and tail. Their defaults are the old sizes, so the TIA and the dump follower are unchanged (tia_ac and dump_ac at tt read exactly the old margins with the old filter, and 68.6 and 72.8 degrees with the new one, whose input loads the TIA differently). The filter instance uses:

.. list-table::
   :header-rows: 1

   * - Device
     - Old
     - New
     - Reason
   * - Input pair
     - 40u/4u
     - 12u/2u
     - an eighth of the gate area at plus, which is part of C2
   * - Mirror load
     - 40u/2u
     - 160u/4u
     - 0.04 V less Vsg at slow, so the input device keeps saturation at code 510 (43 mV to spare at 85 C)
   * - Output source
     - 40 fingers
     - 80 fingers
     - lifts n2 with n1, and keeps n2 about 30 mV above n1
   * - Tail
     - 8u/1u
     - 32u/8u
     - twice the output resistance (190 against 85 kohm at slow), 15 to 20 uA over the corners
   * - cc, rz
     - 3 pF, 3 kohm
     - 2.2 pF, 8 kohm
     - 3 dB more loop gain at 50 kHz, with the margin held by the zero of rz

C2 is now 57.4 um square, because the smaller input adds about 0.06 pF at plus. The offset between n1 and n2 matters. With the mirror balanced (n1 within 5 mV of n2) the DC line bent by 20 uV over codes 0 to 510 and the second harmonic read -84 dBc at tt, while 30 to 45 mV gave -97 to -103 dBc, both with an ideal tail. The long tail leaves the tail device near the edge of saturation at code 0 with slow transistors, which bends the DC line by about 25 uV at slow against the 60 uV that the model's filter fit accepts.

Three designs were tried on the schematic, each at every corner by hand:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - input pair 10u/1u or 20u/1u, other sizes kept
     - -80 to -83 dBc at tt, DC gain 56 to 58 dB
   * - 2
     - input 10u/1u, tail 20u/4u, cc 2 pF, rz 5 kohm
     - -90.8, -85.7 and -90.1 dBc at tt, slow and fast and -86.3 at slow_hot, filter_track 1.08 LSB at slow_hot (input device at the edge), margin 63 degrees at fast
   * - 3
     - the sizes in the table above
     - every corner and crossing below -86 dBc, filter_track at most 0.33 LSB

The final figures, from ``signoff sim`` (filter_ac with the extracted array at tt, slow and fast, schematic elsewhere):

.. list-table::
   :header-rows: 1

   * - Corner
     - HD2 (dBc)
     - HD3 (dBc)
     - THD (dBc)
     - pm_filter (deg)
     - f3db (kHz)
     - filter_track (LSB)
   * - tt
     - -89.7
     - -111.5
     - -89.7
     - 73.0
     - 148.7
     - 0.15
   * - slow
     - -91.1
     - -111.1
     - -91.0
     - 77.0
     - 123.8
     - 0.22
   * - fast
     - -90.2
     - -113.9
     - -90.2
     - 67.4
     - 181.1
     - 0.10
   * - slow_cold
     - -92.7
     - -110.4
     - -92.5
     - 72.2
     - 149.4
     - 0.22
   * - slow_hot
     - -87.9
     - -106.2
     - -87.8
     - 75.0
     - 121.8
     - 0.33
   * - slow_bcs
     - -91.5
     - -105.4
     - -91.2
     - 65.1
     - 181.1
     - 0.27
   * - fast_hot_low
     - -90.0
     - -107.1
     - -90.0
     - 66.5
     - 181.1
     - 0.11
   * - fast_wcs
     - -86.4
     - -107.0
     - -86.4
     - 75.9
     - 121.8
     - 0.11

pm_filter is now the worse of codes 256 and 510, and code 510 reads about 1 degree more at every corner. With the nulling resistor shorted on the filter's schematic instance, a planted fault of that time that no longer exists, the margin fell to 44.7, 43.3 and 46.7 degrees at tt, slow and fast. The crossing slow_hot (ss, 1.08 V, 85 C, wcs passives) was added to the crossings configuration for the headroom case, with filter_tone among its benches.

Midscale bench stops with a resistive supply
--------------------------------------------

The whole-circuit benches were to feed vdd through 1 ohm of rail and bond with the rail's decoupling at the pin. whole_tone, with the logic in d_cosim, ran its 38.4 us that way at tt (-70.6 dBc, as with an ideal supply). whole_mid, with the routed logic on transistors, stopped with 'timestep too small' at tt in every variant, each naming the node vdd inside a clock edge: 200 pF at the pin (at 2.72 us of 3 us), 1 nF (0.84 us), 1 nF with 0.2 ohm in series (0.34 us), and 200 pF with rshunt = 1e10 (0.28 us). The same deck with an ideal supply and the same circuits ran its 3 us (residual 0.010 LSB, power 1.007 mW). Each variant was run once by ``signoff sim`` on a copy of the deck. whole_mid therefore keeps its ideal supply, which stands as an open item in signoff/pending, while whole_tone, mid_drift and startup carry the 1 ohm and 200 pF.

Midscale bench stops again after the filter resize
--------------------------------------------------

In the CI run of commit 99be018, whole_mid stopped at tt with 'timestep too small' at 1.03 us, naming the node _117_ of the logic, while slow and fast ran. The same deck had run at tt before the filter op-amp was resized. Runs of copies of the deck at tt by ``signoff sim``: rshunt = 1e10 stopped at 1.47 us (node _117_), and a maximum step of 1.5 ns at 1.91 us (node clk). A maximum step of 1 ns ran (residual 0.011 LSB) at about twice the CPU. Clock edges of 2 ns in place of 1 ns, with the 2 ns step, ran at all three corners: residual 0.014, 0.015 and 0.012 LSB, power 1.010, 0.861 and 1.137 mW at tt, slow and fast. A 2 ns edge is still a real clock edge from the SoC, so the bench now uses it.

Switch block on its first drawing
---------------------------------

The first drawing of the switch block failed the kit's DRC in three ways. The 0.29 um via pads were under the minimum area of Metal1 and Metal2 on their own, so the pads are now 0.31 um on Metal1 and 0.39 um on Metal2. The middle of a 2.525 um finger (1.2625 um) fell off the 5 nm grid, so the drain strap's height is snapped to the grid. Pads overhanging 0.3 um wires of the same net made notches, so drain straps and gate joins are now as wide as the pads, and for fingers under 0.3 um the gate strap is 0.03 um higher, clear of the drain pad.

Skew bench on the extracted switches
------------------------------------

With the switch block extracted, dac_skew stopped with 'vector xdac.xswitches.xa7.goff is not available', because the flat extraction names that net xa7_goff. The bench's record of the gate voltage at the crossing of bit 7 used it and no row did, so the record was dropped. The drawn bit 7 also switches before bit 0 (a signed lag of -0.021, -0.048 and -0.010 ns at tt, slow and fast), and signoff refuses a figure that meets a lone maximum only by being negative. The bench now prints the signed lag as msb_lag_ns and judges its magnitude as skew_ns.

TIA op-amp margin once drawn
----------------------------

The TIA op-amp drawn with the schematic's 2 pF and 2 kohm read pm_tia 57.9 degrees at the fast corner (tia_ac with the op-amp extracted). The drawing adds about 70 fF from n2 to out, which bypasses Rz. The cell now has 2.4 pF and 2.7 kohm, and pm_tia reads 71.4, 77.0 and 67.2 degrees at tt, slow and fast with the op-amp extracted.

Dump follower on the filter op-amp
----------------------------------

The dump follower was first moved onto the filter's op-amp cell, and pm_dump was met (77.6, 78.3 and 71.4 degrees at tt, slow and fast). Its input sits at vcm, though, so the filter cell's long tail was 38 mV below Vdsat at the slow corner. The follower has its own cell, pendith_opamp_dump, with the default pair and an 80 mV tail margin at slow. Drawn with 2.7 kohm, it read pm_dump 61.7 degrees at fast, so its Rz is 3.7 kohm (67.4 degrees).

Filter op-amp sizes in the drawing
----------------------------------

Two changes to the filter op-amp were tried while it was drawn, and both were undone (filter_tone and filter_ac at tt). A pair of 80u/4u gave HD2 of -72.8 dBc, pm_filter 62.5 degrees and f3db 138 kHz, because its gate is part of C2 and changes with the common mode. A tail of 8u/1u or 16u/2u gave HD2 of -82.3 dBc and filter_track 0.31 to 0.42 LSB, because its output resistance is too low. The cell keeps the 12u/2u pair and the 32u/8u tail. That tail is 36 mV below Vdsat at code 0 at the slow corner (247 mV above it at code 510), and the filter's rows are met there. It stays an open margin in the design review.

Op-amp cells on their first drawing
-----------------------------------

The first drawing of the op-amps failed the kit's DRC on latch-up (LU.a and LU.b, no substrate tie within 20 um), on the kit's ntap1 cell (NBL.a), on pins outside their tracks (Pin.f_M2), on an off-grid TopVia1 stack and on overlapping Via1. Each row of devices now has a tie strip along it, the n-well tie is a drawn strip, the pins lie inside their tracks, the MIM plate's centre is snapped to the grid, and the extra tie vias are removed.

Bias cascode headroom
---------------------

The cascode of the bias's 5 uA sink had 14 mV over Vdsat at the slow corner. Resizing it only trades margin between the cascode at ss and the device below it at ff, and 2u/0.5u (from 4u/1u) balances them: 60 mV at slow for the cascode and 70 mV at fast for the device below it (101 mV before). The array's unit current is unchanged (0.513, 0.503 and 0.522 uA at tt, slow and fast in bias_op), and the op-amps' bias copy falls by about 1 %.

Drawn op-amps slow every bench that holds them
----------------------------------------------

The C-only extraction makes each gate finger its own device, so the drawn op-amps hold 180, 176 and 90 devices in the TIA, filter and dump cells, against about 15 instances in the schematic. whole_tone, whose logic runs in d_cosim, took about 17 minutes a corner in place of about 7, and the model's block runs slowed with it. A drawing with fewer, wider fingers (61, 57 and 42 devices, total sizes unchanged) met every loop row, but its output sinks and the filter's tail had 10 um and 8 um fingers where the bias unit that they mirror has one 2 um finger. The narrow-width effect then raised their currents, and whole_mid read 156 uA more supply current at fast and 225 uA more at slow. That drawing was withdrawn. Mirror devices must keep the finger width of their reference, so only the PMOS output sources, the loads and the input pairs take wider fingers (next section). On the way, 20 um PMOS fingers failed latch-up rule LU.a (the lower end of the row 21.3 um from the well tie above it), and the dump cell's substrate tie failed Cnt.c where its last contact sat 0.01 um from the strip's end.

Op-amps with wider fingers on the PMOS devices and pairs
--------------------------------------------------------

The op-amps are drawn again with fewer, wider fingers on the mirror loads, the output sources and the input pairs, whose currents are set by the tail and the loop rather than by a mirror ratio. Every NMOS device whose gate is vbamp (the output sinks and the tails) keeps its 2 um fingers. Each device keeps its total W and L, the pair stays A B B A between dummies, and Cc and Rz are unchanged. The cells now hold 109, 77 and 50 MOS devices (180, 176 and 90 before) in 14,810, 12,574 and 10,980 um2. Each op-amp's supply current stays within 0.3 % of the former drawing's at codes 0 and 510 at slow and fast, in a DC copy of tia_ac's deck with a probe on each op-amp's supply. With ``signoff sim`` at tt, slow and fast, pm_tia reads 72.2, 79.0 and 67.7 degrees, pm_filter 71.9, 75.9 and 66.6, pm_dump 73.8, 78.8 and 67.6, filter_hd2 -89.6, -91.4 and -89.8 dBc, and f3db is unchanged. whole_tone took 605, 683 and 646 s at tt, slow and fast, with six whole-circuit runs side by side, against 13 to 14.5 minutes in the last CI, and read -73.2, -74.9 and -71.5 dBc.

Model block runs in gmin stepping
---------------------------------

The model's TIA run took an operating point at each of its 11 currents, and each one went through dynamic gmin stepping (7,619 iterations, 14.6 s of CPU at tt with the former op-amps). A DC sweep of the current from 0 to 256 uA in 16 uA steps starts each point from the last one's solution: about 1,000 iterations and 2.3 s for 17 points, and the fit moved by 0.01 ohm in its linear term. The filter's three DC points are swept the same way (2.4 s to 1.2 s, the same gain to 8 digits). A sweep that turned the bit currents on one at a time through behavioural sources took more iterations than an operating point for each bit (2,388 against 900), because each step switches a whole bit, so the bit currents keep their operating points. On the 20 seeds at tt the worst dithered THD read -75.62 dBc with the sweep, as before.

Midscale bench with the drawn core
----------------------------------

With the drawn core, whole_mid again stopped with 'timestep too small' inside a clock edge of the routed logic. With the clock's 2 ns edges it ran at tt and fast (residual 0.0074 and 0.0055 LSB) and stopped at slow at 1.34 us (node _117_). Copies of the slow deck, each run once by hand with ngspice: 1 ns edges ran the 3 us (residual 0.0066 LSB, and 0.0062 at tt); a tanh-shaped clock with the 2 ns edge rate stopped at 0.37 us (and at 1.25 us at tt); itl4 = 50 stopped at 1.34 us; vntol = 1e-7 V with abstol = 1e-13 A stopped at 0.16 us; rshunt = 1e10 stopped at 0.66 us; method = trap stopped at tt at 1.72 us. With the op-amps of wider fingers (above), 2 ns edges stopped at tt at 2.84 us and 1 ns edges at tt at 1.97 us. whole_mid now uses 1 ns edges. The stops move with every change of the core, so the bench stays fragile, and whole_mid at about 26 minutes a corner sets the CI time.

Midscale bench after the op-amps' redrawing
-------------------------------------------

With the redrawn op-amps, whole_mid stopped again with 'timestep too small' at tt, at 1.594 us (node _117_), and ran at slow and fast. The record was shortened on the way: the reset is released at 20 ns, before the first clock edge, so the dither starts at 0.28 us and the run ends at 2.8 us with the same 0.5 us of settling before its window. Copies of the deck, each run once by hand with ngspice at the three corners:

- A charge tolerance of 1 pC, which ran a 0.8 us trial 1.8 times faster (3.3 times with reltol = 1e-3 as well), stopped at every corner between 0.19 and 1.16 us, also with reltol = 3e-4 or 1e-3, with trtol = 1, or with cshunt = 1e-17 F on every node. On a slow copy that stopped at 0.188 us, gmin, abstol, vntol, itl4 = 100 and pivtol left the stop at the same instant, and maxord = 1 and trapezoidal integration moved it.
- newtrunc stopped at tt at the same 1.594 us.
- trtol = 1 alone ran every corner, in 35 to 39 minutes.
- The 3 us record with the reset released at 0.1 us stopped at tt at 0.97 us.
- 1.5 ns clock edges ran at tt and stopped at slow at 32 ns, and 2 ns edges stopped at tt at 32 ns, each at the first clock edge naming rst_n.

The reset pin had nothing on it but the logic's gates, fed from a 1 kohm source, where the clock pin has 100 fF. With 100 fF on the reset pin as well, for the wire from the SoC's reset driver, whole_mid ran at every corner: residual 0.0074, 0.0075 and 0.0061 LSB and power 1.005, 0.863 and 1.128 mW at tt, slow and fast, in 22 to 24 minutes a corner with eight other runs beside it. The bench still stops with every change of its netlist, so each change of the core is rerun at the three corners.


Midscale and power benches split for CI time
--------------------------------------------

With the routed logic on transistors at every corner, whole_mid took 21 to 31 minutes a corner and set the CI's wall time and a third of its CPU time, which a machine of 2 cores and 120 minutes cannot finish. The bench is now two. whole_mid runs the routed logic in d_cosim at every corner through the same 1 ohm and 200 pF supply as whole_tone, with the reset released before the first clock edge, and measures the residual over one dither period from 1 us after the dither's first step (3.3 us in all, 1.6 minutes at tt). whole_power keeps the routed logic on transistors and the ideal supply at tt alone, and runs one dither period from the dither's first step at 0.281 us and no longer (2.29 us, 23.5 minutes at tt with six other runs beside it, ``signoff sim signoff/pendith.toml whole_power whole_mid --corner tt``). It prints the power row's figure and its own residual, which the project row residual_power holds.

In that run, whole_power read 1.003 mW and a residual of 0.008 LSB, and whole_mid read 0.061 LSB. The difference is the supply. A copy of the whole_mid deck with the supply's 1 ohm set to 1 mohm, run once by hand with ngspice, read 0.018 LSB, and the spectrum of whole_mid's window is led by 16 MHz (0.009 LSB) and its harmonics, with the 500 kHz dither residual at 0.004 LSB. The clock-rate current through the supply resistance reaches the output, and the rest of the difference is the kit buffers that stand in for the flip-flop outputs in d_cosim. Both figures are far inside the specification's 0.5 LSB.

Transistor tone at its stimulus's floor
---------------------------------------

whole_tone's third harmonic (-74.1, -75.6 and -72.7 dBc at tt, slow and fast) was the plain rounded table's own quantization floor, -73.5 dBc after the filter, so the figure could not show the circuit. ``scripts/tone_table.py`` now rounds each of the 320 samples up or down so that the table's quantization error has no component at harmonics 2 to 5 over the period. It flips the rounding of sample pairs half a period apart, which keeps the even harmonics at zero, and 36 of 320 samples are flipped. The nulled table's floor is -121.7 dBc, and -131.1 dBc after a nominal filter. The build writes it into build/logic, and both the d_cosim wrapper and the model play it.

Played from rest at midscale, the tone left a start transient near 60 LSB. The table file therefore starts with a preamble of 16 codes and enters the period at code 195, both chosen on a model of the filter, which leaves about 13 LSB at tt. With the THD near -82 dBc the window check needs that transient well settled. On 38.4 us records (``signoff sim signoff/pendith.toml whole_tone`` at tt and at slow, each run alone), a record ending at 34.4 us read 0.43 and 0.56 dB against the 0.5 dB of tone_settled, and one ending at 36.4 us read 0.17 and 0.002 dB, so the record is 36.4 us.

HD2 now leads at every corner, and it is the filter buffer's own second harmonic, which the old floor hid. A copy of the tt deck with ``set xtrtol=7``, which keeps ngspice from lowering trtol to 1 for the XSPICE devices, was run once by hand. On one thread it reached 24 us of the 38.4 us record after 11 minutes, no faster than the bench's 16.5 minutes for the whole record, so the trial was stopped there. A first run of it on two threads had read a THD 0.2 dB lower. The bench keeps ngspice's own choice.

Loop and DC benches in gmin stepping
------------------------------------

filter_ac took 3.2 minutes at tt once it ran the loop at codes 0, 256 and 510 and the tracking at five codes. Newton's first try failed at each of its 12 operating points, and dynamic gmin stepping took most of the run. With ``.options gminsteps=0`` ngspice goes to source stepping, and the same run took 32 s with the same margin and corner, and a tracking figure 0.001 LSB lower. KLU made it slower (38 s), and in the model's bit-current run KLU took 128 s where the default solver took 14 s. tia_ac and dump_ac use the same option, which took both from 86 s to 37 s with their margins within 0.001 degree. core_dc, which takes the core's operating points at codes 0 and 510 on 20 seeds, starts its loops' nodes near their settled levels and also steps the sources, which took the 20 seeds at tt from 6.9 to 2.7 minutes of CPU with the same spread of offset and gain error. The agreement bench keeps gmin stepping with its own start guesses, because source stepping left its operating points 3 to 9 uV from the gmin solution, which is as large as the bow that the bench measures.

Op-amp rows outside their loops
-------------------------------

The TIA op-amp's own row ran the cell as a follower with 2.5 pF, which read 4 to 5 degrees above the real TIA loop (pm_tia). Its bench now breaks the loop at the op-amp output inside the TIA's own network: Rf of the drawn size from out to inn, the summing node's capacitance at inn, the DAC current as a sink at codes 0 and 510, inp at vcm, and the filter with its rated load on out. It reads below pm_tia at every corner. The summing node's capacitance is a typed value (451 fF at code 0, and 2.64 pF at code 510, the largest over the corners), measured at 10 MHz on the extracted switch block and array, so it does not follow a redrawn array by itself. The filter and dump variants' benches load their cells with their real next stage in the same way.

Filter tail under Vdsat at code 0
---------------------------------

filter_track now takes the worst move of out - vtia over codes 0, 128, 256, 382 and 510. At slow the filter op-amp's tail is 38 mV under Vdsat at code 0 and back in saturation from about code 70, and that bend sets the slow figure (0.46 LSB against 0.5). A wider pair or a shorter tail would close it, but each cost the filter's HD2, so the circuit is unchanged and the row's text gives the range.

Bit currents in one operating point
-----------------------------------

The model's bit-current run takes an operating point with each of the 16 bits on alone, 14.8 s of its 27 s a point at tt. A version that put a 0 V source in each bit line, with pendith_array and pendith_switches placed in the deck directly, took two operating points (every bit off, every bit on) in 7.5 s and moved every bit current by at most 4.4e-7 of itself on seed 1 at tt. In the CI run of commit fd41384 the planted fault dac_bitlines_crossed was then not caught, because its patch crosses the bit lines inside pendith_dac, which that deck no longer held, so the model's figures could no longer see a wiring slip between the array and the switches. The deck is back to one operating point a bit through pendith_dac.

Model and transistors below -98 dBc
-----------------------------------

On the harmonic-nulled table without mismatch, the model and whole_tone agree in HD2 within 1 dB at every corner, and differ by 2.5 to 31 dB in HD3 to HD5, which lie between -98 and -135 dBc on both sides (table in the README, from the CI run of commit 2b43905). At those levels a harmonic is a few thousandths of an LSB at the output. The transistor runs carry the start transient that tone_settled bounds (a 0.02 to 0.16 dB move of a THD of -82 dBc corresponds to harmonics near -100 dBc), and the model's filter carries only the second and third order terms of the buffer fitted from a short tone run, so neither side resolves these harmonics. The cause has not been isolated further, and no row holds them.

Power bench at a looser time-step tolerance
-------------------------------------------

A 0.7 us copy of whole_power at tt with ``trtol=20``, run once by hand against the same copy at the default, took 209 s in place of 468 s with 171 time points in place of 1,716 over the 0.2 to 0.7 us window, and ran without a stop. Its mean supply current over those eight clocks, integrated over the time points, read 806.4 uA against 831.8 uA, 3 % low, because the large steps miss part of the logic's switching charge. The bench keeps the default tolerance.

CI still over its budget
------------------------

With the midscale bench split and the model's fault aimed at its nominal runs, the CI run of commit 2b43905 took 44.4 minutes and 215 CPU minutes, against 30 minutes and 150 CPU minutes. The sign-off starts its runs in the order of the rows that use them, locked rows first, so the 60 mismatch runs of array_dc and the 63 runs of the model go before whole_power, which started 14.7 minutes into the run and took 28 minutes beside the other runs. whole_tone took 65 run minutes at three corners and the model 45. Taking the bit currents in two operating points cut the model to 22 run minutes and the wall time to 36.7 minutes, but it missed a planted fault and was withdrawn (section "Bit currents in one operating point"). The item stays open as ci_time. The levers left are whole_power's cost a clock with the logic on transistors and whole_tone's 36.4 us record at every corner.

Input pairs out of reach of the substrate tie
---------------------------------------------

The TIA's and dump's input pairs have 20 um fingers, whose upper 4.2 um lay more than 20 um from the substrate strip under the tracks below the NMOS row, against latch-up rule LU.b read for every part of an active area. The kit's deck flags only an active area that no tie reaches at all, so the sign-off DRC passed. The pair and its dummies now sit inside a ring of substrate tie: a contacted column in the gap on each side of the pair and a strip between the row and the tracks above it. The drains' landings cross that strip, so its Metal1 is cut at each of them and each piece is contacted along its length. A first ring, contacted only at its columns, failed LU.d1 (substrate tie Activ at most 6 um from a contact). The tracks between the rows moved up 1.1 um, and the cells grew to 15,065 and 11,166 um2. With ``signoff sim`` at tt, opamp_tia_pm and opamp_dump_pm read 69.5 and 71.3 degrees, the same as on the former drawing. The filter's pair, with 6 um fingers, keeps its drawing.

Power bench stops at a clock edge after the substrate ring
----------------------------------------------------------

With the ring round the input pairs, whole_power stopped at tt with 'timestep too small' at 0.344 us, 0.39 ns into a rising clock edge, naming the node clk, and at the same instant on a rerun. Copies of the deck at tt, each run once by ``signoff sim``: a maximum step of 1 ns stopped at 0.782 us (node iref), and clock edges of 1.5 ns at 1.688 us (node _117_). A maximum step of 1.5 ns, trtol = 1, reltol = 5e-5 and 200 fF on the clock pin each ran the whole record, with power 1.0023 to 1.0027 mW and residual 0.0080 LSB. trtol = 1 and reltol = 5e-5 took about twice the CPU. whole_power now holds the step to 1.5 ns, which also ran at slow and fast (power 0.862 and 1.133 mW, residual 0.0085 and 0.0073 LSB). As before, the stop moves with changes that should not bear on it, so the bench stays fragile.
