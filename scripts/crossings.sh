#!/usr/bin/env bash
# Runs each block's shortest bench once at the crossings of the specification's ranges, on the schematic
# except for the drawn range cell, and writes doc/runs/crossings.md with every figure and row line that signoff printed.
set -euo pipefail

jobs=${JOBS:-$(nproc)}
benches=${BENCHES:-"stage_op gm gm_drive bias range buf"}
root=$(pwd)
out=$root/build/crossings
rm -rf "$out"
mkdir -p "$out"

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
    echo "$name $bench ${name}_$source" >> "$out/runs.txt"
  done
done <<< "$crossings"

xargs -P "$jobs" -L 1 sh -c 'signoff sim "$0/$3.toml" "$2" --corner "$1" --samples 0 > "$0/$1.$2.txt" 2>&1 || echo "exit $?" >> "$0/$1.$2.txt"' "$out" < "$out/runs.txt"

# record
design=$(git log -1 --format=%s 2>/dev/null || echo "working tree")
[ -z "$(git status --porcelain circuit 2>/dev/null)" ] || design="$design, with uncommitted circuit changes"
{
  echo "# Block benches at the crossings"
  echo
  echo "Made by \`make crossings\` (scripts/crossings.sh) on \"$design\". Each block's shortest bench ran"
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
    echo
    echo "## $name"
    for bench in $benches; do
      echo
      echo "\`signoff sim $bench --corner $name --samples 0\`"
      echo
      echo '```'
      grep -vE '^(Not a sign-off|$)' "$out/$name.$bench.txt" | fold -w 110 -s
      echo '```'
    done
  done <<< "$crossings"
} > doc/runs/crossings.md
echo "row lines missed: $(grep -c '^row .*missed' doc/runs/crossings.md || true)"
