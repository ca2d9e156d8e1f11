"""Datasheet plots: start-up of the four outputs, the line waveform, frequency over corners and the mismatch
histogram of the phase error.

Usage: python3 scripts/datasheet_plots.py RUN_FOLDER   (after make sim and make sim-low)
RUN_FOLDER is the build/signoff/ringclock folder of the signoff run whose values are plotted. The waveforms come
from the typical osc_high and osc_low decks, the histogram from doc/runs/mismatch.csv. Writes doc/img/*.png.
"""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_waves import waves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RANGES = (("osc_high", "high range"), ("osc_low", "low range"))


def finish(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / name, dpi=80)
    plt.close(figure)


def label(axis, x, y, title):
    axis.set_xlabel(x)
    axis.set_ylabel(y)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)


def enable_time(data):
    level = data["v(vdd)"].max()/2
    return data["time"][(data["v(en)"] > level).argmax()]*1e9


def startup(runs):
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for axis, (bench, label) in zip(axes, RANGES):
        data = runs[bench]
        time = data["time"]*1e9 - enable_time(data)
        window = (time > -0.5) & (time < 12)
        for offset, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
            axis.plot(time[window], data[f"v({name})"][window] + 1.5*offset, linewidth=0.6, label=name)
        axis.set_title(f"{label}, typical, extracted core: outputs after en rises (offset 1.5 V apart)",
                       fontsize=9)
        axis.set_ylabel("V")
        axis.legend(loc="upper left", fontsize=7, ncol=4)
    axes[1].set_xlabel("time after en (ns)")
    finish(figure, "startup_outputs.png")


def line(runs):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3))
    for axis, (bench, label) in zip(axes, RANGES):
        data = runs[bench]
        time = data["time"]*1e9
        window = (time > 28.0) & (time < 29.0)
        axis.plot(time[window], (data["v(xdut.a0)"] - data["v(xdut.b0)"])[window], label="a0 - b0")
        axis.plot(time[window], (data["v(xdut.a4)"] - data["v(xdut.b4)"])[window], label="a4 - b4")
        axis.set_title(f"{label}, typical, extracted core", fontsize=9)
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("tap differential (V)")
        axis.legend(loc="upper right", fontsize=7)
    finish(figure, "line_waveform.png")


def corners(folder):
    values = {}
    with open(folder / "spec" / "values.csv") as table:
        for record in csv.DictReader(table):
            values[(record["row"], record["where"])] = float(record["value"])
    order = ("slow", "tt", "fast")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for row, name, style in (("freq_high", "high range, extracted", "o-"), ("model_window_high", "high range, model", "s--"),
                             ("freq_low", "low range, extracted", "o-"), ("model_window_low", "low range, model", "s--")):
        axis.plot(order, [values[(row, corner)] for corner in order], style, label=name)
    for low, high in ((4.0, 5.2), (2.6, 3.6)):
        axis.axhspan(low, high, color="0.9", zorder=0)
    label(axis, "", "frequency (GHz)", "frequency over corners; grey: the specification's windows")
    finish(figure, "freq_corners.png")


def histogram():
    errors = {"high": [], "low": []}
    with open(ROOT / "doc/runs/mismatch.csv") as table:
        for record in csv.DictReader(line for line in table if not line.startswith("#")):
            if record["phase_err_deg"] not in ("", "nan"):
                errors[record["range"]].append(float(record["phase_err_deg"]))
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.hist([errors["high"], errors["low"]], bins=20, label=[f"high range ({len(errors['high'])} samples)",
                                                              f"low range ({len(errors['low'])} samples)"])
    axis.axvline(8, color="k", linewidth=0.8)
    label(axis, "largest adjacent-tap phase error (deg)", "samples",
          "mismatch run, typical, schematic; line: the 8 degree limit")
    finish(figure, "mismatch_histogram.png")


def main():
    folder = Path(sys.argv[1])
    runs = {bench: waves(bench) for bench, _ in RANGES}
    startup(runs)
    line(runs)
    corners(folder)
    histogram()


if __name__ == "__main__":
    main()
