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
     - Clock, 16 MHz. Every code is registered on the rising edge.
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
     - Reference current, 10 uA into the pin. Every bias current of the block follows it.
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

Electrical characteristics
--------------------------

Every figure comes from the CI run of commit e2d60dd on a clean clone (``signoff run signoff/pendith.toml`` and ``signoff run signoff/pendith_array.toml``), except where the source names a bench that runs outside CI: those were run by ``signoff sim signoff/pendith.toml BENCH --corner tt,slow,fast`` on the same circuits. Typ is the typical corner, and Min and Max are the extremes over the three corners. A figure over 20 seeds is the worst seed at each corner. The source says whether a figure comes from the model, the schematic or the extracted array, and which bench made it.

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
     - 0.506
     - 0.516
     - 0.524
     - uA
     - model block run, extracted array (agreement)
   * - LSB at the output
     - nominal devices, from codes 127 and 383
     - 0.560
     - 0.606
     - 0.649
     - mV
     - schematic and extracted array (agreement)
   * - Output at code 0
     -
     -
     - 0.46 x vdd
     -
     - V
     - design (vcm)
   * - Static INL of each channel
     - dither off, worst of 20 seeds
     -
     - 0.276
     - 0.354
     - LSB
     - extracted array (array_dc)
   * - THD, dither on
     - 50 kHz at 50 % of full scale with 1 LSB TPDF, worst of 20 seeds
     -
     - -77.9
     - -76.3
     - dBc
     - model with extracted bit currents (model)
   * - THD, dither off
     - same tone, worst of 20 seeds
     -
     - -63.7
     - -61.8
     - dBc
     - model with extracted bit currents (model)
   * - THD gain on the seed worst without dither
     - same tone
     - 12.4
     - 14.2
     -
     - dB
     - model (model, make thd-gain)
   * - THD on transistors
     - plain 50 kHz tone, nominal devices
     -
     - -70.7
     - -69.7
     - dBc
     - schematic, extracted array, routed logic in d_cosim (whole_tone)
   * - Dither residual at the output
     - code 256, nominal devices, peak to peak
     -
     - 0.031
     - 0.040
     - LSB
     - schematic, extracted array, routed logic on transistors (whole_mid)
   * - Dither residual with mismatch
     - code 256, worst of 20 seeds, peak to peak
     -
     - 0.037
     - 0.046
     - LSB
     - model (model)
   * - Model against transistors
     - 16 codes from 127 to 383, dither off
     -
     - 0.028
     - 0.049
     - LSB
     - model and extracted array (agreement)
   * - Shift of the mean when the dither starts
     - codes 128, 256 and 383
     -
     - 0.058
     - 0.140
     - LSB
     - schematic, extracted array (dither_charge, outside CI)
   * - Supply power
     - code 256, dither running
     - 0.859
     - 1.006
     - 1.171
     - mW
     - schematic, extracted array, routed logic on transistors (whole_mid)
   * - Filter -3 dB frequency
     - rated load
     - 123.7
     - 148.2
     - 179.8
     - kHz
     - schematic (filter_ac)
   * - Filter attenuation at 16 MHz
     - rated load
     - 39.6
     - 40.6
     - 41.5
     - dB
     - schematic (filter_ac)
   * - Phase margin, TIA loop
     - worse of codes 0 and 510
     - 65.0
     - 68.4
     -
     - deg
     - schematic, extracted array (tia_ac)
   * - Phase margin, filter loop
     - rated load
     - 62.9
     - 68.7
     -
     - deg
     - schematic (filter_ac)
   * - Phase margin, dump node follower
     - worse of codes 0 and 510
     - 68.0
     - 72.8
     -
     - deg
     - schematic, extracted array (dump_ac)
   * - Output noise
     - code 256, dither off, 1 kHz to 1 MHz
     - 46.8
     - 50.9
     - 58.9
     - uV rms
     - schematic and extracted array, .noise estimate (noise_out, outside CI)
   * - Setup slack of the logic
     - 16 MHz, slow and fast Liberty corners, 5 % derate
     - 42.26
     -
     -
     - ns
     - routed logic (logic_flow)
   * - Hold slack of the logic
     - same
     - 0.127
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

The static INL of both channels through pendith_dac with the extracted array, over the 20 mismatch seeds at the typical corner, against the line through each channel's codes 0 and 255.

.. image:: plots/inl.png

The filter's response from the TIA output to the filter output with its rated load, at the three corners (schematic). Above its notch near 4 MHz the response rises again to about -40 dB, because the buffer's output impedance lets C1 couple the input to the output, as in every Sallen-Key low pass, so the clock images at 16 MHz and above are attenuated by about 40 dB.

.. image:: plots/filter_response.png


Output noise
------------

ngspice has no periodic noise analysis and its devices make no noise in a transient run, so the output noise is an estimate from ``.noise`` on the analog core at midscale (a = b = 128) with the dither stopped, the reference current fed through its 10 Mohm source impedance and the rated load on the output (``signoff sim signoff/pendith.toml noise_out --corner tt,slow,fast``, schematic with the extracted array, outside CI). The same deck checks that the kit's rppd resistors make noise: a lone strip's noise reads 1.0003 times 4kTR at the typical corner. The band from 1 kHz to 1 MHz holds the tone, its harmonics up to the fifth and the filter's roll-off. The noise with the dither running, which the switching adds, is not estimated.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Unit
   * - Output noise, 1 kHz to 1 MHz
     - 50.9
     - 46.8
     - 58.9
     - uV rms
   * - Output noise, 1 kHz to 100 MHz
     - 100.9
     - 93.6
     - 115.3
     - uV rms
   * - Spot noise at 50 kHz
     - 90.3
     - 91.5
     - 93.7
     - nV/sqrt(Hz)

In one run of the same deck at the typical corner, made before the TIA's output stage was resized, the largest sources at 50 kHz were the filter's two rppd strips (near 55 and 50 nV/sqrt(Hz)), the filter's op-amp (39), the TIA's op-amp (31) and the bias reference (25). In the 1 MHz band the noise is 0.08 LSB rms, near 61 dB below a sine of 50 % of full scale.


Layout
------

Only the unit array is drawn. Its 2 x 255 units and a ring of dummies are placed on one grid with a common centroid for each bit of each channel, and the two channels alternate, so a linear gradient moves both alike. The array passes the kit's DRC deck with zero errors and matches its schematic in LVS. The sign-off DRC leaves out the antenna rules, and the density rules on a cell that is not a finished tile, so neither has been checked on the array. LVS allows 1 % in the size of merged parallel devices, so a project test counts the units on every bit line of the extracted netlist. Every bench that contains the array simulates its extraction (capacitance only). The other blocks are schematics with estimated wire loads, and the logic is the routed netlist of the kit's OpenROAD flow with its extracted net capacitance.

.. image:: pendith_array.png
   :width: 60 %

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
     - least gain -2.2 dB over 60 seeds, 12.4 dB on the seed worst without dither
     - signoff holds the 6 dB bar on every seed, and seeds that already sit near the test tone's quantization floor gain little. The specification holds it on the seed worst without dither, which the project check ``make thd-gain`` judges in CI, and which meets it at every corner.
   * - bit_skew (the project's own)
     - 0.33 ns at tt, 0.46 ns slow, 0.26 ns fast
     - Bit 7 switches later than bit 0 through pendith_dac with the extracted array, over the project's budget of 0.2 ns (dac_skew, outside CI). The residual and THD rows hold with it.

