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

Every figure below comes from one full CI run of `.ci/run` on a clean clone on this machine (commit 30cb805, 8 cores, empty HOME). The unit array, the switch block, the three op-amps and Rf are drawn and extracted (capacitance only), and every bench that holds them simulates the extraction. The bias, the filter's passives, the hold capacitor and the wiring between blocks are schematics, with estimated loads on the wires between blocks. In the From column, "drawn core" means all of the drawn blocks that the bench holds. The logic is the routed netlist of the kit's OpenROAD flow with its extracted net capacitance: whole_mid runs it on transistors, and whole_tone runs it in d_cosim. The model takes its bit currents, its TIA transfer, its filter and the filter buffer's distortion from block runs on the drawn core at the same corner and seed. The datasheet, doc/datasheet.rst, is the user guide; its table of electrical characteristics still holds the figures of an earlier run, and says so.

| Row | Limit | tt | slow | fast | Bench | From |
|---|---|---|---|---|---|---|
| thd: dithered THD of the 50 kHz tone, worst of 20 seeds | at most -56 dBc | -76.3 | -77.1 | -75.0 | model | model, block runs on the drawn core |
| thd_stretch: the same figure against the stretch goal | at most -62 dBc | -76.3 | -77.1 | -75.0 | model | model, block runs on the drawn core |
| thd_plain: undithered THD, worst of 20 seeds (record) | none | -65.1 | -65.5 | -65.0 | model | model, block runs on the drawn core |
| thd_gain on the seed worst without dither (`make thd-gain`) | at least 6 dB | 16.1 | 17.0 | 12.1 | model | model, block runs on the drawn core |
| agreement: model against transistors, 16 codes from 127 to 383 | at most 0.25 LSB | 0.021 | 0.049 | 0.026 | agreement | model and drawn core |
| bow: the same error less the line through its end codes (project row) | at most 0.1 LSB | 0.008 | 0.007 | 0.007 | agreement | model and drawn core |
| filter_match: model's filter against the transistor filter, HD2 to HD5 above -90 dBc (project row) | at most 2 dB | 0.03 | 0 | 0 | agreement | model and drawn filter op-amp |
| tone_thd_tt, tone_thd: THD of the 50 kHz tone at the filter output | at most -56 dBc | -73.2 | -74.9 | -71.5 | whole_tone | drawn core, routed logic in d_cosim |
| tone_settled: THD change with the window 2 us earlier (project row) | at most 0.5 dB | 0.016 | 0.005 | 0.003 | whole_tone | drawn core, routed logic in d_cosim |
| residual: dither residual at the filter output, code 256 | at most 0.5 LSB p-p | 0.007 | 0.008 | 0.006 | whole_mid | drawn core, routed logic on transistors |
| power: supply power with the dither running | at most 1.8 mW | 1.005 | 0.863 | 1.128 | whole_mid | drawn core, routed logic on transistors |
| inl: static INL of each channel through pendith_dac, worst of 20 seeds | at most 1.0 LSB | 0.267 | 0.304 | 0.226 | array_dc | drawn array and switch block |
| array_inl: INL of the array alone, bit lines at vcm, worst of 20 seeds | at most 1.0 LSB | 0.264 | 0.285 | 0.225 | array_inl | drawn array |
| pm_tia: TIA loop, worse of codes 0 and 510 | at least 60 deg | 72.2 | 79.0 | 67.7 | tia_ac | drawn core |
| pm_filter: filter buffer loop, worse of codes 256 and 510 | at least 60 deg | 71.9 | 75.9 | 66.6 | filter_ac | drawn core |
| f3db: filter -3 dB frequency | 110 to 200 kHz | 148.6 | 123.7 | 181.0 | filter_ac | drawn core |
| filter_track: move of out - vtia between codes 256 and 510 (project row) | at most 0.5 LSB | 0.11 | 0.18 | 0.07 | filter_ac | drawn core |
| filter_hd2: filter alone on a clean 50 kHz sine (stretch) | at most -85 dBc | -89.6 | -91.4 | -89.8 | filter_tone | drawn filter op-amp |
| pm_dump: dump node follower loop (project row) | at least 60 deg | 73.8 | 78.8 | 67.6 | dump_ac | drawn core |
| bit_skew: bit 7 against bit 0 at half current (project row) | at most 0.2 ns | 0.021 | 0.048 | 0.010 | dac_skew | drawn array and switch block |
| logic_bench, logic_reset: failures and unknown outputs of the logic testbench | 0 and 0 | 0 and 0 | | | logic_tb | RTL and routed netlist in Icarus |
| flow_setup, flow_hold: worst slack at the slow and fast Liberty corners, 5 % derate | at least 0 ns | 41.31 and 0.111 | | | logic_flow | routed logic |
| flow_routing: routing and antenna violations | 0 | 0 | | | logic_flow | routed logic |

The drawn blocks' own rows are in the section "Drawn blocks" below. In the drawn switch block bit 7 switches before bit 0 (by 0.021, 0.048 and 0.010 ns), and dac_skew judges the magnitude.

The transistor tone's THD sits near its stimulus: the plain test tone (320 rounded codes a period) has a quantization floor of -73.5 dBc after the filter by itself (-72 dBc at fast), and its third harmonic, -74.1, -75.6 and -72.7 dBc at tt, slow and fast, is that floor. Its second harmonic reads -82.5, -84.4 and -79.9 dBc. The model carries the tone with a TPDF dither of 1 LSB, which turns the floor into noise.

The power row holds at the typical corner only, as the specification does, and the slow and fast figures are records. The residual is the peak to peak of the filter output over one dither period after the straight line between the window's ends is removed. The same window read raw, with the drift of the mean left in, gives 0.025, 0.017 and 0.024 LSB, because the mean still settles after the dither starts. The 40 us midscale run at slow (`make drift`, outside CI) shows where it settles. The model's own midscale residual, which carries the mismatch that the nominal transistor runs leave out, reads at most 0.054, 0.041 and 0.067 LSB over the 20 seeds at tt, slow and fast. All three planted faults of the main configuration are caught in this run: the filter's C1 tied to vss fails f3db, the crossed bit lines 6 and 7 of channel A fail thd, and the odd LSB given to the higher channel fails logic_bench. Each drawn block's own configuration passes DRC, LVS and extraction, and catches its own planted layout slip (section "Drawn blocks"). LVS allows 1 % in the size of merged parallel devices, so `make test` counts the units on every bit line of the extracted array and catches a planted bit-7 unit drawn as a dummy.

The row thd_gain is held by signoff on every one of the 20 seeds, and seeds that already sit near the test tone's quantization floor gain less than 6 dB (21 of 60 in this run, the least 1.14 dB). The specification holds the bar on the seed worst without dither, so the row stays open with a reason that starts with 'tool:', and `make thd-gain` (scripts/thd_gain.py), which CI runs after sign-off, reads signoff's spec/values.csv and judges that seed at each corner. It is seed 18 at tt and slow and seed 4 at fast in this run. The worst seeds differ from the earlier run's, because the redrawn op-amps changed the extracted netlist and each seed's mismatch draws moved with it.

### Records outside CI

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Offset at code 0 against 0.46 x vdd | 0.59 mV | 0.59 mV | 0.72 mV | agreement, in CI |
| Gain error of the 0 to 510 step against 510 x 0.5 uA x 1.18 kohm | 2.5 % | 9.5 % | -5.3 % | agreement, in CI |
| DNL of each channel, worst of 20 seeds | 0.50 LSB | 0.56 LSB | 0.43 LSB | array_dc, in CI |
| Midscale mean against its settled value, from 2.5 to 4.5 us of the run (reset released at 0.1 us) | | +0.031 LSB | | mid_drift, `make drift` |
| Midscale mean from 10.5 us on | | within 0.001 LSB | | mid_drift, `make drift` |
| Dither shift of the mean TIA output | 0.059 LSB | 0.158 LSB | 0.071 LSB | dither_charge, `make dither` |
| Output within 1 LSB after power-up | 9.3 us | 13.4 us | 9.4 us | startup |
| Full scale against iref, 8 to 12 uA | within 0.6 % | within 0.4 % | within 0.8 % | iref_range |

The offset and gain error come from the agreement bench's transistor run, the DNL from the same bit currents as the inl row, and the others from `signoff sim signoff/pendith.toml BENCH` on the circuits before the switches, op-amps and Rf were drawn (schematic with the extracted array). They were not rerun on the drawn core. The gain error follows the rppd of Rf and the unit current over the corners, since the reference is a fixed 10 uA.

## Drawn blocks

The blocks nearest the signal are drawn by short KLayout scripts from the kit's device cells (`make layout`), each a leaf cell with its own configuration of kind analog. Every bench of the main configuration that holds a drawn block simulates its C-only extraction. The bias, the filter's resistors and capacitors, the dump node's hold capacitor and the wiring between blocks are still schematics, and the blocks are not yet placed together.

| Cell | Area (um2) | Own row | tt | slow | fast | Planted slip, caught by |
|---|---|---|---|---|---|---|
| pendith_array | 116280 | array_inl, at most 1.0 LSB over 20 seeds | 0.264 | 0.285 | 0.225 | a unit's drain on the db7 line, LVS |
| pendith_switches | 8403 | switches_skew, at most 0.2 ns | 0.020 | 0.050 | 0.007 | bit 3 of channel B's drivers on the wrong switches, LVS |
| pendith_opamp_tia | 14810 | opamp_tia_pm, follower with 2.5 pF, at least 60 deg | 77.3 | 82.6 | 71.4 | one pair drain on n2, LVS |
| pendith_opamp_filter | 12574 | opamp_filter_pm, follower with 10 pF and 100 kohm, at least 60 deg | 70.9 | 75.7 | 64.4 | a Metal3 strap across Rz, LVS |
| pendith_opamp_dump | 10980 | opamp_dump_pm, follower with 5 pF, at least 60 deg | 71.5 | 78.5 | 63.4 | a Metal3 strap across Rz, LVS |
| pendith_rf | 105 | rf, within 1 % of the kit strip of the gain budget's size | 0.0 | 0.0 | 0.0 | the strip 8.38 um long in place of 8.83 um, the row rf |

The rows' figures (ns, degrees and percent) come from the same CI run of commit 30cb805, each on its extracted block. The op-amps are drawn with wider fingers on their PMOS devices and input pairs, and 2 um fingers on every device that mirrors the bias unit (109, 77 and 50 devices in the extraction). The drawn cells add up to about 163,200 um2, as the sign-off prints each cell's area (CELL.area_um2). Each passes the kit's KLayout DRC deck with zero errors, which the sign-off runs without its antenna rules and, on a cell that is not a finished tile, without its density rules, so neither has been checked on any drawn cell. The rows of the drawn blocks other than the array's were run without mismatch. The pictures are in doc/ (`make layout-picture`).

## Release

Only SIGNOFF PASS is signed off. The drawn blocks' configurations end SIGNOFF PASS, and the main configuration ends SIGNOFF OPEN, so no release can be cut. signoff/pending holds two items that start with 'tool:' and two of the project's own:

- thd_gain, judged on every seed by signoff and on the seed worst without dither by `make thd-gain`;
- pendith_array_units, the array's unit count that LVS can't see, which tests/test_count_units.py counts in CI;
- whole_mid_supply: whole_mid runs from an ideal supply, because it stopped at a clock edge in every variant fed through a supply resistance (design notes, section "Midscale bench stops with a resistive supply"). whole_tone, mid_drift and startup run through 1 ohm with 200 pF at the pin.
- ci_time: the CI takes 40.1 minutes and 193 CPU minutes on 8 cores, over its budget (section "CI time").

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the Icarus shim (ivlng), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout with its Python module in `$PYTHON_EXE`, Magic, Netgen and Python 3 with NumPy and pytest. `make plots` and the spectrum picture of `make tone` also need matplotlib. The project also needs `signoff`, the sign-off command installed on this machine. Its last line decides: only SIGNOFF PASS is signed off.

Run the main job, the 50 kHz tone on transistors at the typical corner (the logic goes through the flow and the array is drawn first):

```
make tone
```

It prints the simulated time every 4 us of the 38.4 us record (about 7 minutes), then the THD and harmonics, and draws the spectrum of the last tone period in build/tone_tt.png. `make tone CORNER=slow` runs another corner.

Run the project's own tests (the measurement scripts, the model, the logic netlist converter and the array's unit count):

```
make test
```

`make signoff` runs `signoff run` on the main configuration, signoff/pendith.toml, and beside it, one after another, on the drawn blocks' own configurations (signoff/pendith_array.toml, pendith_switches.toml, pendith_opamp_tia.toml, pendith_opamp_filter.toml, pendith_opamp_dump.toml and pendith_rf.toml). `.ci/run` does all of it from a clean clone. `make layout` draws every drawn block into build/layout (`make layout-array`, `layout-switches`, `layout-opamp` and `layout-rf` draw one each), `make units` counts the array's units in the extracted netlist, and `make layout-picture` redraws the blocks' pictures in doc/ from their GDS. `make flow` runs the logic's flow alone into build/flow, `make thd-gain` judges the dither gain on the last sign-off run, and `make plots` redraws the datasheet's curves in doc/plots from it. `make dither`, `make drift` and `make crossings` run the benches that stay out of CI, and the benches iref_range, startup, dac_glitch and noise_out run by `signoff sim signoff/pendith.toml BENCH --corner tt,slow,fast`. `make pending` prints the open items.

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

The CI run of commit 30cb805 on a clean clone took 40.1 minutes of wall time and 193 CPU minutes (11,607 s of user and system time of `.ci/run` and every process under it, from `/usr/bin/time -v`) on this machine's 8 cores, with nothing else running. Two later runs of the same circuits and benches, on commits 6dd9676 and 5deae3e, took 39.6 and 46.0 minutes (192 and 209 CPU minutes) with identical figures, so the machine's own speed varies by about 15 % from run to run. That is still over the budget of 30 minutes and 180 CPU minutes, and it stands as the open item ci_time in signoff/pending. The build and the drawing took 3 minutes. The main configuration took 1570 s for its rows and 658 s for its faults, and the drawn blocks' six configurations ran beside it (their checks took 536 s in all), with the tests beside them.

| Bench | Runs | Minutes | Drawn blocks it holds |
|---|---|---|---|
| whole_mid | 3 | 63.5 | all, with the routed logic on transistors |
| whole_tone | 3 | 52.0 | all |
| model (rows) | 60 | 27.8 | all, in the block runs |
| model (fault dac_bitlines_crossed) | 60 | 21.5 | all, in the block runs |
| agreement | 3 | 9.7 | all |
| array_dc | 60 | 8.3 | array and switches |
| dac_skew | 3 | 6.8 | array and switches |
| filter_ac, tia_ac, dump_ac, filter_tone | 12 | 8.3 | all |
| filter_ac (fault filter_c1_grounded) | 3 | 3.5 | all |
| logic_flow, logic_tb | 2 | 1.4 | none |

Each figure is the time from the start to the end of each run's folder, summed over the runs. Each run is one ngspice or Python process on one thread, but the rows' stage runs more processes than there are cores (eight workers, the drawn blocks' configurations, the tests, and the Icarus side of each d_cosim run), so the long runs' figures overstate their CPU: whole_tone took 10 to 11.4 minutes a corner by hand with six runs side by side, against 17 minutes here. The sign-off runs the benches with mismatch samples first, so whole_mid starts 4.5 minutes into the rows' stage, and its 21 to 23.5 minutes set the stage's end. The fault stage gives each of the three faults a third of the workers (two on 8 cores), so the crossed bit lines rerun the model's 60 runs on two workers in 11 minutes. dither_charge, mid_drift, noise_out, iref_range, startup and dac_glitch run outside CI, by `make dither`, `make drift` and `signoff sim`, and the crossings by `make crossings`.

Since the CI run of commit 64ffc2d (54.5 minutes, 246 CPU minutes), the op-amps' redrawing has cut their devices from 446 to 236, the model's TIA and filter block runs take DC sweeps in place of an operating point for each point, and whole_mid's record is 0.2 us shorter (design notes, sections "Op-amps with wider fingers on the PMOS devices and pairs", "Model block runs in gmin stepping" and "Midscale bench after the op-amps' redrawing"). whole_mid is the lever that is left: the solver settings that ran it 1.8 to 3.3 times faster stopped at a clock edge.
