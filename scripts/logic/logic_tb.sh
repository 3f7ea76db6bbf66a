#!/usr/bin/env bash
# Pendith logic testbench

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
cd "$root"
work="${SIGNOFF_DIR:-$(mktemp -d)}"
bench="tests/logic/pendith_logic_tb.sv"
netlist="build/logic/pendith_logic.v"
cells="build/logic/sg13g2_stdcell_nospecify.v"
primitives="${PDK_ROOT:-/nonexistent}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"

fail() {
    echo "logic_tb: FAILED: $*" >&2
    exit 1
}

# Check the tools and inputs
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
for file in "$bench" rtl/pendith_logic.sv "$netlist" "$cells" "$primitives"; do
    [ -s "$file" ] || fail "$file is missing, run make logic"
done

total_failures=0
total_unknown=0

# Compile and run one view of the logic
run_view() {
    local view="$1"
    shift
    local image="$work/logic_tb_$view.vvp"
    local log="$work/logic_tb_$view.log"

    echo "logic_tb: compiling the $view view"
    iverilog -g2012 -s pendith_logic_tb -o "$image" "$bench" "$@" > "$log.compile" 2>&1 \
        || { cat "$log.compile"; fail "iverilog on the $view view"; }

    echo "logic_tb: running the $view view"
    local status=0
    vvp -n "$image" > "$log" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        tail -n 30 "$log"
        fail "vvp on the $view view exited with $status"
    fi
    grep '^MISMATCH' "$log" | head -n 10 | sed "s|^|logic_tb: $view view: |" || true

    # Read the summary line
    local summaries
    summaries=$(grep -c '^summary: ' "$log" || true)
    [ "$summaries" -eq 1 ] || fail "the $view view printed $summaries summary lines, see $log"
    local summary
    summary=$(grep '^summary: ' "$log")
    if ! [[ "$summary" =~ ^summary:\ checks\ ([0-9]+)\ sum_checks\ ([0-9]+)\ failures\ ([0-9]+)\ unknown_outputs\ ([0-9]+)$ ]]; then
        fail "unreadable summary from the $view view: $summary"
    fi
    local checks="${BASH_REMATCH[1]}"
    local failures="${BASH_REMATCH[3]}"
    local unknown="${BASH_REMATCH[4]}"
    [ "$checks" -gt 0 ] || fail "the $view view made no checks"

    echo "logic_tb: $view view: $checks checks, $failures failed, $unknown unknown output samples"
    total_failures=$((total_failures + failures))
    total_unknown=$((total_unknown + unknown))
}

run_view rtl rtl/pendith_logic.sv
run_view gates "$netlist" "$cells" "$primitives"

echo "failures = $total_failures"
echo "unknown_outputs = $total_unknown"
