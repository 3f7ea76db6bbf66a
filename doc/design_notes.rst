Design notes
============

Each entry is a failure met while the first cut of Pendith was built, with its cause and its fix. Figures come from the schematic on the typical corner unless the entry says otherwise, and each names the bench that gave it.

Unit current above 0.5 uA
-------------------------

The array_dc bench reads a unit current of 0.513 to 0.520 uA at the typical corner, about 4 % above the plan. The reference diode of the bias sits at a drain voltage of vbu (0.34 V), while the array's units sit at the summing node less the switch drop (near 0.54 V), so channel-length modulation raises the unit current. The error is a gain error only and moves no INL figure. No fix was made. The model will take the bit currents from the block runs, so it carries the same gain.

Bit skew over its budget
------------------------

The switch_tran bench shows the bit-7 switch 0.39 ns later than the bit-0 switch at the typical corner, against a budget of 0.2 ns. The drivers scale with the switch width, but the wire load estimated on the bit-7 line is larger. The skew adds to the glitch at the major carry. It is left open until the array is drawn and the real wire loads are known.

Midscale bench stops at 4.53 us
-------------------------------

whole_mid stopped at the typical corner with "timestep too small" at 4.53 us, naming the node iref. The stop repeats at the same time point, 0.4 ns after a rising clock edge. See the entry below on its cause and fix.

Clock read twice in the tone bench
----------------------------------

In the first cut of whole_tone the logic in d_cosim sent unknown outputs after reset release, so every switch read half supply. The adc_bridge on the clock had thresholds at 40 % and 60 % of vdd and reports an unknown level in between, so the flip-flop models saw two rising edges (0 to unknown, unknown to 1) on each clock edge. The bridges now sense at one threshold, half the supply.

Mean output moves with the dither
---------------------------------

A bit that is steered to the dump node at vdd holds its common node near 0.75 V, and near 0.54 V when steered to the summing node. At each turn-on the common node is discharged by the unit sources, so less current is drawn from the summing node for a moment and the TIA output falls. The charge is not returned at turn-off, because the dump side then recharges the node. See the dither_charge bench for the measured shift.

Tone distortion above the static transfer
-----------------------------------------

The static transfer of the whole core (operating points at nine codes from 128 to 383, dither off) predicts a second harmonic near -68 dBc, while whole_tone read -56.4 dBc for the second harmonic at the typical corner. The difference is dynamic and depends on the code, which points at the switch charge of the entry above.
