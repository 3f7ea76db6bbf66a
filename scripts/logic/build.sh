#!/usr/bin/env bash
# Pendith logic build

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="$root/build/logic"
flow="$root/build/flow"
final="$flow/results/ihp-sg13g2/pendith_logic/base"
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"

fail() {
    echo "logic build: FAILED: $*" >&2
    exit 1
}
trap 'fail "command at line $LINENO returned $?"' ERR

mkdir -p "$out"
cd "$root"

# Synthesise, place and route with the stock flow
echo "logic build: flow, log in build/flow/flow.log"
bash scripts/flow/run.sh "$flow" || fail "the flow, see $flow/flow.log"
cp "$final/6_final.v" "$out/pendith_logic.v"

# Read the routed netlist with the cells' port directions
echo "logic build: routed netlist"
yosys -q -l "$out/read.log" -p "read_liberty -lib $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
    read_verilog $out/pendith_logic.v; hierarchy -check -top pendith_logic; check -assert; \
    write_json $out/pendith_logic.json" > /dev/null || fail "yosys, see $out/read.log"

# Convert the routed netlist to SPICE
# The flow's own clock tree stays in the netlist. Its root buffer must take
# the clock pin, because with the bench source driving the flip-flops
# directly ngspice stopped at a falling clock edge.
echo "logic build: SPICE netlist"
python3 scripts/logic/netlist_to_spice.py "$out/pendith_logic.json" \
    "$cells/spice/sg13g2_stdcell.spice" "$out/pendith_logic.sp" \
    --top pendith_logic --ports clk,rst_n,dither_en,code,a,b,ovr \
    --spef "$final/6_final.spef" --def "$final/6_final.def" --clock clk --registered a,b,ovr
echo "logic build: $(grep -c '^x' "$out/pendith_logic.sp") cells, $(grep -c ' sg13g2_df' "$out/pendith_logic.sp") flip-flops"
grep '^\* Left out' "$out/pendith_logic.sp" || true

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

# Write the nulled tone table that the tone model plays
# The .vvp runs from the sign-off run folder, so the include gives the table's absolute path.
echo "logic build: tone table"
python3 scripts/tone_table.py --table "$out/pendith_tone.mem" --include "$out/pendith_tone.svh" || fail "the tone table"

# Compile the d_cosim models
for model in pendith_cosim pendith_ports_cosim; do
    echo "logic build: d_cosim model $model"
    iverilog -g2012 -s "$model" -I "$out" -o "$out/$model.vvp" \
        "benches/cosim/$model.sv" "$out/pendith_logic.v" \
        "$out/sg13g2_stdcell_nospecify.v" "$cells/verilog/sg13g2_udp.v" || fail "iverilog on $model"
done

# Compile the tone model again holding midscale, for the drift bench
echo "logic build: d_cosim model pendith_cosim holding midscale"
iverilog -g2012 -s pendith_cosim -P pendith_cosim.HOLD_MIDSCALE=1 -I "$out" -o "$out/pendith_mid_cosim.vvp" \
    benches/cosim/pendith_cosim.sv "$out/pendith_logic.v" \
    "$out/sg13g2_stdcell_nospecify.v" "$cells/verilog/sg13g2_udp.v" || fail "iverilog on pendith_cosim holding midscale"

for file in pendith_tone.mem pendith_tone.svh pendith_logic.v pendith_logic.sp sg13g2_stdcell_nospecify.v pendith_cosim.vvp pendith_ports_cosim.vvp pendith_mid_cosim.vvp; do
    [ -s "$out/$file" ] || fail "$out/$file is missing"
done
echo "logic build: done, outputs in build/logic"
