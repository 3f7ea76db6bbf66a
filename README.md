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

Every figure below comes from one full CI run of `.ci/run` on a clean clone on this machine (commit 2b43905, 8 cores, empty HOME), unless its row names another run. The unit array, the switch block, the three op-amps and Rf are drawn and extracted (capacitance only), and every bench that holds them simulates the extraction. The bias, the filter's passives, the hold capacitor and the wiring between blocks are schematics, with estimated loads on the wires between blocks. In the From column, "drawn core" means all of the drawn blocks that the bench holds. The logic is the routed netlist of the kit's OpenROAD flow with its extracted net capacitance: whole_power runs it on transistors, and whole_mid and whole_tone run it in d_cosim. The model takes its bit currents, its TIA transfer, its filter and the filter buffer's distortion from block runs on the drawn core at the same corner and seed. The datasheet, doc/datasheet.rst, is the user guide, and its table of electrical characteristics comes from the same run.

| Row | Limit | tt | slow | fast | Bench | From |
|---|---|---|---|---|---|---|
| thd: dithered THD of the 50 kHz tone, worst of 20 seeds | at most -56 dBc | -76.3 | -77.1 | -75.0 | model | model, block runs on the drawn core |
| thd_stretch: the same figure against the stretch goal | at most -62 dBc | -76.3 | -77.1 | -75.0 | model | model, block runs on the drawn core |
| thd_nominal: dithered THD without mismatch (project row) | at most -56 dBc | -80.3 | -81.4 | -78.8 | model | model, block runs on the drawn core |
| thd_plain: undithered THD, worst of 20 seeds (record) | none | -65.1 | -65.5 | -65.0 | model | model, block runs on the drawn core |
| thd_gain on the seed worst without dither (`make thd-gain`) | at least 6 dB | 16.1 | 17.0 | 12.1 | model | model, block runs on the drawn core |
| agreement: model against transistors, 16 codes from 127 to 383 | at most 0.25 LSB | 0.021 | 0.049 | 0.026 | agreement | model and drawn core |
| bow: the same error less the line through its end codes (project row) | at most 0.1 LSB | 0.007 | 0.007 | 0.008 | agreement | model and drawn core |
| filter_match: model's filter against the transistor filter, HD2, HD3 and any harmonic above -90 dBc (project row) | at most 2 dB | 0.56 | 0.69 | 0.13 | agreement | model and drawn filter op-amp |
| tone_thd_tt, tone_thd: THD of the 50 kHz tone at the filter output, harmonic-nulled table | at most -56 dBc | -82.0 | -82.8 | -79.3 | whole_tone | drawn core, routed logic in d_cosim |
| tone_settled: THD change with the window 2 us earlier (project row) | at most 0.5 dB | 0.165 | 0.027 | 0.024 | whole_tone | drawn core, routed logic in d_cosim |
| residual: dither residual at the filter output, code 256 | at most 0.5 LSB p-p | 0.061 | 0.054 | 0.073 | whole_mid | drawn core, routed logic in d_cosim |
| power: supply power with the dither running | at most 1.8 mW | 1.003 | | | whole_power | drawn core, routed logic on transistors |
| residual_power: residual of the same run (project row) | at most 0.5 LSB p-p | 0.008 | | | whole_power | drawn core, routed logic on transistors |
| inl: static INL of each channel through pendith_dac, worst of 20 seeds | at most 1.0 LSB | 0.267 | 0.304 | 0.226 | array_dc | drawn array and switch block |
| pm_tia: TIA loop, worse of codes 0 and 510 | at least 60 deg | 72.2 | 78.9 | 67.7 | tia_ac | drawn core |
| pm_filter: filter buffer loop, worst of codes 0, 256 and 510 | at least 60 deg | 70.7 | 71.0 | 65.7 | filter_ac | drawn core |
| f3db: filter -3 dB frequency | 110 to 200 kHz | 148.6 | 123.7 | 181.0 | filter_ac | drawn core |
| filter_track: largest move of out - vtia over codes 0 to 510 (project row) | at most 0.5 LSB | 0.23 | 0.45 | 0.14 | filter_ac | drawn core |
| filter_hd2: filter alone on a clean 50 kHz sine (stretch) | at most -85 dBc | -89.6 | -91.4 | -89.7 | filter_tone | drawn filter op-amp |
| pm_dump: dump node follower loop (project row) | at least 60 deg | 73.8 | 78.8 | 67.6 | dump_ac | drawn core |
| bit_skew: bit 7 against bit 0 at half current, worse channel (project row) | at most 0.2 ns | 0.022 | 0.048 | 0.014 | dac_skew | drawn array and switch block |
| core offset at code 0 above 0.46 x vdd, mean and mean +- 3 sigma of 20 seeds (record, CI run of commit fd41384) | none | 0.50, -3.50 to 4.49 mV | 0.51, -3.46 to 4.48 mV | 0.61, -3.44 to 4.66 mV | core_dc | drawn core |
| core gain error of the 0 to 510 step, mean and mean +- 3 sigma of 20 seeds (record, CI run of commit fd41384) | none | 2.66, 1.20 to 4.12 % | 9.76, 8.11 to 11.41 % | -5.10, -6.37 to -3.84 % | core_dc | drawn core |
| logic_bench, logic_reset: failures and unknown outputs of the logic testbench | 0 and 0 | 0 and 0 | | | logic_tb | RTL and routed netlist in Icarus |
| flow_setup, flow_hold: worst slack at the slow and fast Liberty corners, 5 % derate | at least 0 ns | 41.31 and 0.111 | | | logic_flow | routed logic |
| flow_routing: routing and antenna violations | 0 | 0 | | | logic_flow | routed logic |

The drawn blocks' own rows are in the section "Drawn blocks" below. In the drawn switch block bit 7 switches before bit 0 in both channels, and dac_skew judges the magnitude of the worse channel.

The transistor tone plays a harmonic-nulled code table: each of the 320 samples of the 50 kHz period is rounded up or down so that the table's quantization error has no component at harmonics 2 to 5 (`scripts/tone_table.py`, floor -121.7 dBc, -131.1 dBc after the filter). A plain rounded table has a floor of -69.5 dBc, or -73.5 dBc after the filter, which is what a plain look-up table gives. whole_tone's THD is therefore the circuit's own, and it is led by the filter buffer's second harmonic. The model runs the same nulled table without mismatch beside its dithered records, so the two compare harmonic by harmonic on one stimulus:

| Harmonic (dBc) | model tt | whole_tone tt | model slow | whole_tone slow | model fast | whole_tone fast |
|---|---|---|---|---|---|---|
| HD2 | -82.1 | -82.1 | -83.8 | -82.9 | -79.8 | -79.4 |
| HD3 | -106.5 | -101.4 | -98.4 | -100.9 | -112.9 | -103.1 |
| HD4 | -125.3 | -106.7 | -112.2 | -106.1 | -135.2 | -104.7 |
| HD5 | -118.9 | -113.0 | -107.5 | -111.4 | -124.2 | -107.1 |
| THD | -82.1 | -82.0 | -83.7 | -82.8 | -79.8 | -79.3 |

Both sides come from the CI run above: the model bench's nominal run at each corner (the one that the row thd_nominal reads) and whole_tone. HD2 agrees within 1 dB. HD3 to HD5 lie below -98 dBc and up to 31 dB apart (design notes, section "Model and transistors below -98 dBc").

The power row holds at the typical corner only, as the specification does. whole_power runs the routed logic on transistors from an ideal supply over one dither period from the dither's first step, and whole_mid runs the logic in d_cosim at every corner through 1 ohm and 200 pF of supply, which is why its residual is larger: the clock-rate current through the supply's resistance reaches the output (design notes, section "Midscale and power benches split for CI time"). The residual is the peak to peak of the filter output over one dither period after the straight line between the window's ends is removed. The model's own midscale residual, which carries the mismatch that the nominal transistor runs leave out, is printed for each seed as a record. All three planted faults of the main configuration are caught in this run: the filter's C1 tied to vss fails f3db, the crossed bit lines 6 and 7 of channel A fail thd_nominal, and the odd LSB given to the higher channel fails logic_bench. Each drawn block's own configuration passes DRC, LVS and extraction, and catches its own planted layout slip (section "Drawn blocks"). LVS allows 1 % in the size of merged parallel devices, so `make test` counts the units on every bit line of the extracted array and catches a planted bit-7 unit drawn as a dummy.

The row thd_gain is held by signoff on every one of the 20 seeds, and seeds that already sit near the test tone's quantization floor gain less than 6 dB (21 of 60 in this run, the least 1.14 dB). The specification holds the bar on the seed worst without dither, so the row stays open with a reason that starts with 'tool:', and `make thd-gain` (scripts/thd_gain.py), which CI runs after sign-off, reads signoff's spec/values.csv and judges that seed at each corner. It is seed 18 at tt and slow and seed 4 at fast in this run.

### Records outside CI

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Midscale mean against its settled value, from 2.5 to 4.5 us of the run (reset released at 0.1 us) | | +0.031 LSB | | mid_drift, `make drift` |
| Midscale mean from 10.5 us on | | within 0.001 LSB | | mid_drift, `make drift` |
| Dither shift of the mean TIA output | 0.059 LSB | 0.158 LSB | 0.071 LSB | dither_charge, `make dither` |
| Output within 1 LSB after power-up | 9.3 us | 13.4 us | 9.4 us | startup |
| Full scale against iref, 8 to 12 uA | within 0.6 % | within 0.4 % | within 0.8 % | iref_range |

These come from `signoff sim signoff/pendith.toml BENCH` on the circuits before the switches, op-amps and Rf were drawn (schematic with the extracted array), and were not rerun on the drawn core.

## Drawn blocks

The blocks nearest the signal are drawn by short KLayout scripts from the kit's device cells (`make layout`), each a leaf cell with its own configuration of kind analog. Every bench of the main configuration that holds a drawn block simulates its C-only extraction. The bias, the filter's resistors and capacitors, the dump node's hold capacitor and the wiring between blocks are still schematics, and the blocks are not yet placed together.

| Cell | Area (um2) | Own rows | tt | slow | fast | Planted slip, caught by |
|---|---|---|---|---|---|---|
| pendith_array | 116276 | array_inl, at most 1.0 LSB over 20 seeds | 0.264 | 0.285 | 0.225 | a unit's drain on the db7 line, LVS |
| pendith_switches | 8402 | switches_skew, bit lines loaded by the extracted array, at most 0.2 ns | 0.019 | 0.049 | 0.015 | bit 3 of channel B's drivers on the wrong switches, LVS |
| pendith_opamp_tia | 15065 | opamp_tia_pm, loop broken inside the TIA's network at codes 0 and 510, at least 60 deg | 69.5 | 73.7 | 65.4 | half of the inn device drained into n2, LVS |
| pendith_opamp_filter | 12574 | opamp_filter_pm, the filter loop with its rated load at codes 0, 256 and 510, at least 60 deg | 70.6 | 70.7 | 65.5 | Rz one track low, its lower head on n1, LVS |
| pendith_opamp_dump | 11166 | opamp_dump_pm, the follower with its hold capacitor and the dump node's load, at least 60 deg | 71.3 | 76.8 | 64.6 | the stack under Cc's bottom plate on the n2 track, LVS |
| pendith_rf | 105 | rf, within 1 % of the kit strip of the gain budget's size | 0.0 | 0.0 | 0.0 | the strip 8.38 um long in place of 8.83 um, the row rf |
| | | rf_cap, extracted capacitance to the substrate, at most 20 fF | 3.20 | 3.20 | 3.20 | |

The rows' figures (LSB, ns, degrees, percent and fF) come from the same CI run of commit 2b43905, each on its extracted block. In that run the TIA and dump op-amps were drawn without the substrate ring round their input pairs. On the ringed cells their rows read 69.5 and 71.3 degrees at tt by `signoff sim`, and 65.4 and 64.6 degrees at their worst corner in the CI run of commit 520eeed, which printed those two cells' areas. The row rf repeats LVS's size check and reads 0.0 by construction, because the C-only extraction holds the same kit device as the reference strip. The heads' contacts and Metal1 straps, which neither LVS nor that row sees, add at most about 3.6 ohm (0.3 % of 1.18 kohm) by hand estimate from the kit's contact and sheet resistances. rf_cap is the row that the drawing can move. Every op-amp's output is one 0.9 um Metal2 band, rated 1.8 mA by the kit's current-density rule, against 0.65 mA drawn by the TIA at code 510 at fast. Each cell passes the kit's KLayout DRC deck with zero errors, which the sign-off runs without its antenna rules and, on a cell that is not a finished tile, without its density rules, so neither has been checked on any drawn cell. The rows of the drawn blocks other than the array's were run without mismatch. The pictures are in doc/ (`make layout-picture`).

## Release

Only SIGNOFF PASS is signed off. The drawn blocks' configurations end SIGNOFF PASS, and the main configuration ends SIGNOFF OPEN, so no release can be cut. signoff/pending holds two items that start with 'tool:' and one of the project's own:

- thd_gain, judged on every seed by signoff and on the seed worst without dither by `make thd-gain`;
- pendith_array_units, the array's unit count that LVS can't see, which tests/test_count_units.py counts in CI;
- ci_time: the CI is over its budget of 30 minutes on 8 cores and 150 CPU minutes (section "CI time").

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the Icarus shim (ivlng), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout with its Python module in `$PYTHON_EXE`, Magic, Netgen and Python 3 with its venv module. The project also needs `signoff`, the sign-off command installed on this machine. Its last line decides: only SIGNOFF PASS is signed off.

Make the Python environment of the scripts and tests first, as CI does. It installs NumPy, pytest and matplotlib into build/venv (and Debian's python3-venv where the venv module is missing), and the Makefile puts that environment first on PATH:

```
make setup
```

Run the main job, the 50 kHz tone on transistors at the typical corner (the logic goes through the flow and the blocks are drawn first):

```
make tone
```

It checks that NumPy and matplotlib import before it starts, prints the simulated time every 4 us of the 36.4 us record (about 16 minutes of one core at tt when run alone, 16.5 minutes for a 38.4 us record in the run behind the design notes' section "Transistor tone at its stimulus's floor"), then the THD and harmonics, and draws the spectrum of the last tone period in build/tone_tt.png. `make tone CORNER=slow` runs another corner.

Run the project's own tests (the measurement scripts, the model, the logic netlist converter and the array's unit count):

```
make test
```

`make signoff` runs `signoff run` on the main configuration, signoff/pendith.toml, and beside it, one after another, on the drawn blocks' own configurations (signoff/pendith_array.toml, pendith_switches.toml, pendith_opamp_tia.toml, pendith_opamp_filter.toml, pendith_opamp_dump.toml and pendith_rf.toml). `.ci/run` does all of it from a clean clone. `make layout` draws every drawn block into build/layout (`make layout-array`, `layout-switches`, `layout-opamp` and `layout-rf` draw one each), `make units` counts the array's units in the extracted netlist, and `make layout-picture` redraws the blocks' pictures in doc/ from their GDS. `make mid` runs whole_mid and `make power` runs whole_power, `make flow` runs the logic's flow alone into build/flow, `make thd-gain` judges the dither gain on the last sign-off run, and `make plots` redraws the datasheet's curves in doc/plots from it. `make dither`, `make drift` and `make crossings` run the benches that stay out of CI, and the benches iref_range, startup, dac_glitch and noise_out run by `signoff sim signoff/pendith.toml BENCH --corner tt,slow,fast`. `make pending` prints the open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| rtl/ | the dither generator and code splitter in SystemVerilog |
| model/ | the real-number model and its testbench, in SystemVerilog |
| benches/ | ngspice decks, and the d_cosim wrappers in benches/cosim/ |
| scripts/ | the logic build and its flow (scripts/flow/), the layout scripts of the drawn blocks (scripts/layout/), the model's block runs and benches (scripts/model/), the INL, THD, residual and power measurements, the dither gain check and the datasheet's plot script |
| signoff/ | the sign-off configurations, the locked limits, the pending list, and the crossings configuration in signoff/crossings/ |
| tests/ | tests of the scripts, the logic testbench in tests/logic/, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet with its curves in doc/plots, the design review table, the design notes and the drawn blocks' pictures, which `make layout-picture` writes |

## CI time

The CI run of commit 2b43905 on a clean clone took 44.4 minutes of wall time and 215 CPU minutes (12,921 s of user and system time of `.ci/run` and every process under it, from `/usr/bin/time -v`) on this machine's 8 cores, with nothing else running, and exited 0. That is over the budget of 30 minutes on 8 cores and 150 CPU minutes, and it stands as the open item ci_time in signoff/pending. The build took 5 minutes, the main configuration's rows 2274 s and its faults 86 s, and the drawn blocks' six configurations ran beside it, one after another, with the tests beside them.

| Bench | Runs | Minutes | Drawn blocks it holds |
|---|---|---|---|
| whole_tone | 3 | 65 | all, routed logic in d_cosim |
| model | 63 | 45 | all, in the block runs |
| whole_power | 1 | 28 | all, routed logic on transistors |
| array_dc | 60 | 13 | array and switches |
| agreement | 3 | 8 | all |
| whole_mid | 3 | 7 | all, routed logic in d_cosim |
| dac_skew | 3 | 6 | array and switches |
| core_dc | 20 | 3 | all |
| filter_ac, tia_ac, dump_ac, filter_tone | 12 | 4 | all |
| logic_flow, logic_tb | 2 | 2 | none |

Each figure is the time from the start to the end of each run's folder, summed over the runs, with six workers on the main configuration and one on the drawn blocks' configurations. Runs side by side slow each other, so the same runs take less alone: whole_tone took 16.5 minutes at tt and 21.3 at slow, and whole_power 23.5 minutes at tt, each by `signoff sim` with two or three other runs on the machine. The sign-off starts the runs in the order of the rows that use them, the locked rows first, so the mismatch runs of array_dc and the model go before whole_power. whole_power started 14.7 minutes into the run and ended 28 minutes later, which set the wall time. On a machine of 2 cores, the estimate is the CPU time over two plus the serial tail, about 108 plus 5 minutes.

A second run, of commit fd41384, took 36.7 minutes and 177 CPU minutes with two changes: the flow runs to its final report in one make run (2.5 minutes in place of 3 for the logic build), and the model's bit currents came from two operating points in place of 17 (22 run minutes in place of 45, so whole_power started 10.4 minutes in). That run failed, because the faster bit-current deck no longer held pendith_dac and so missed the planted crossed bit lines (design notes, section "Bit currents in one operating point"). The deck is back, and HEAD differs from that run only there. Against the earlier run of the same machine (commit 30cb805, 193 CPU minutes), the changes were: whole_mid runs the logic in d_cosim (7 run minutes for three corners, where the logic on transistors took 63.5), whole_power adds one such run at tt, the crossed bit lines rerun three model runs in place of sixty, the loop and core benches solve their operating points by source stepping, and whole_tone plays the nulled table on a 36.4 us record.
