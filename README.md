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

Every figure below comes from one full CI run of `.ci/run` on a clean clone on this machine (commit b6a1c79, 8 cores, empty HOME), made by `signoff run signoff/pendith.toml` and `signoff run signoff/pendith_array.toml`. The unit array is drawn and extracted (capacitance only), and every bench that contains it simulates the extraction. The other blocks are schematics with estimated wire loads. whole_mid runs the logic on transistors, and whole_tone runs it as its gate-level netlist in d_cosim. Rows that are not met, or not built yet, are listed in `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench | From |
|---|---|---|---|---|---|---|
| tone_thd_tt, tone_thd: THD of the 50 kHz tone at the filter output | at most -56 dBc | -65.0 | -66.4 | -62.6 | whole_tone | extracted array, logic in d_cosim |
| tone_settled: THD change with the window 2 us earlier (project row) | at most 0.5 dB | 0.011 | 0.031 | 0.003 | whole_tone | extracted array, logic in d_cosim |
| residual: dither residual at the filter output, code 256 | at most 0.5 LSB p-p | 0.028 | 0.033 | 0.038 | whole_mid | extracted array, logic on transistors |
| power: supply power with the dither running | at most 1.8 mW | 0.656 | 0.559 | 0.750 | whole_mid | extracted array, logic on transistors |
| inl: static INL of each channel through pendith_dac, worst of 20 seeds | at most 1.0 LSB | 0.276 | 0.354 | 0.229 | array_dc | extracted array |
| array_inl: INL of the array alone, bit lines at vcm, worst of 20 seeds | at most 1.0 LSB | 0.264 | 0.285 | 0.225 | array_inl | extracted array |
| pm_tia: TIA loop, worse of codes 0 and 510 | at least 60 deg | 66.6 | 71.2 | 62.8 | tia_ac | extracted array |
| pm_filter: filter buffer loop | at least 60 deg | 68.7 | 74.3 | 62.8 | filter_ac | extracted array |
| f3db: filter -3 dB frequency | 110 to 200 kHz | 148.2 | 123.7 | 179.7 | filter_ac | extracted array |
| pm_dump: dump node follower loop (project row) | at least 60 deg | 72.7 | 76.8 | 67.9 | dump_ac | extracted array |

The residual is the peak to peak of the filter output over one dither period, after the straight line between the window's ends (the drift of the mean, which still settles after the dither starts) is removed. The array's own configuration passes DRC (zero errors in the kit's KLayout deck), LVS and extraction, and both planted faults are caught in this run: the shorted nulling resistor fails pm_filter, and the strapped drain fails the array's LVS.

The dither shift (the move of the mean TIA output when the dither starts, a row of the project's own with a bar of 0.25 LSB) is measured by `make dither`, outside CI because of CI time. With the extracted array it read 0.087 LSB at the typical corner (`signoff sim signoff/pendith.toml dither_charge --corner tt`). On the schematic it read 0.068, 0.146 and 0.172 LSB at tt, slow and fast. The crossings of the specification's ranges (`make crossings`, outside CI) are recorded in the design notes.

No release can be cut while `signoff/pending` holds a row of the specification. Today these are thd, thd_gain, agreement, logic_bench, logic_reset, flow_setup, flow_hold and flow_routing, whose model, logic testbench and flow are not built yet.

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the Icarus shim (ivlng), Icarus Verilog, Yosys, KLayout with its Python module in `$PYTHON_EXE`, Magic, Netgen and Python 3 with NumPy and pytest. The project also needs `signoff`, the sign-off command installed on this machine. Its last line decides: only SIGNOFF PASS is signed off.

Run the main job, the 50 kHz tone on transistors at the typical corner (the logic is synthesised and the array drawn first):

```
make tone
```

Run the project's own tests (the measurement scripts and the netlist converter):

```
make test
```

`make signoff` runs `signoff run` on the two configurations side by side (signoff/pendith.toml and the array's own signoff/pendith_array.toml), and `.ci/run` does all of it from a clean clone. `make layout` draws the array into build/layout, and `make layout-picture` redraws doc/pendith_array.png from it. `make dither` and `make crossings` run the benches that stay out of CI. `make pending` prints the open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| rtl/ | the dither generator and code splitter in SystemVerilog |
| benches/ | ngspice decks, and the d_cosim wrappers in benches/cosim/ |
| scripts/ | the logic build, the array's layout script (scripts/layout/array.py) and the INL, THD, residual and power measurements |
| signoff/ | the sign-off configurations, the locked limits, the pending list, and the crossings configuration in signoff/crossings/ |
| tests/ | tests of the scripts, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the design review table, the design notes and the array's picture, which `make layout-picture` writes |

## CI time

The CI run of the results above took 916 s (15.3 minutes) of wall time and 69.4 minutes of CPU (4161 s of user and system time of `.ci/run` and every process under it, from `/usr/bin/time -v`) on this machine's 8 cores, of which the two `signoff run` side by side took 908 s. The budget is 30 minutes on 8 cores and 180 CPU minutes. A second CI run on a clean clone of commit f665619 (a comment changed in whole_tone.sp) took 838 s (14.0 minutes) and 63.8 CPU minutes, with every figure the same.

The wall time of each run below is taken from the times of its files (its deck written, its last output written). Every ngspice run holds one core, so its CPU time is near its wall time. Each d_cosim run (whole_tone) is counted as two cores, for the Icarus thread that it holds, although that thread used about 1 s of CPU in one 8.7-minute run.

| Bench | Runs | tt | slow | fast | Total | Core-minutes |
|---|---|---|---|---|---|---|
| whole_mid (3 us, logic on transistors) | 3 | 13.2 min | 14.1 min | 12.7 min | 39.9 min | 39.9 |
| whole_tone (34.4 us, logic in d_cosim) | 3 | 7.0 min | 7.2 min | 7.5 min | 21.7 min | 43.4 |
| array_dc (20 seeds a corner) | 60 | 1.7 min | 1.5 min | 1.6 min | 4.8 min | 4.8 |
| array_inl (signoff/pendith_array.toml, 20 seeds a corner) | 60 | 0.9 min | 0.7 min | 0.7 min | 2.2 min | 2.2 |
| tia_ac | 3 | 0.3 min | 0.3 min | 0.3 min | 0.9 min | 0.9 |
| dump_ac | 3 | 0.2 min | 0.2 min | 0.1 min | 0.5 min | 0.5 |
| filter_ac | 3 | 0.2 min | 0.2 min | 0.1 min | 0.4 min | 0.4 |

The faults took 27 s (filter_ac three times with the shorted nulling resistor) and 3 s (the array's LVS with the strapped drain), and DRC, LVS and extraction of the array 16 s. The logic build, the layout and the tests take under a minute. The two configurations run side by side, so the wall time on 8 cores is set by the slowest run, whole_mid at the slow corner.

On 2 cores the runs above add up to about 93 core-minutes, so CI would take about 47 minutes plus the minute of building, against the limit of 120 minutes. The same whole_mid deck took 19.5 to 21.9 minutes a corner in an earlier CI run on this machine (commit 750401f), so run times here vary by about 1.6 times from one run to another. At that speed CI would take about 25 minutes on 8 cores, 111 CPU minutes and 75 minutes on 2 cores, all inside the budget. The time guards (60 minutes for whole_mid and whole_tone) are over four times the longest run. The model, its agreement run and the logic's flow, not built yet, have to fit in what is left of the 180 CPU minutes. dither_charge (about 13 minutes a corner) runs outside CI by `make dither`, and the crossings by `make crossings`.
