#!/usr/bin/env bash
# Block benches at the crossings of the specification's ranges
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
benches=(vco outbuf pump lockwin divstart)   # each block's shortest bench
crossings=(sscold ffhot sf fs)
mkdir -p "$out"

# Add the crossings to a copy of the configuration
# sscold: the slow corner made cold; ffhot: the fast corner at low supply, hot; sf and fs: the
# skewed processes at 27 C, with the passives at their slow and fast ends against them.
cp signoff/pll.toml "$out/pll.toml"
cat >> "$out/pll.toml" <<'EOF'

[[corner]]
name = "sscold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ffhot"
process = "ff"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "fs"
process = "fs"
vdd = 1.8
temp = 27
res = "low"
cap = "low"
EOF

# Run each bench at each crossing, three at a time
run() {  # bench crossing
  echo "crossings: $1 at $2" >&2
  signoff sim "$out/pll.toml" "$1" --corner "$2" --samples 0 --out "$out/$1.$2" \
    > "$out/$1.$2.txt" 2>&1 || echo "signoff sim failed" >> "$out/$1.$2.txt"
}
for b in "${benches[@]}"; do
  for x in "${crossings[@]}"; do
    run "$b" "$x" &
    while [ "$(jobs -rp | wc -l)" -ge 3 ]; do sleep 5; done
  done
done
wait

# Summarise the rows met and missed
for f in "$out"/*.txt; do
  echo "== $(basename "$f" .txt)"
  grep -E "^row |failed" "$f"
done
