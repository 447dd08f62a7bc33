#!/usr/bin/env bash
# The loop closed on behavioural stand-ins (benches/standins.sp), then with the blocks swapped for
# their transistors one at a time, at tt (the pump and its corrector together: the pump takes its
# current from the corrector). Each step runs benches/loop.py in its own folder under
# build/swaps/, with the tt header and cells of the last `make lock` run, up to 3 at a time. The
# ring is swapped last: its step is the whole transistor loop, which is `make lock` itself, so its
# figures are read from that run. Prints one line a step: the stand-ins left, then the figures.
# ngspice reads signoff's own start-up file (SPICE_USERINIT_DIR), as in the signoff run. Not part of CI.
set -euo pipefail
cd "$(dirname "$0")/.."
src=build/signoff/pll.sim.loop/spec/loop/tt
[ -f "$src/header.spice" ] && [ -f "$src/cells.spice" ] || { echo "swaps: run 'make lock' first" >&2; exit 1; }
order=(lf bias refbuf pfd lockwin cp,icorr presc45,ctr div2 outbuf)
all="lf,bias,refbuf,pfd,lockwin,cp,icorr,ring,presc45,ctr,div2,outbuf"
left="$all"
steps=("$left")
for blk in "${order[@]}"; do
  for b in ${blk//,/ }; do left=$(echo ",$left," | sed "s/,$b,/,/; s/^,//; s/,$//"); done
  steps+=("$left")
done
mkdir -p build/swaps
i=0
for s in "${steps[@]}"; do
  d=build/swaps/step$i; mkdir -p "$d"
  ( SPICE_USERINIT_DIR=$PWD/build/signoff/pll.sim.loop/spice \
    SIGNOFF_HEADER=$PWD/$src/header.spice SIGNOFF_NETLIST=$PWD/$src/cells.spice SIGNOFF_DIR=$PWD/$d \
    SIGNOFF_VDD=1.8 LOOP_STANDINS="$s" LOOP_TSTOP=3e-6 python3 benches/loop.py > "$d/figures.txt" 2> "$d/error.txt" \
    || echo "failed" >> "$d/figures.txt" ) &
  i=$((i + 1))
  while [ "$(jobs -rp | wc -l)" -ge 3 ]; do sleep 5; done
done
wait
i=0
for s in "${steps[@]}"; do
  d=build/swaps/step$i
  echo "step $i, stand-ins [${s:-none}]: $(grep -E '^(tail_pp_ps|fout_err_pct|initial_err_ps|settle_us|vctrl_end_v|power_mw|sim_wall_s) =|failed' "$d/figures.txt" | tr '\n' ' ')"
  i=$((i + 1))
done
echo "step $i, stand-ins [none] (the make lock run, 1.6 us): $(grep -E '^(tail_pp_ps|fout_err_pct|initial_err_ps|settle_us|vctrl_end_v|power_mw|sim_wall_s) =' $src/command.log | tr '\n' ' ')"
