#!/usr/bin/env bash
# Stand-ins swapped for transistors
set -euo pipefail
cd "$(dirname "$0")/.."
src=build/signoff/pll.sim.loop/spec/loop/tt
[ -f "$src/header.spice" ] && [ -f "$src/cells.spice" ] || { echo "swaps: run 'make lock' first" >&2; exit 1; }
order=(lf bias refbuf pfd lockwin cp,icorr)
left="lf,bias,refbuf,pfd,lockwin,cp,icorr"
steps=("$left")
for blk in "${order[@]}"; do
  for b in ${blk//,/ }; do left=$(echo ",$left," | sed "s/,$b,/,/; s/^,//; s/,$//"); done
  steps+=("$left")
done
mkdir -p build/swaps
failed=0
i=0
for s in "${steps[@]}"; do
  d=build/swaps/step$i; mkdir -p "$d"
  echo "swaps: step $i, stand-ins [${s:-ring and dividers only}]"
  # run one step at a time: each takes a few minutes on one core
  if SPICE_USERINIT_DIR=$PWD/build/signoff/pll.sim.loop/spice SIGNOFF_CORNER=tt SIGNOFF_TEMP=27 \
     SIGNOFF_HEADER=$PWD/$src/header.spice SIGNOFF_NETLIST=$PWD/$src/cells.spice SIGNOFF_DIR=$PWD/$d \
     SIGNOFF_VDD=1.8 LOOP_STANDINS="$s" python3 benches/loop.py loop --form settle > "$d/figures.txt" 2> "$d/error.txt"; then
    echo "swaps: step $i: $(grep -E '^(tail_pp_ps|fout_err_pct|settle_us|model_err_pct|vctrl_end_v) =' "$d/figures.txt" | tr '\n' ' ')"
  else
    echo "swaps: step $i failed: $(tail -1 "$d/error.txt")"
    failed=1
  fi
  i=$((i + 1))
done
exit $failed
