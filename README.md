# Pendith

Pendith is a 9-bit excitation DAC for the bioimpedance channel of a wearable body-sensing SoC, built on IHP SG13G2 lv devices at 1.2 V. Two matched 8-bit binary-weighted current-steering channels carry a 500 kHz triangle dither of 128 codes peak to peak in opposite signs, so the dither cancels in their sum while each channel's INL is averaged over the triangle. A transimpedance amplifier (TIA) sums the two channels, and a unity-gain Sallen-Key Butterworth filter near 150 kHz reconstructs a 50 kHz sine and removes what is left of the dither.

```
 code[8:0] ─►┌───────────────┐ a[7:0] ┌──────────────────┐ iout ┌─────┐ vtia ┌────────┐ out
 dither_en ─►│ pendith_logic │───────►│ pendith_dac      │─────►│ TIA │─────►│ filter │────►
 clk, rst_n ─►│ dither, split │ b[7:0] │ 16 switches with │      └──▲──┘      └────────┘
             └───────────────┘───────►│ 2 x 255 units    │         │ vcm
                                      └──▲─────────▲─────┘         │
                                    dump │         │ vbu           │
                               ┌─────────┴──┐  ┌───┴──────────┐    │
                               │ dump node  │◄─┤ pendith_bias ├────┘
                               │ follower   │  └──────▲───────┘
                               └────────────┘   iref ─┘
```

The unit sources are NMOS sinks that pull current out of the TIA summing node, which the TIA holds at vcm (0.46 x vdd), so the output rises with the code: one LSB is one unit current of 0.5 uA, near 0.6 mV at the output. The current of every bit that is switched off goes to the dump node, which a follower holds at vcm, so each bit's common node sits at the same voltage in both switch states.

## Results

Every figure below comes from one full CI run of `.ci/run` on a clean clone on this machine (commit e2d60dd, 8 cores, empty HOME), made by `signoff run signoff/pendith.toml` and `signoff run signoff/pendith_array.toml`. The unit array is drawn and extracted (capacitance only), and every bench that contains it simulates the extraction. The other analog blocks are schematics with estimated wire loads. The logic is the routed netlist of the kit's OpenROAD flow with its extracted net capacitance: whole_mid runs it on transistors, and whole_tone runs it in d_cosim. The model takes its bit currents, its TIA transfer and its filter from block runs at the same corner and seed. The datasheet, doc/datasheet.rst, gives the same figures as a user guide.

| Row | Limit | tt | slow | fast | Bench | From |
|---|---|---|---|---|---|---|
| thd: dithered THD of the 50 kHz tone, worst of 20 seeds | at most -56 dBc | -77.9 | -77.2 | -76.3 | model | model, extracted bit currents |
| thd_stretch: the same figure against the stretch goal | at most -62 dBc | -77.9 | -77.2 | -76.3 | model | model, extracted bit currents |
| thd_plain: undithered THD, worst of 20 seeds (record) | none | -63.7 | -61.8 | -64.3 | model | model, extracted bit currents |
| thd_gain on the seed worst without dither (`make thd-gain`) | at least 6 dB | 14.2 | 15.3 | 12.4 | model | model, extracted bit currents |
| agreement: model against transistors, 16 codes from 127 to 383 | at most 0.25 LSB | 0.028 | 0.034 | 0.049 | agreement | model and extracted array |
| tone_thd_tt, tone_thd: THD of the 50 kHz tone at the filter output | at most -56 dBc | -70.7 | -71.2 | -69.7 | whole_tone | extracted array, routed logic in d_cosim |
| tone_settled: THD change with the window 2 us earlier (project row) | at most 0.5 dB | 0.000 | 0.075 | 0.001 | whole_tone | extracted array, routed logic in d_cosim |
| residual: dither residual at the filter output, code 256 | at most 0.5 LSB p-p | 0.031 | 0.040 | 0.033 | whole_mid | extracted array, routed logic on transistors |
| power: supply power with the dither running | at most 1.8 mW | 1.006 | 0.859 | 1.171 | whole_mid | extracted array, routed logic on transistors |
| inl: static INL of each channel through pendith_dac, worst of 20 seeds | at most 1.0 LSB | 0.276 | 0.354 | 0.229 | array_dc | extracted array |
| array_inl: INL of the array alone, bit lines at vcm, worst of 20 seeds | at most 1.0 LSB | 0.264 | 0.285 | 0.225 | array_inl | extracted array |
| pm_tia: TIA loop, worse of codes 0 and 510 | at least 60 deg | 68.4 | 73.3 | 65.0 | tia_ac | extracted array |
| pm_filter: filter buffer loop | at least 60 deg | 68.7 | 74.3 | 62.9 | filter_ac | extracted array |
| f3db: filter -3 dB frequency | 110 to 200 kHz | 148.2 | 123.7 | 179.8 | filter_ac | extracted array |
| pm_dump: dump node follower loop (project row) | at least 60 deg | 72.8 | 76.9 | 68.0 | dump_ac | extracted array |
| logic_bench, logic_reset: failures and unknown outputs of the logic testbench | 0 and 0 | 0 and 0 | | | logic_tb | RTL and routed netlist in Icarus |
| flow_setup, flow_hold: worst slack at the slow and fast Liberty corners, 5 % derate | at least 0 ns | 42.26 and 0.127 | | | logic_flow | routed logic |
| flow_routing: routing and antenna violations | 0 | 0 | | | logic_flow | routed logic |

The power row holds at the typical corner only, as the specification does, and the slow and fast figures are records. The residual is the peak to peak of the filter output over one dither period, after the straight line between the window's ends (the drift of the mean, which still settles after the dither starts) is removed. The model's own midscale residual, which carries the mismatch that the nominal transistor runs leave out, reads at most 0.037, 0.029 and 0.046 LSB over the 20 seeds at tt, slow and fast. All three planted faults of the main configuration are caught in this run: the shorted nulling resistor fails pm_filter, the crossed bit lines 6 and 7 of channel A fail thd, and the odd LSB given to the higher channel fails logic_bench. The array's own configuration passes DRC (zero errors in the kit's KLayout deck), LVS and extraction, and its strapped-drain fault fails LVS.

The row thd_gain is held by signoff on every one of the 20 seeds, and seeds that already sit near the test tone's quantization floor gain less than 6 dB (21 of 60 in this run, the least -2.2 dB). The specification holds the bar on the seed worst without dither, so the row stays open with a reason that starts with 'tool:', and `make thd-gain` (scripts/thd_gain.py), which CI runs after sign-off, reads signoff's spec/values.csv and judges that seed at each corner. It is seed 3 at every corner in this run.

The dither shift, the move of the mean TIA output when the dither starts, is measured by `make dither` outside CI because of CI time. With the extracted array it read 0.058, 0.140 and 0.124 LSB at tt, slow and fast (`signoff sim signoff/pendith.toml dither_charge`). It bounds the model's error with the dither running, as the design notes explain. The output noise estimate from `.noise` is in the datasheet, and the crossings of the specification's ranges (`make crossings`, outside CI) are in the design notes.

## Release

Only SIGNOFF PASS is signed off. The main configuration ends SIGNOFF OPEN, because the row thd_gain stands in `signoff/pending` with its 'tool:' reason, so no release can be cut although the stand-in check passes. The project's own open items in `signoff/pending` are the bit skew (bit_skew) and nothing else.

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the Icarus shim (ivlng), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout with its Python module in `$PYTHON_EXE`, Magic, Netgen and Python 3 with NumPy and pytest. `make plots` also needs matplotlib. The project also needs `signoff`, the sign-off command installed on this machine. Its last line decides: only SIGNOFF PASS is signed off.

Run the main job, the 50 kHz tone on transistors at the typical corner (the logic goes through the flow and the array is drawn first):

```
make tone
```

Run the project's own tests (the measurement scripts and the netlist converter):

```
make test
```

`make signoff` runs `signoff run` on the two configurations side by side (signoff/pendith.toml and the array's own signoff/pendith_array.toml), and `.ci/run` does all of it from a clean clone. `make layout` draws the array into build/layout, and `make layout-picture` redraws doc/pendith_array.png from it. `make flow` runs the logic's flow alone into build/flow, `make thd-gain` judges the dither gain on the last sign-off run, and `make plots` redraws the datasheet's curves in doc/plots from it. `make dither` and `make crossings` run the benches that stay out of CI. `make pending` prints the open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| rtl/ | the dither generator and code splitter in SystemVerilog |
| model/ | the real-number model and its testbench, in SystemVerilog |
| benches/ | ngspice decks, and the d_cosim wrappers in benches/cosim/ |
| scripts/ | the logic build and its flow (scripts/flow/), the array's layout script (scripts/layout/array.py), the model's block runs and benches (scripts/model/), the INL, THD, residual and power measurements, the dither gain check and the datasheet's plot script |
| signoff/ | the sign-off configurations, the locked limits, the pending list, and the crossings configuration in signoff/crossings/ |
| tests/ | tests of the scripts, the logic testbench in tests/logic/, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet with its curves in doc/plots, the design review table, the design notes and the array's picture, which `make layout-picture` writes |

## CI time

The CI run of the results above took 1470 s (24.5 minutes) of wall time and 100.4 minutes of CPU (6024 s of user and system time of `.ci/run` and every process under it, from `/usr/bin/time -v`) on this machine's 8 cores, of which the two `signoff run` side by side took 1376 s. The budget is 30 minutes on 8 cores and 180 CPU minutes. The build before sign-off (the logic's flow, the layout and the tests) took about 1.5 minutes.

The wall time of each run below is taken from the times of its files (its deck or header written, its last output written). Every ngspice run holds one core, so its CPU time is near its wall time. Each d_cosim run (whole_tone) is counted as two cores, for the Icarus thread that it holds.

| Bench | Runs | tt | slow | fast | Total | Core-minutes |
|---|---|---|---|---|---|---|
| whole_mid (3 us, routed logic on transistors) | 3 | 16.3 min | 16.9 min | 15.8 min | 49.0 min | 49.0 |
| whole_tone (38.4 us, routed logic in d_cosim) | 3 | 7.1 min | 7.4 min | 7.8 min | 22.3 min | 44.5 |
| model (20 seeds a corner) | 60 | | | | 7.9 min | 7.9 |
| array_dc (20 seeds a corner) | 60 | | | | 5.5 min | 5.5 |
| array_inl (signoff/pendith_array.toml, 20 seeds a corner) | 60 | | | | 2.3 min | 2.3 |
| agreement | 3 | | | | 1.9 min | 1.9 |
| logic_flow | 1 | | | | 1.2 min | 2.4 |
| tia_ac, dump_ac, filter_ac | 9 | | | | 2.0 min | 2.0 |
| logic_tb | 1 | | | | 0.02 min | 0.02 |

The faults took 194 s in the main configuration (filter_ac three times with the shorted nulling resistor, the model at every corner and seed with the crossed bit lines, and logic_tb with the odd LSB given to the higher channel), and 3 s in the array's (its LVS with the strapped drain). They run after the other checks, so they add to the wall time. logic_flow runs on two threads and is counted as two cores.

On 2 cores the runs above add up to about 116 core-minutes, with the faults and the build about 125, so CI would take about 63 minutes against the limit of 120. Run times on this machine vary by up to 1.6 times from one run to another (the same whole_mid deck once took 19.5 to 21.9 minutes a corner where another run took 12.7 to 14.1). At the slower speed this run would take about 39 minutes on 8 cores, over the 30-minute aim, and about 100 minutes on 2 cores. whole_mid sets the wall time. The time guards (60 minutes for whole_mid and whole_tone) are over three times the longest run. dither_charge (about 13 minutes a corner) and noise_out run outside CI, by `make dither` and by `signoff sim`, and the crossings by `make crossings`.
