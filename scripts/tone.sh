#!/usr/bin/env bash
# Pendith tone run

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
config="${1:-signoff/pendith.toml}"
corner="${2:-tt}"
jobs="${3:-2}"
run="$root/build/signoff/$(basename "$config" .toml).sim.whole_tone/spec/whole_tone/$corner"
log="$root/build/tone_$corner.log"
picture="$root/build/tone_$corner.png"

cd "$root"
mkdir -p build

# Check the spectrum's plotting before the long run
python3 -c "import numpy, matplotlib" 2>/dev/null || {
    echo "tone: FAILED: $(command -v python3) has no numpy or matplotlib, run make setup first"
    exit 2
}
record=$(sed -n 's/^tran [^ ]* \([0-9.]*u\) .*/\1/p' benches/whole_tone.sp | head -n 1)
[ -n "$record" ] || { echo "tone: FAILED: no tran line in benches/whole_tone.sp"; exit 2; }

# Start the bench and follow the simulated time
echo "tone: signoff sim $config whole_tone --corner $corner, log in ${log#$root/}"
echo "tone: the run takes about 16 minutes on one core"
signoff sim "$config" whole_tone --corner "$corner" -j "$jobs" > "$log" 2>&1 &
sim=$!
start=$(date +%s)
last=""
sleep 5
while kill -0 "$sim" 2>/dev/null; do
    line=$(grep -h "tone bench:" "$run/run.log" 2>/dev/null | tail -n 1 || true)
    if [ -n "$line" ] && [ "$line" != "$last" ]; then
        echo "tone: ${line#tone bench: } of ${record}s after $(( $(date +%s) - start )) s"
        last="$line"
    fi
    sleep 10
done

# Print the figures, then draw the spectrum
status=0
wait "$sim" || status=$?
grep -E "^(whole_tone |row |error)" "$log" || true
if [ "$status" -ne 0 ]; then
    echo "tone: FAILED: signoff sim exited $status, see ${log#$root/}"
    exit "$status"
fi
python3 scripts/tone_spectrum.py "$run/whole_tone.txt" "$picture" --title "whole_tone at $corner, $(git rev-parse --short HEAD 2>/dev/null || echo 'no commit')"
