#!/usr/bin/env bash
# Pendith logic flow

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
threads="${FLOW_THREADS:-2}"

fail() {
    echo "flow: FAILED: $*" >&2
    exit 1
}

# Check the tools
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no ORFS Makefile in FLOW_HOME (${FLOW_HOME:-unset})"
for tool in openroad yosys make; do
    command -v "$tool" >/dev/null || fail "$tool is missing"
done

# Start from an empty work folder
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/flow.log"
results="$work/results/ihp-sg13g2/pendith_logic/base"
logs="$work/logs/ihp-sg13g2/pendith_logic/base"
reports="$work/reports/ihp-sg13g2/pendith_logic/base"

orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory
    DESIGN_CONFIG="$root/scripts/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME"
    NUM_CORES="$threads" OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)")

# Run the stock flow to its final report in one make run
# The final report extracts the routed design and writes the final netlist,
# with no GDS. One run in place of one a stage saves the Makefile's own start-up,
# about 14 s a run.
echo "flow: synthesis, floorplan, placement, clock tree, routing and final report"
"${orfs[@]}" "$logs/6_report.log" >> "$work/flow.log" 2>&1 || fail "see $work/flow.log"
for stage in 1_synth 2_floorplan 3_place 4_cts 5_route 6_final; do
    [ -s "$results/$stage.odb" ] || fail "no $stage.odb in $results"
done
[ -s "$results/6_final.v" ] || fail "no final netlist in $results"

# Read the worst slacks over both corners
slack="$reports/pendith_slack.txt"
[ -s "$slack" ] || fail "no slack report $slack"
echo "flow: slack by corner"
cat "$slack"
read -r setup hold < <(awk '
    $2 == "setup" && $4 == "hold" && NF == 5 && $3 ~ /^-?[0-9.]+$/ && $5 ~ /^-?[0-9.]+$/ {
        corners++
        if (corners == 1 || $3 < setup) setup = $3
        if (corners == 1 || $5 < hold) hold = $5
        next
    }
    { bad = 1 }
    END { if (bad || corners != 2) exit 1; print setup, hold }' "$slack") || fail "unreadable slack report $slack"

# Read the input window at the clock pin, the worst of every input at both corners
inputs="$reports/pendith_inputs.txt"
[ -s "$inputs" ] || fail "no input window report $inputs"
echo "flow: input window by corner and input"
cat "$inputs"
read -r input_setup input_hold < <(awk '
    $3 == "setup" && $5 == "hold" && NF == 6 && $4 ~ /^-?[0-9.]+$/ && $6 ~ /^-?[0-9.]+$/ {
        if (!($1 in count)) corners++
        count[$1]++
        if (lines++ == 0 || $4 > setup) setup = $4
        if (lines == 1 || $6 > hold) hold = $6
        next
    }
    { bad = 1 }
    END {
        if (bad || corners != 2 || count["slow"] != count["fast"] || count["slow"] < 11) exit 1
        print setup, hold
    }' "$inputs") || fail "unreadable input window report $inputs"

# Count the violations of detailed routing and the antenna check
# The router's count must match its report, so a report in another format
# can't pass as clean.
metrics="$logs/5_2_route.json"
drc="$reports/5_route_drc.rpt"
[ -s "$metrics" ] || fail "no routing metrics $metrics"
[ -f "$drc" ] || fail "no routing violation report $drc"
read -r drc_errors antenna_nets < <(python3 - "$metrics" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]), int(metrics["detailedroute__antenna__violating__nets"]))
PY
) || fail "unreadable routing metrics $metrics"
listed=$(grep -c "violation type" "$drc" || true)
[ "$listed" -eq "$drc_errors" ] || fail "$drc lists $listed violations, the router counted $drc_errors"
echo "flow: $drc_errors detailed routing violations, $antenna_nets nets with antenna violations"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc_errors + antenna_nets))"
echo "input_setup_ns = $input_setup"
echo "input_hold_ns = $input_hold"
