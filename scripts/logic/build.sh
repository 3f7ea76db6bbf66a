#!/usr/bin/env bash
# Pendith logic build

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="$root/build/logic"
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"

fail() {
    echo "logic build: FAILED: $*" >&2
    exit 1
}
trap 'fail "command at line $LINENO returned $?"' ERR

mkdir -p "$out"
cd "$root"

# Synthesise onto sg13g2_stdcell
echo "logic build: synthesis"
yosys -q -c scripts/logic/synth.tcl -l "$out/synth.log" > /dev/null || fail "yosys, see $out/synth.log"

# Convert the gate netlist to SPICE
# The clock enters as leaves of at most 8 flip-flops, the Liberty's fan-out
# limit, so that circuits/pendith.sp can drive them from a tree of kit buffers.
echo "logic build: SPICE netlist"
python3 scripts/logic/netlist_to_spice.py "$out/pendith_logic.json" \
    "$cells/spice/sg13g2_stdcell.spice" "$out/pendith_logic.sp" \
    --top pendith_logic --ports clk,rst_n,dither_en,code,a,b,ovr --clock clk --clock-fanout 8
echo "logic build: $(grep -c '^x' "$out/pendith_logic.sp") cells, $(grep -c ' sg13g2_df' "$out/pendith_logic.sp") flip-flops"

# Copy the cell models for Icarus
# Icarus 13 rejects the specify blocks, and the flip-flops read their inputs
# through delayed_* nets that only the specify blocks drive, so those nets are
# renamed to the pins themselves.
echo "logic build: cell models without specify blocks"
sed -e '/^\s*specify/,/^\s*endspecify/d' -e 's/\bdelayed_\([A-Za-z0-9_]*\)/\1/g' \
    "$cells/verilog/sg13g2_stdcell.v" > "$out/sg13g2_stdcell_nospecify.v"
if grep -q "specify\|delayed_" "$out/sg13g2_stdcell_nospecify.v"; then
    fail "specify blocks or delayed nets left in the cell models"
fi

# Compile the d_cosim models
for model in pendith_cosim pendith_ports_cosim; do
    echo "logic build: d_cosim model $model"
    iverilog -g2012 -s "$model" -o "$out/$model.vvp" \
        "benches/cosim/$model.sv" "$out/pendith_logic.v" \
        "$out/sg13g2_stdcell_nospecify.v" "$cells/verilog/sg13g2_udp.v" || fail "iverilog on $model"
done

for file in pendith_logic.v pendith_logic.sp sg13g2_stdcell_nospecify.v pendith_cosim.vvp pendith_ports_cosim.vvp; do
    [ -s "$out/$file" ] || fail "$out/$file is missing"
done
echo "logic build: done, outputs in build/logic"
