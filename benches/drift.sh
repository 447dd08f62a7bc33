#!/usr/bin/env bash
# Drift after band search: the model at slow and fast, supply and temperature both ways
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/drift
mkdir -p "$out"

# Measure the blocks at each condition
measure() {  # name corner at...
  local name=$1 corner=$2; shift 2
  echo "drift: measuring $name" >&2
  signoff sim signoff/pll.toml model --corner "$corner" --samples 0 --out "$out/$name" "$@" \
    > "$out/$name.txt" 2>&1
  local f
  f=$(find "$out/$name" -name params.json | head -1)
  [ -n "$f" ] || { echo "drift: $name left no params.json (see $out/$name.txt)" >&2; return 1; }
  cp "$f" "$out/$name.json"
}
# each at its own supply and temperature only: signoff sim runs every row's `at` at every corner
measure slow slow --at temp=125 &
measure slow_vdd_high slow --at vdd=1.89 &
measure slow_cold slow --at temp=-40 &
measure fast fast --at temp=-40 &
wait
measure fast_vdd_low fast --at vdd=1.71 &
measure fast_hot fast --at temp=125 &
wait

# Calibrate at one condition, lock at the other, both ways
status=0
for p in slow fast; do
  for other in $( [ $p = slow ] && echo "slow_vdd_high slow_cold" || echo "fast_vdd_low fast_hot" ); do
    for f in "$out/$p.json" "$out/$other.json"; do
      [ -f "$f" ] || { echo "drift: $f is missing: pair not run" >&2; status=1; continue 2; }
    done
    python3 model/drift.py "$out/$p.json" "$out/$other.json" || status=1
    python3 model/drift.py "$out/$other.json" "$out/$p.json" || status=1
  done
done
exit $status
