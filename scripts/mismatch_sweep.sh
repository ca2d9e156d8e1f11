#!/usr/bin/env bash
set -euo pipefail

samples=${SAMPLES:-100}
jobs=${JOBS:-$(nproc)}
config=${CONFIG:-signoff/ringclock.toml}
out=build/mismatch
# COMMIT names the design when the script runs in an exported copy of the tree
commit=${COMMIT:-$(git rev-parse --short HEAD 2>/dev/null || echo "an unknown commit")}
if [ -z "${COMMIT:-}" ] && [ -n "$(git status --porcelain circuit bench 2>/dev/null)" ]; then
  commit="$commit with uncommitted circuit or bench changes"
fi

mkdir -p "$out"
command=(signoff sim "$config" osc_high osc_low --corner tt --schematic --samples "$samples" -j "$jobs"
  --out "$out/sim")
status=0
"${command[@]}" > "$out/sim.txt" 2>&1 || status=$?
cat "$out/sim.txt"
[ -d "$out/sim/spec" ] || { echo "signoff left no runs in $out/sim (exit $status)" >&2; exit 1; }

# record from each sample's own log
python3 - "$out" "$samples" "$jobs" "$commit" "$status" "${command[*]}" <<'PYTHON'
import re
import statistics
import sys
import textwrap
from pathlib import Path

out, samples, jobs, commit, status, command = sys.argv[1:]
samples = int(samples)
ranges = ("high", "low")
names = ("clockwise", "phase_err_deg", "freq_ghz")


def read(folder):
    """The figures of one run, or the reason it gave none."""
    log = Path(out, "sim", "spec", folder, "run.log")
    if not log.exists():
        return None, "no run"
    text = log.read_text(errors="replace")
    if re.search(r"(?im)^\s*(error|fatal)|failed!|timestep too small", text):
        return None, "simulation error"
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    try:
        return {name: float(printed[name]) for name in names}, ""
    except (KeyError, ValueError):
        return None, "figure not printed"


runs = {(band, n): read(f"osc_{band}/tt_sample_{n}") for band in ranges for n in range(1, samples + 1)}
nominal = {band: read(f"osc_{band}/tt")[0] for band in ranges}
sim_lines = Path(out, "sim.txt").read_text(errors="replace").splitlines()
row_lines = [line for line in sim_lines if re.match(r"row \w+_mismatch", line)]


def summary(band):
    good = [(n, runs[band, n][0]) for n in range(1, samples + 1) if runs[band, n][0]]
    phase = [figures["phase_err_deg"] for _, figures in good]
    freq = [figures["freq_ghz"] for _, figures in good]
    if not good:
        return {"finished": 0}
    worst_sample = max(good, key=lambda item: item[1]["phase_err_deg"])[0]
    spread = statistics.stdev if len(good) > 1 else (lambda values: float("nan"))
    return {
        "finished": len(good),
        "clockwise": sum(figures["clockwise"] == 1 for _, figures in good),
        "phase_worst": max(phase), "phase_worst_sample": worst_sample,
        "phase_mean": statistics.mean(phase), "phase_sigma": spread(phase),
        "freq_mean": statistics.mean(freq), "freq_sigma_mhz": 1000 * spread(freq),
        "freq_min": min(freq), "freq_max": max(freq),
    }


stats = {band: summary(band) for band in ranges}


def cells(band, n):
    figures, reason = runs[band, n]
    if figures is None:
        return f"miss ({reason}) | | "
    return f"{figures['clockwise']:.0f} | {figures['phase_err_deg']:.3f} | {figures['freq_ghz']:.4f}"


def line(label, form):
    values = [form(stats[band]) if stats[band]["finished"] else "" for band in ranges]
    return f"| {label} | {values[0]} | {values[1]} |"


misses = [(band, n, runs[band, n][1]) for band in ranges for n in range(1, samples + 1) if runs[band, n][0] is None]
report = [
    "# Mismatch run of the whole ring",
    "",
    f"The high and low ranges were simulated over {samples} fixed-seed mismatch samples at the typical corner "
    f"(tt, 1.2 V, 27 C) on commit {commit}. The core and the tap buffers are schematics, and the line is its "
    "model. The core's schematic has no wire loads since the core was drawn, so the line's trim at a7 and b7 "
    "for the drawn crossover returns is not balanced here and adds a systematic phase error of about "
    "2.8 degrees. Sample n runs with `.option seed=n`, which draws the kit's "
    "mismatch and also the line's start-up noise. The record was made by `scripts/mismatch_sweep.sh` "
    f"(`make mismatch`) with JOBS={jobs}, which ran",
    "",
    f"    {command}",
    "",
    f"and ended with exit status {status}. A sample whose run stopped or printed no figure is a miss and "
    "stays in the tables.",
    "",
    "## Results",
    "",
    "| Figure | High range | Low range |",
    "|---|---|---|",
    line("samples with figures", lambda s: f"{s['finished']} of {samples}"),
    line("clockwise samples", lambda s: f"{s['clockwise']} of {samples}"),
    line("worst phase_err_deg", lambda s: f"{s['phase_worst']:.3f} (sample {s['phase_worst_sample']})"),
    line("standard deviation of phase_err_deg", lambda s: f"{s['phase_sigma']:.3f}"),
    line("mean phase_err_deg", lambda s: f"{s['phase_mean']:.3f}"),
    line("mean freq_ghz", lambda s: f"{s['freq_mean']:.4f}"),
    line("standard deviation of freq_ghz", lambda s: f"{s['freq_sigma_mhz']:.2f} MHz"),
    line("lowest to highest freq_ghz", lambda s: f"{s['freq_min']:.4f} to {s['freq_max']:.4f}"),
]
report += ["", "Standard deviations are taken over the samples that printed figures, with n - 1."]
if all(nominal.values()):
    report[-1] += (
        " Without mismatch the same decks gave phase_err_deg of "
        f"{nominal['high']['phase_err_deg']:.3f} (high) and {nominal['low']['phase_err_deg']:.3f} (low) "
        f"at {nominal['high']['freq_ghz']:.4f} and {nominal['low']['freq_ghz']:.4f} GHz.")
report += ["", "The mismatch rows as signoff judged them:", "", "```"] + row_lines + ["```", "", "## Misses", ""]
if misses:
    report += ["| Sample | Range | Reason |", "|---|---|---|"]
    report += [f"| {n} | {band} | {reason} |" for band, n, reason in misses]
else:
    report += ["Every sample of both ranges finished and printed its figures."]
report += [
    "",
    "## Samples",
    "",
    "| Sample | High clockwise | High phase_err_deg | High freq_ghz | Low clockwise | Low phase_err_deg | Low freq_ghz |",
    "|---|---|---|---|---|---|---|",
]
report += [f"| {n} | {cells('high', n)} | {cells('low', n)} |" for n in range(1, samples + 1)]
# paragraphs wrapped, code blocks and tables as they are
fenced = False
for index, text in enumerate(report):
    fenced ^= text.startswith("```")
    if not fenced and text[:1].isalpha():
        report[index] = textwrap.fill(text, 110)
Path("doc/runs/mismatch.md").write_text("\n".join(report) + "\n")

table = [f"# generated by scripts/mismatch_sweep.sh, commit {commit}, schematic, tt, {samples} samples, "
         "empty figures for a missed sample",
         "sample,range,clockwise,phase_err_deg,freq_ghz"]
for band in ranges:
    for n in range(1, samples + 1):
        figures = runs[band, n][0]
        values = [f"{figures[name]:g}" for name in names] if figures else ["", "", ""]
        table.append(",".join([str(n), band] + values))
Path("doc/runs/mismatch.csv").write_text("\n".join(table) + "\n")

for band in ranges:
    s = stats[band]
    if s["finished"]:
        print(f"{band}: {s['clockwise']} of {samples} clockwise, phase_err_deg worst {s['phase_worst']:.3f} "
              f"sigma {s['phase_sigma']:.3f}, freq_ghz mean {s['freq_mean']:.4f} sigma {s['freq_sigma_mhz']:.2f} MHz")
print(f"misses: {len(misses)}")
PYTHON

exit "$status"
