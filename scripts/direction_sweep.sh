#!/usr/bin/env bash
# Runs osc_high and osc_low at tt over noise seeds, for the design and for the reversed-offset copy,
# and writes doc/runs/direction_sweep.md. Decks are the ones signoff builds, with only the seed changed.
set -euo pipefail

seeds=${SEEDS:-16}
jobs=${JOBS:-$(nproc)}
corner=${CORNER:-tt}
root=$(pwd)
out=$root/build/sweep/$corner
rm -rf "$out"
mkdir -p "$out"

# project copies
for variant in design reversed; do
  copy=$out/$variant/project
  mkdir -p "$copy"
  cp -r circuit bench signoff tests "$copy"
  if [ $variant = reversed ]; then
    patch -s -d "$copy" -p1 < tests/faults/sense_downstream.patch
  fi
done

# one signoff run a deck builds run.sp and cells.spice
for variant in design reversed; do
  for range in high low; do
    (cd "$out/$variant/project" && signoff sim signoff/ringclock.toml osc_$range --corner "$corner" --samples 0 \
      > "$out/$variant/signoff_$range.txt" 2>&1) &
  done
done
wait

# seed copies
for variant in design reversed; do
  for range in high low; do
    source_dir=$out/$variant/project/build/signoff/ringclock.sim.osc_$range/spec/osc_$range/$corner
    [ -f "$source_dir/run.sp" ] || { echo "no deck in $source_dir" >&2; exit 1; }
    for seed in $(seq 1 "$seeds"); do
      run=$out/$variant/$range/$seed
      mkdir -p "$run"
      cp "$source_dir"/cells.spice "$run"/
      sed "s/^\.option seed=1 /.option seed=$seed /" "$source_dir/run.sp" > "$run/run.sp"
      grep -q "^\.option seed=$seed " "$run/run.sp" || { echo "seed not set in $run" >&2; exit 1; }
      echo "$out/$variant/project/build/signoff/ringclock.sim.osc_$range/spice $run" >> "$out/runs.txt"
    done
  done
done

# all runs, one thread each
xargs -P "$jobs" -L 1 sh -c 'cd "$1" && SPICE_USERINIT_DIR="$0" PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || true' < "$out/runs.txt"

design=$(git log -1 --format=%s 2>/dev/null || echo "working tree")
[ -z "$(git status --porcelain circuit 2>/dev/null)" ] || design="$design, with uncommitted circuit changes"
python3 scripts/sweep_table.py "$out" "$corner" "$seeds" "$design" > doc/runs/direction_sweep_$corner.md
cat doc/runs/direction_sweep_$corner.md
