#!/usr/bin/env bash
# Runs each block's shortest bench once at the crossings of the specification's ranges, on the schematic
# except for the drawn range cell, then the whole ring on the extracted core, and writes doc/runs/crossings.md
# with every figure and row line that signoff printed.
set -euo pipefail

jobs=${JOBS:-$(nproc)}
benches=${BENCHES:-"stage_op gm gm_drive bias range buf"}
ring_benches=${RING_BENCHES:-"osc_high osc_low"}
# COMMIT names the design when the script runs in an exported copy of the tree
commit=${COMMIT:-$(git rev-parse --short HEAD 2>/dev/null || echo "an unknown commit")}
if [ -z "${COMMIT:-}" ] && [ -n "$(git status --porcelain circuit 2>/dev/null)" ]; then
  commit="$commit with uncommitted circuit changes"
fi
root=$(pwd)
out=$root/build/crossings
rm -rf "$out"
mkdir -p "$out"
touch "$out/ring.txt" "$out/blocks.txt"

# name process vdd temp res/cap/hbt
crossings="slow_cold ss 1.08 -20 wcs
fast_hot_low ff 1.08 85 bcs
slow_hot_low ss 1.08 85 wcs
slow_bcs ss 1.08 -20 bcs
fast_wcs ff 1.32 85 wcs"

# one configuration a crossing and source, so that runs in parallel keep their own folders
# the range bench runs on the drawn range cell, from its own configuration
while read -r name process vdd temp passives; do
  for source in ringclock ringclock_range; do
    config=$out/${name}_$source.toml
    cp signoff/$source.toml "$config"
    cat >> "$config" <<CORNER

[[corner]]
name = "$name"
process = "$process"
vdd = $vdd
temp = $temp
res = "$passives"
cap = "$passives"
hbt = "$passives"
CORNER
  done
  for bench in $benches; do
    source=ringclock
    [ "$bench" = range ] && source=ringclock_range
    echo "$name $bench ${name}_$source" >> "$out/blocks.txt"
  done
  for bench in $ring_benches; do
    echo "$name $bench ${name}_ringclock" >> "$out/ring.txt"
  done
done <<< "$crossings"

# the long ring transients go first; each run has its own folder and one thread, so jobs bounds the simulations
cat "$out/ring.txt" "$out/blocks.txt" > "$out/runs.txt"
xargs -P "$jobs" -L 1 sh -c 'signoff sim "$0/$3.toml" "$2" --corner "$1" --samples 0 -j 1 --out "$0/runs/$1.$2" > "$0/$1.$2.txt" 2>&1 || echo "exit $?" >> "$0/$1.$2.txt"' "$out" < "$out/runs.txt"

# record
ring_misses=$(while read -r name bench source; do
  grep -E '^row .*missed|^exit' "$out/$name.$bench.txt" | sed "s/^exit/$bench at $name: exit/" || true
done < "$out/ring.txt")

# one crossing's runs as printed: heading level, crossing, then its benches
section() {
  local level=$1 name=$2 bench
  shift 2
  echo
  echo "$level $name"
  for bench in "$@"; do
    echo
    echo "\`signoff sim $bench --corner $name --samples 0\`"
    echo
    echo '```'
    grep -vE '^(Not a sign-off|$)' "$out/$name.$bench.txt" | fold -w 110 -s
    echo '```'
  done
}

{
  echo "# Benches at the crossings"
  echo
  echo "Made by \`make crossings\` (scripts/crossings.sh) on commit $commit. Each block's shortest bench ran"
  echo "once at each crossing through \`signoff sim\`, on the schematic except for the range cell, which is"
  echo "simulated from its drawn layout. The lines below are what each run printed, figures and rows alike."
  echo "A row line saying missed is a miss at that crossing."
  echo
  echo "| Crossing | Process | vdd | Temperature | Passives |"
  echo "|---|---|---|---|---|"
  while read -r name process vdd temp passives; do
    echo "| $name | $process | $vdd V | $temp C | $passives |"
  done <<< "$crossings"
  while read -r name process vdd temp passives; do
    section "##" "$name" $benches
  done <<< "$crossings"
  echo
  echo "## Whole ring on the extracted core"
  echo
  echo "The whole-ring benches ($ring_benches) ran once at each crossing on the configuration's default view,"
  echo "which is the extracted core with its fingers merged, together with the schematic tap buffers and the"
  echo "line model. Every row on their figures is printed at every crossing against its own limit. That"
  echo "includes the rows that the specification sets at the slow corner alone (start-up and swing) or at"
  echo "typical alone (supply current and the typical clock rows), so a miss of one of those away from its"
  echo "own corner is listed here but is not a miss of the specification."
  echo
  if [ -n "$ring_misses" ]; then
    echo "The row lines that say missed, and the runs that ended with an error status:"
    echo
    echo '```'
    echo "$ring_misses" | fold -w 110 -s
    echo '```'
  else
    echo "No row line of these runs says missed."
  fi
  while read -r name process vdd temp passives; do
    section "###" "$name" $ring_benches
  done <<< "$crossings"
} > doc/runs/crossings.md
echo "row lines missed: $(cat "$out"/*.txt | grep -c '^row .*missed' || true)"
