#!/usr/bin/env bash
# What CI runs: the measurement, netlist and model cases, the layouts, then signoff on every configuration, then the open list.
set -uo pipefail
cd "$(dirname "$0")/.."

mkdir -p build
passed=0
failed=0
start=$(date +%s)

for cases in tests/run_cases.py tests/merge_cases.py tests/model_cases.py; do
  if python3 "$cases"; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
  fi
done

# layouts and the core's extraction, built from their scripts
if make extract; then
  passed=$((passed + 1))
else
  failed=$((failed + 1))
  echo "make extract: the layouts or the core's extraction did not build"
fi

for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  /usr/bin/time -o "build/time_$name.txt" -f "signoff $name: wall %e s, cpu %U s in ngspice and signoff" \
    signoff run "$config" 2>&1 | tee "build/signoff_$name.txt"
  cat "build/time_$name.txt"
  verdict=$(grep -E '^SIGNOFF ' "build/signoff_$name.txt" | tail -n 1)
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
    *) failed=$((failed + 1)); echo "signoff $name: ${verdict:-no verdict line}" ;;
  esac
done

echo
echo "open items (signoff/pending):"
cat signoff/pending
echo
echo "check wall time: $(( $(date +%s) - start )) s"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
