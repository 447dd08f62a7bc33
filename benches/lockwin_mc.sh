#!/usr/bin/env bash
# Lock window under mismatch
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/lockwin_mc
samples=${SAMPLES:-10}
mkdir -p "$out"

# Give the lock-window row samples in a copy of the configuration
awk -v n="$samples" '{ print } /^name = "lock_window"$/ { print "samples = " n }' \
  signoff/pll.toml > "$out/pll.toml"
grep -q "^samples = $samples\$" "$out/pll.toml" || { echo "lockwin_mc: no lock_window row found" >&2; exit 1; }

# Run the corners, two at a time
status=0
for c in tt slow fast; do
  echo "lockwin_mc: $samples samples at $c" >&2
  signoff sim "$out/pll.toml" lockwin -j 1 --corner "$c" --out "$out/$c" > "$out/$c.txt" 2>&1 &
  while [ "$(jobs -rp | wc -l)" -ge 2 ]; do sleep 5; done
done
wait

# Summarise the thresholds and the rows
for c in tt slow fast; do
  echo "== $c"
  grep -E "^row |lockwin $c" "$out/$c.txt" || { echo "lockwin_mc: no result at $c" >&2; status=1; }
done
exit $status
