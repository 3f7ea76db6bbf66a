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

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice by `signoff sim signoff/pendith.toml BENCH --corner CORNER`. Rows that are not met, or not built yet, are listed in `signoff/pending`.

RESULTS_TABLE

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

CI_TIME
