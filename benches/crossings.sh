#!/usr/bin/env bash
# Each block's bench once at the crossings that the specification's ranges allow, outside CI:
#   sscold  ss, 1.71 V, -40 C, res and cap high (the slow corner made cold)
#   ffhot   ff, 1.71 V, 125 C, res and cap low  (the fast corner at low supply, hot)
# (sf and fs at 27 C need corners that the locked configuration does not define: not run here.)
# One signoff sim a bench and crossing, in build/crossings/, four at a time; then a summary of the
# rows each met or missed. Results are recorded in doc/runs.md.
set -uo pipefail
cd "$(dirname "$0")/.."
benches=(vco presc outbuf pump spur lockwin)
mkdir -p build/crossings
run() {  # bench crossing args...
  local b=$1 x=$2; shift 2
  signoff sim signoff/pll.toml "$b" --samples 0 --out "build/crossings/$b.$x" "$@" \
    > "build/crossings/$b.$x.txt" 2>&1 || echo "signoff sim failed" >> "build/crossings/$b.$x.txt"
}
for b in "${benches[@]}"; do
  run "$b" sscold --corner slow --at temp=-40 &
  run "$b" ffhot --corner fast --at vdd=1.71 --at temp=125 &
  while [ "$(jobs -rp | wc -l)" -ge 4 ]; do sleep 5; done
done
wait
for f in build/crossings/*.txt; do
  echo "== $(basename "$f" .txt)"
  grep -E "^row |failed" "$f"
done
