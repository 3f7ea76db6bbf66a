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

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice by `signoff run signoff/pendith.toml` in one full CI run of `.ci/run` on a clean clone on this machine. The slow and fast figures of dither_shift come from `signoff sim signoff/pendith.toml dither_charge --corner slow` (and fast), because CI runs that row at the typical corner only. Rows that are not met, or not built yet, are listed in `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench | From |
|---|---|---|---|---|---|---|
| tone_thd_tt, tone_thd: THD of the 50 kHz tone at the filter output | at most -56 dBc | -64.3 | -62.0 | -62.7 | whole_tone | schematic, logic as gate-level netlist in d_cosim |
| inl: static INL of each channel, worst of 20 seeds | at most 1.0 LSB | 0.200 | 0.282 | 0.174 | array_dc | schematic |
| pm_tia: TIA loop, worse of codes 0 and 510 | at least 60 deg | 67.4 | 71.2 | 63.4 | tia_ac | schematic |
| pm_filter: filter buffer loop | at least 60 deg | 68.7 | 74.3 | 62.8 | filter_ac | schematic |
| f3db: filter -3 dB frequency | 110 to 200 kHz | 148.2 | 123.7 | 179.8 | filter_ac | schematic |
| pm_dump: dump node follower loop (project row) | at least 60 deg | 72.7 | 76.8 | 67.9 | dump_ac | schematic |
| dither_shift: mean move when the dither starts (project row) | at most 0.25 LSB | 0.068 | 0.146 | 0.172 | dither_charge | schematic, logic in d_cosim |
| residual, power | 0.5 LSB, 1.8 mW | not measured | not measured | not measured | whole_mid | schematic, logic on transistors |
| thd, thd_gain, agreement | | not built | | | model, agreement | model |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_routing | | not built | | | logic_tb, logic_flow | RTL, routed logic |

whole_mid runs past its 45 minutes at every corner (see the design notes), so the residual and power rows are open. The tone figures are one period of the plain test tone after 12 us of settling, taken from `whole_tone.txt` by `scripts/spectrum.py thd`.

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the Icarus shim (ivlng), Icarus Verilog, Yosys and Python 3 with NumPy and pytest. The project also needs `signoff`, the sign-off command installed on this machine. Its last line decides: only SIGNOFF PASS is signed off.

Run the main job, the 50 kHz tone on transistors at the typical corner (the logic is synthesised first):

```
make tone
```

Run the project's own tests (the measurement scripts and the netlist converter):

```
make test
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run` does all of it from a clean clone. `make pending` prints the open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| rtl/ | the dither generator and code splitter in SystemVerilog |
| benches/ | ngspice decks, and the d_cosim wrappers in benches/cosim/ |
| scripts/ | the logic build and the INL, THD, residual and power measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the scripts, with their inputs in tests/cases/ |
| doc/ | the design review table and the design notes |

## CI time

One full run of `.ci/run` on a clean clone, on this machine's 8 cores with an empty HOME, took 2752 s (45.9 minutes), of which `signoff run` took 2745 s. The run is set by the whole-circuit benches, which signoff runs side by side:

| Bench | tt | slow | fast |
|---|---|---|---|
| whole_tone (wall time, ngspice and the Icarus thread) | 34.7 min | 34.4 min | 33.8 min |
| whole_mid | stopped at 45 min | stopped at 45 min | stopped at 45 min |
| dither_charge | 11.4 min | not run in CI | not run in CI |

The run passes 45 minutes because the three whole_mid runs use their whole 45 minutes each. To keep the tone runs inside their own 45 minutes, CI runs the dither_shift row at the typical corner only, since every d_cosim run holds two cores.
