Pendith datasheet
=================

Pendith is a 9-bit excitation DAC for the bioimpedance channel of a body-sensing SoC, built on IHP SG13G2 lv devices at 1.2 V. It turns a 9-bit code stream at 16 MHz into a voltage at the output of its own reconstruction filter, and is meant to synthesise a 50 kHz sine for the excitation driver.

Two matched 8-bit binary-weighted current-steering channels share one summing transimpedance amplifier (TIA). A triangle dither of 128 codes peak to peak at 500 kHz is added to channel A's code and subtracted from channel B's, so it cancels in the sum while the INL of each channel is averaged over the triangle. A unity-gain Sallen-Key Butterworth filter near 150 kHz removes the clock images and most of what is left of the dither.

.. code-block:: text

     clk, rst_n ─►┌───────────────┐ a[7:0] ┌──────────────────┐ iout ┌─────┐ vtia ┌────────┐ out
      dither_en ─►│ pendith_logic │───────►│ pendith_dac      │─────►│ TIA │─────►│ filter │────►
      code[8:0] ─►│ dither, split │ b[7:0] │ 16 switches,     │      └──▲──┘      └────────┘
            ovr ◄─│ (routed)      │───────►│ 2 x 255 units    │         │ vcm
                  └───────────────┘        └──▲─────────▲─────┘         │
                                         dump │         │ vbu           │
                                    ┌─────────┴──┐  ┌───┴──────────┐    │
                                    │ dump node  │◄─┤ pendith_bias ├────┘
                                    │ follower   │  └──────▲───────┘
                                    └────────────┘   iref ─┘

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Type
     - Function
   * - clk
     - input
     - Clock, 16 MHz. Every code is registered on the rising edge, and reaches the switches two rising edges after it is presented (see Input timing).
   * - rst_n
     - input
     - Reset, active low. Asserted asynchronously, released on the clock.
   * - dither_en
     - input
     - Dither enable. Synchronised, and takes effect at the next zero of the triangle.
   * - code0 to code8
     - input
     - Output code, unsigned, code8 the MSB.
   * - ovr
     - output
     - Asserted for every clock in which a channel code is clamped.
   * - iref
     - analog input
     - Reference current, 10 uA into the pin, which sits at 0.56 to 0.79 V. Every bias current of the block follows it.
   * - out
     - analog output
     - Filter output, rated load 10 pF parallel 100 kohm to vss.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 16
     -
     - MHz
   * - Reference current iref (source impedance 10 Mohm, 1 pF)
     -
     - 10
     -
     - uA
   * - Output load
     -
     - 10 pF parallel 100 kohm
     -
     -
   * - Code with dither on
     - 127
     -
     - 383
     -
   * - Code with dither off
     - 0
     -
     - 510
     -

The three corners that every figure below is judged at are tt (typical devices, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors at their wcs corners) and fast (ff, 1.32 V, 85 C, bcs).

Operation
---------

The unit current sources are NMOS sinks of 0.5 uA that pull current out of the TIA's summing node, which the TIA holds at vcm = 0.46 x vdd. The output therefore rises with the code::

    out = vcm + code x Iu x Rf,    Iu = 0.5 uA,  Rf = 1.18 kohm

One LSB is one unit current, near 0.6 mV at the output, and full scale is 510 LSB (0.30 V). The current of every bit that is switched off goes to the dump node, which a follower holds at vcm, so each bit's common node sits at the same voltage in both switch states and moves no charge into the summing node when the dither toggles it.

The logic registers the code x on each rising clock edge and splits it between the channels. A 5-bit phase counter gives a triangle d that steps by 8 codes a clock between -64 and +64 and repeats every 32 clocks (500 kHz). Channel A gets floor(x / 2) + d, plus the odd LSB when d is at most 0, and channel B gets the rest, so a + b = x at every phase. Giving the odd LSB to the lower channel keeps both codes inside 0 to 255 for every x from 127 to 383. With dither off, a = ceil(x / 2) and b = floor(x / 2). Both channel codes come straight from flip-flops on one edge, so every switch moves at once.

Outside 127 to 383 with dither on, a channel code is clamped to 0 or 255 at the phases where it would leave that range, and ovr is asserted for those clocks. With dither off only code 511 is clamped, because two 8-bit channels reach 510 at most. Reset loads x = 256 and a = b = 128, so the output sits at midscale from power-up and the first edge after release changes nothing. With dither_en high at release, the first step of the triangle appears at the sixth clock edge after release.

No block is self-biased. Every current follows iref through the bias mirror, so there is no zero-current state and no start-up circuit, and no start-up row applies.

Input timing
------------

code, dither_en and rst_n are sampled at the rising edge of clk. The window below is taken at the clk pin by the logic's flow (logic_flow, or ``make flow``) from the routed logic with its extracted net capacitance, at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate and the clock uncertainty of its constraints (0.25 ns for setup, 0.05 ns for hold). Each input is timed over every path group, so rst_n's figures are its recovery and removal times. A negative hold time means that the input may change before the edge. Each figure is the worse of the two corners, and the flow prints the whole table by corner and input in its report pendith_inputs.txt.

.. list-table::
   :header-rows: 1

   * - Input
     - Setup before the rising edge at clk (ns)
     - Hold after the rising edge at clk (ns)
   * - code[7:0]
     - 0.78
     - -0.07
   * - code[8]
     - 0.23
     - 0.30
   * - dither_en
     - 0.76
     - -0.07
   * - rst_n (recovery, removal)
     - 0.24
     - 0.16
   * - Every input, the window that you must meet
     - 0.78
     - 0.30

.. list-table::
   :header-rows: 1

   * - Latency
     - Value
   * - From the sampling edge to the switches
     - 1 clock period plus the clock to output time of a flip-flop
   * - Of dither_en
     - 2 to 3 clocks of synchroniser, then the next zero of the triangle

A code that meets the window at edge n is held in the code register from edge n, and the split codes leave their flip-flops at edge n + 1, so the output moves one clock after the sampling edge, and the output of the filter follows with its group delay (about 1.5 us at 148 kHz). The flow constrains the inputs as if an SoC register launched them on the same clock, 0.1 ns after the clock reaches the flip-flops of this block at the tree's mean arrival, so a clock tree in the SoC that is balanced with this one meets the hold time by construction.

Reference current and start-up
------------------------------

The full-scale step follows iref, so the output's gain is set by the reference. The iref_range bench sweeps iref at codes 0 and 510 through the whole core on transistors (schematic with the extracted array, ``signoff sim signoff/pendith.toml iref_range``, outside CI) and gives the full-scale step against its share of the step at 10 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Unit
   * - Pin voltage at 10 uA (compliance the reference must meet)
     - 0.689
     - 0.792
     - 0.561
     - V
   * - Pin voltage at 15 uA
     - 0.755
     - 0.854
     - 0.639
     - V
   * - Full-scale step at 10 uA
     - 308.5
     - 330.6
     - 285.1
     - mV
   * - Tracking error of the full scale at 8 and 12 uA
     - 0.59, -0.47
     - 0.42, -0.29
     - 0.78, -0.60
     - %
   * - Tracking error at 5 and 15 uA
     - 1.92, -0.99
     - 1.32, 2.16
     - 2.57, -1.28
     - %

The usable range of iref is therefore 8 to 12 uA, over which the full scale tracks the reference within 0.8 %. The loop margins, THD and residual are characterised at 10 uA only.

After power-up with rst_n held low, the output reaches the reset code's level by itself. The startup bench ramps vdd through 1 ohm (200 pF at the pin) and iref together over 1 us, with the switches held at a = b = 128 by kit buffers on the same supply, and times the output into its final level (schematic with the extracted array, ``signoff sim signoff/pendith.toml startup``, outside CI). The bias settles in about 4 us, because the reference charges the gates of every unit source on vbu, and the rest is the filter's own settling.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Unit
   * - Output within 1 LSB, from the end of the supply ramp
     - 9.3
     - 13.4
     - 9.4
     - us
   * - Output within 0.5 LSB
     - 12.5
     - 14.8
     - 10.5
     - us

Release rst_n once the output has settled. The first clock edge after release changes nothing, because reset loads the midscale code.

Electrical characteristics
--------------------------

Every figure of the table comes from the CI run of commit 2b43905 on a clean clone, except the output offset and gain error, which come from the CI run of commit fd41384, the first to run them at every corner (``signoff run`` on every configuration in signoff/), with the array, the switch block, the three op-amps and Rf drawn and extracted (capacitance only) and the bias, the filter's passives and the wiring between blocks as schematics. Three rows come from benches outside CI, run by ``signoff sim signoff/pendith.toml BENCH --corner tt,slow,fast``, and their source says so: the settling and glitch rows at the major carry (dac_glitch) were run before the switches, op-amps and Rf were drawn, and the output noise (noise_out) was run on the drawn core at commit 26b4692. Typ is the typical corner, and Min and Max are the extremes over the three corners. A figure over 20 seeds is the worst seed at each corner, except the output offset and gain error, which give the mean and mean plus or minus 3 sigma over the seeds. The supply power is run at tt alone, as the specification sets it there. The source says whether a figure comes from the model or the transistors, which blocks were drawn, and which bench made it.

.. list-table::
   :header-rows: 1
   :widths: 24 24 8 8 8 8 20

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source (bench)
   * - Resolution
     - 
     - 
     - 9
     - 
     - bit
     - design
   * - Unit current Iu (1 LSB)
     - nominal devices
     - 0.504
     - 0.516
     - 0.524
     - uA
     - model block run on the drawn core (agreement)
   * - LSB at the output
     - nominal devices, from codes 127 and 383
     - 0.559
     - 0.605
     - 0.646
     - mV
     - drawn core, schematic filter (agreement)
   * - Output at code 0, above 0.46 x vdd
     - 20 seeds, mean at tt, and mean - 3 sigma and mean + 3 sigma, the extremes over the corners
     - -3.50
     - 0.50
     - 4.66
     - mV
     - drawn core, schematic filter (core_dc)
   * - Gain error of the 0 to 510 step
     - against 510 x 0.5 uA x 1.18 kohm, iref 10 uA, 20 seeds as above
     - -6.37
     - 2.66
     - 11.41
     - %
     - drawn core, schematic filter (core_dc)
   * - Static INL of each channel
     - dither off, worst of 20 seeds
     - 
     - 0.267
     - 0.304
     - LSB
     - extracted array and switch block (array_dc)
   * - DNL of each channel
     - dither off, worst of 20 seeds
     - 
     - 0.50
     - 0.56
     - LSB
     - extracted array and switch block (array_dc)
   * - THD, dither on
     - 50 kHz at 50 % of full scale with 1 LSB TPDF, worst of 20 seeds
     - 
     - -76.3
     - -75.0
     - dBc
     - model with bit currents and the buffer's fitted distortion from the drawn core (model)
   * - THD, dither off
     - same tone, worst of 20 seeds
     - 
     - -65.1
     - -65.0
     - dBc
     - model with bit currents from the drawn core (model)
   * - THD gain on the seed worst without dither
     - same tone
     - 12.1
     - 16.1
     - 
     - dB
     - model (model, make thd-gain)
   * - THD on transistors
     - harmonic-nulled 50 kHz table, nominal devices
     - 
     - -82.0
     - -79.3
     - dBc
     - drawn core, routed logic in d_cosim (whole_tone); a plain rounded table's own floor after the filter is -73.5 dBc
   * - Second harmonic on transistors
     - same run
     - 
     - -82.1
     - -79.4
     - dBc
     - same (whole_tone)
   * - Filter alone, second harmonic
     - clean 50 kHz sine at the tone's level, rated load
     - 
     - -89.6
     - -89.6
     - dBc
     - drawn filter op-amp, schematic passives (filter_tone)
   * - Dither residual at the output
     - code 256, nominal devices, peak to peak, drift removed, 1 ohm and 200 pF of supply
     - 
     - 0.061
     - 0.073
     - LSB
     - drawn core, routed logic in d_cosim (whole_mid); 0.008 LSB at tt from an ideal supply with the logic on transistors (whole_power)
   * - Dither residual with mismatch
     - code 256, worst of 20 seeds, peak to peak
     - 
     - 0.054
     - 0.067
     - LSB
     - model (model)
   * - Model against transistors
     - 16 codes from 127 to 383, dither off
     - 
     - 0.021
     - 0.049
     - LSB
     - model and drawn core (agreement)
   * - Settling to 0.5 LSB at the major carry
     - channel A 127 to 128 and back, TIA output, the slower direction
     - 23.6
     - 25.9
     - 28.5
     - ns
     - schematic core with the extracted array, commit 99be018 (dac_glitch, outside CI)
   * - Glitch impulse at the major carry
     - same, magnitude of the error over 50 ns, the larger direction
     - 28.4
     - 28.4
     - 31.3
     - LSB ns
     - schematic core with the extracted array, commit 99be018 (dac_glitch, outside CI)
   * - Bit skew, bit 7 against bit 0
     - at half of each bit's current, worse channel
     - 0.014
     - 0.022
     - 0.048
     - ns
     - extracted array and switch block (dac_skew); bit 7 switches first
   * - Supply power
     - code 256, dither running, one dither period
     - 
     - 1.003
     - 
     - mW
     - drawn core, routed logic on transistors, tt only (whole_power)
   * - Filter -3 dB frequency
     - rated load
     - 123.7
     - 148.6
     - 181.0
     - kHz
     - drawn core (filter_ac)
   * - Phase margin, TIA loop
     - worse of codes 0 and 510
     - 67.7
     - 72.2
     - 
     - deg
     - drawn core (tia_ac)
   * - Phase margin, filter loop
     - worst of codes 0, 256 and 510, rated load
     - 65.7
     - 70.7
     - 
     - deg
     - drawn core (filter_ac)
   * - Filter tracking, codes 0 to 510
     - largest move of out - vtia over codes 0, 128, 256, 382 and 510
     - 
     - 0.23
     - 0.45
     - LSB
     - drawn core (filter_ac)
   * - Phase margin, dump node follower
     - worse of codes 0 and 510
     - 67.6
     - 73.8
     - 
     - deg
     - drawn core (dump_ac)
   * - Output noise
     - code 256, dither off, 1 kHz to 1 MHz
     - 49.2
     - 54.4
     - 64.6
     - uV rms
     - drawn core, schematic filter passives, commit 26b4692, a .noise estimate (noise_out, outside CI)
   * - Setup slack of the logic
     - 16 MHz, slow and fast Liberty corners, 5 % derate
     - 41.31
     - 
     - 
     - ns
     - routed logic (logic_flow)
   * - Hold slack of the logic
     - same, inputs 0.1 ns after the tree's mean arrival
     - 0.111
     - 
     - 
     - ns
     - routed logic (logic_flow)
   * - Routing and antenna violations
     - 
     - 
     - 0
     - 
     - 
     - routed logic (logic_flow)
   * - Logic testbench failures, unknown outputs after reset
     - RTL and routed netlist
     - 
     - 0, 0
     - 
     - 
     - Icarus (logic_tb)

Every row of the specification holds at every corner except where Open items below says otherwise. The specification's limits are an INL of at most 1.0 LSB, a dithered model THD of at most -56 dBc (stretch goal -62 dBc) with at least 6 dB of gain on the seed worst without dither, a dither residual of at most 0.5 LSB, phase margins of at least 60 degrees, a -3 dB frequency of 110 to 200 kHz, at most 1.8 mW at the typical corner, and agreement of the model within 0.25 LSB.

Typical curves
--------------

The curves are drawn by ``make plots`` (scripts/datasheet_plots.py) from the run folders of the sign-off run named under Electrical characteristics.

The model's spectrum at the filter output, over 64 periods of the 50 kHz test tone, on the seed that is worst without dither at the typical corner. The tone carries a TPDF dither of 1 LSB peak, and its amplitude is 126.75 LSB so that the tone and its TPDF dither stay inside codes 128 to 383.

.. image:: plots/model_spectrum.png

The static INL of both channels through pendith_dac with the extracted array and switch block, over the 20 mismatch seeds at the typical corner, against the line through each channel's codes 0 and 255.

.. image:: plots/inl.png

The filter's response from the TIA output to the filter output with its rated load, at the three corners (extracted op-amp, schematic passives). Above its notch near 2.5 MHz the response rises again to about -35 dB, because the buffer's output impedance lets C1 couple the input to the output, as in every Sallen-Key low pass, so the clock images at 16 MHz and above are attenuated by about 35 to 38 dB.

.. image:: plots/filter_response.png


Output noise
------------

ngspice has no periodic noise analysis and its devices make no noise in a transient run, so the output noise is an estimate from ``.noise`` on the analog core at midscale (a = b = 128) with the dither stopped, the reference current fed through its 10 Mohm source impedance and the rated load on the output. The figures come from one run of ``signoff sim signoff/pendith.toml noise_out --corner tt,slow,fast`` at commit 26b4692, outside CI, on the drawn core: the array, the switch block, the three op-amps and Rf as their extraction (capacitance only), with the bias and the filter's passives as schematics. In the same run the deck checks that the kit's rppd resistors make noise: a lone strip's noise reads 1.0003, 1.0003 and 1.0002 times 4kTR at tt, slow and fast. The band from 1 kHz to 1 MHz holds the tone, its harmonics up to the fifth and the filter's roll-off. The noise with the dither running, which the switching adds, is not estimated.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Unit
   * - Output noise, 1 kHz to 1 MHz
     - 54.4
     - 49.2
     - 64.6
     - uV rms
   * - Output noise, 1 kHz to 100 MHz
     - 131.8
     - 128.8
     - 142.6
     - uV rms
   * - Spot noise at 50 kHz
     - 92.2
     - 93.2
     - 96.1
     - nV/sqrt(Hz)

In the 1 MHz band the noise at tt is 0.09 LSB rms (54.4 uV against the LSB of 0.605 mV at the output under Electrical characteristics), near 60 dB below a sine of 50 % of full scale.


Layout
------

The blocks nearest the signal are drawn, each by its own short KLayout script from the kit's device cells (``make layout``), and each is a leaf cell with its own sign-off configuration. Every bench that contains a drawn block simulates its extraction (capacitance only). The bias, the filter's resistors and capacitors, the dump node's hold capacitor and the wiring between blocks are schematics, with estimated loads on the wires between blocks and from the flip-flops to the switch block. The logic is the routed netlist of the kit's OpenROAD flow with its extracted net capacitance. The blocks are not yet placed together, so the core has no drawn outline.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Cell
     - Area (um2)
     - Drawing
   * - pendith_array
     - 116280
     - 2 x 255 units and a ring of dummies on one grid, a common centroid for each bit of each channel, the two channels alternating. vss has a Metal3 mesh over every row and column.
   * - pendith_switches
     - 8403
     - 16 slices of identical column places beside the array's bit lines, channel A and B of each bit a mirrored pair, so every bit sees the same gate wiring.
   * - pendith_opamp_tia
     - 15065
     - Pair and load split into cells placed A B B A, with a dummy at each end of the pair. The pair's 20 um fingers sit inside a ring of substrate tie. Cc is one MIM plate and Rz one rppd strip.
   * - pendith_opamp_filter
     - 12574
     - As the TIA's, with the filter's sizes. Its pair's 6 um fingers lie within 20 um of the substrate strip below the row and have no ring.
   * - pendith_opamp_dump
     - 11166
     - As the TIA's, with the dump follower's sizes.
   * - pendith_rf
     - 105
     - One rppd strip between two dummy strips of its own size, the dummies' heads tied to the substrate.

The drawn cells add up to about 163,600 um2. Each area is the one that the sign-off prints for the cell (CELL.area_um2), in the run of its own configuration.

Each cell passes the kit's DRC deck with zero errors and matches its schematic in LVS. The sign-off DRC leaves out the antenna rules, and the density rules on a cell that is not a finished tile, so neither has been checked on any drawn cell. LVS allows 1 % in the size of merged parallel devices, so a project test counts the units on every bit line of the extracted array. Each configuration has one row on its block alone and one planted layout slip that it catches:

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Configuration
     - Row
     - Planted slip, and what catches it
   * - pendith_array
     - array_inl, at most 1.0 LSB over 20 seeds
     - a bit-7 unit's drain strapped to the db7 line, LVS
   * - pendith_switches
     - switches_skew, bit 7 against bit 0 with the bit lines loaded by the extracted array, at most 0.2 ns
     - the drivers of bit 3 of channel B drawn to the wrong switches, LVS
   * - pendith_opamp_tia
     - opamp_tia_pm, the loop broken inside the TIA's own network at codes 0 and 510, at least 60 degrees
     - half of the inn device drained into n2, LVS
   * - pendith_opamp_filter
     - opamp_filter_pm, the filter loop with its rated load at codes 0, 256 and 510, at least 60 degrees
     - Rz placed one track low, so that its lower head lands on n1, LVS
   * - pendith_opamp_dump
     - opamp_dump_pm, the follower with its 5 pF hold capacitor and the dump node's load, at least 60 degrees
     - the stack under Cc's bottom plate on the n2 track, LVS
   * - pendith_rf
     - rf, the drawn strip within 1 % of the kit strip of the gain budget's size, which repeats LVS's size check, and rf_cap, its extracted capacitance to the substrate, at most 20 fF
     - the strip drawn 8.38 um long in place of 8.83 um, the row rf (and LVS)

.. image:: pendith_array.png
   :width: 60 %

.. image:: pendith_switches.png
   :width: 30 %

.. image:: pendith_opamp_tia.png
   :width: 60 %

.. image:: pendith_opamp_filter.png
   :width: 60 %

.. image:: pendith_opamp_dump.png
   :width: 60 %

.. image:: pendith_rf.png
   :width: 25 %

Not characterised
-----------------

The following have not been run, or have been run only in part, and you should not rely on them:

- Noise with the dither running. ngspice has no periodic noise analysis, so the figure above is a ``.noise`` estimate with the dither stopped.
- The share of each source in the output noise of the drawn core.
- The loop margins, THD and residual at reference currents other than 10 uA, and at codes with dither on outside 127 to 383.
- Supply rejection. Every whole-circuit bench but whole_power feeds vdd through 1 ohm with 200 pF at the pin, and whole_power runs from an ideal supply. The residual through the supply resistance (whole_mid, 0.061 LSB at tt) is several times the one from an ideal supply (whole_power, 0.008 LSB), which shows that clock-rate supply current reaches the output.
- The transistor THD at any tone but the harmonic-nulled 50 kHz table, and the transistor THD with mismatch, which the model carries instead.
- The supply power at the slow and fast corners, because whole_power runs at tt alone.
- The bias, the filter's passives and the dump node's hold capacitor in layout, and the drawn blocks placed together. The drawn cells' DRC leaves out the antenna and density rules, and their rows were run without mismatch except the array's.
- Timing of the logic at corners other than the kit's slow and fast Liberty corners, and gate-level races, because the gate-level runs in Icarus use cell models with no delays.

Open items
----------

Only SIGNOFF PASS is signed off, and the sign-off of the main configuration ends SIGNOFF OPEN, so no release can be cut yet. The items still open in ``signoff/pending`` are:

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Item
     - Figure
     - Reason
   * - thd_gain
     - least gain 1.14 dB over 60 seeds, 12.1 dB on the seed worst without dither
     - signoff holds the 6 dB bar on every seed, and seeds that already sit near the test tone's quantization floor gain little. The specification holds it on the seed worst without dither, which the project check ``make thd-gain`` judges in CI, and which meets it at every corner.
   * - pendith_array_units
     - 2^k units on each bit line, 102 dummies
     - LVS allows 1 % in the size of merged parallel devices, so one unit more or less on a bit-7 line passes it. A project test counts the units in the extracted netlist in CI.
   * - ci_time (the project's own)
     - 
     - The CI is over its budget of 30 minutes on 8 cores and 150 CPU minutes, so it does not yet fit a CI machine of 2 cores and 120 minutes.
