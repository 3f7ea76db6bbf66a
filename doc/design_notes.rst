Design notes
============

Each entry is a failure met while the first cut of Pendith was built, with its cause and its fix. Figures come from the schematic on the typical corner unless the entry says otherwise, and each names the bench that gave it.

Unit current above 0.5 uA
-------------------------

The array_dc bench reads a unit current of 0.513 to 0.520 uA at the typical corner, about 4 % above the plan. The reference diode of the bias sits at a drain voltage of vbu (0.34 V), while the array's units sit at the summing node less the switch drop (near 0.54 V), so channel-length modulation raises the unit current. The error is a gain error only and moves no INL figure. No fix was made. The model will take the bit currents from the block runs, so it carries the same gain.

Bit skew over its budget
------------------------

The switch_tran bench shows the bit-7 switch 0.30 ns later than the bit-0 switch at the typical corner (0.39 ns with the dump node at vdd), against a budget of 0.2 ns. The drivers scale with the switch width, but the wire load estimated on the bit-7 line is larger. The skew adds to the glitch at the major carry. It is left open until the array is drawn and the real wire loads are known.

Midscale bench stops at a clock edge
------------------------------------

whole_mid stopped at the typical corner with "timestep too small" at 4.53 us, naming the node iref. The logic on transistors alone (logic_tran) stopped the same way at 0.78 us, naming clk, so the core was not the cause. Every stop fell 0.3 to 0.7 ns into a clock edge, and the node named is only the first one that ngspice checks. Changing the integration method, reltol, gmin, itl4, rshunt, the solver or the tie cell moved the stop in time but did not remove it. With vntol = 1e-7 V and abstol = 1e-13 A, ngspice no longer accepts loosely converged steps inside the flip-flops, and logic_tran ran its whole 2.6 us. logic_tran now sets these two options in its deck, at the cost of about 13 s of CPU a clock for the logic alone. whole_mid still stopped at 1.875 us at the typical corner with them, at the start of a falling clock edge, and with vntol = 1e-8 V and abstol = 1e-14 A as well. A maximum step of 2 ns made it stop at the reset release instead. Only reltol = 1e-5 carried a 2 us run of whole_mid past that edge, at about 27 s of CPU a clock, so the whole 5.3 us (85 clocks) runs past the bench's 45 minutes at every corner. The rows residual and power stay open until the bench runs in its time.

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

The shift is not the same at every code, so it also bent the transfer: whole_tone read -56.1 dBc at the typical corner with the second harmonic at -56.5 dBc, while the static transfer of the core (operating points at nine codes from 128 to 383, run by hand outside the benches) predicts a second harmonic near -68 dBc. The fix is a follower (``pendith_dump``, a third instance of ``pendith_opamp`` with a hold capacitor on its output) that holds the dump node at vcm, so the common node sits within a few millivolts of the same voltage in both switch states (switch_tran). With it, whole_tone reads -64.3 dBc at the typical corner. The follower adds about 70 uA of supply current. Its loop margin is the row pm_dump of the project's configuration, run by dump_ac at codes 0 and 510, and the shift is the row dither_shift. With the final 5 pF hold capacitor (see below) the CI run read a worst shift of 0.068 LSB at the typical corner.

Follower margin at code 510
---------------------------

With a 10 pF hold capacitor, dump_ac read 62.5 degrees at code 510 against 81.8 degrees at code 0 (typical corner). At code 510 the follower sources almost no current, so its PMOS output stage runs at the 50 uA of the sink alone, and the output pole with 10 pF moved close to the crossover. The hold capacitor is now 5 pF, which gives 72.7 degrees at the typical corner and 67.9 degrees at the fast corner, and still holds the dither shift to 0.068 LSB.

Loop bench printed no margin
----------------------------

The first tia_ac printed "not measured". The deck read ``$voltageplot.tv`` as one variable name, read the supply after the operating-point plot was gone, and compared margins from plots in which the measured values no longer existed. The deck now writes ``{$voltageplot}.tv``, stores the supply and the first margin with ``set``, and picks the worse margin with ``if``. The double-injection formula was checked on a loop of known gain 31.25.

Filter corner below 148 kHz
---------------------------

With C1 = 2 x C2 drawn exactly, filter_ac read 140 kHz at the typical corner. The op-amp's input adds about 0.23 pF at the plus node, in parallel with C2, which lowers the corner and raises Q. C2 is now drawn that much short (56.4 um square) and C1 is 82 um square, which gives 148.2 kHz.
