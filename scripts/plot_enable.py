"""First output edges after enable, from the disabled bench at typical.

Usage: python3 scripts/plot_enable.py [RUN_FOLDER]   (after signoff sim ... disabled --corner tt).
RUN_FOLDER holds the run.sp and cells.spice that signoff left, by default
build/signoff/ringclock.sim.disabled/spec/disabled/tt. Writes doc/img/enable_edges.png.
"""
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def waves(source):
    folder = ROOT / "build/plots/disabled"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((source / "cells.spice").read_text())
    deck = (source / "run.sp").read_text()
    deck = re.sub(r"(?s)\.control.*?\.endc", ".control\nrun\nset filetype=ascii\nwrite waves.raw\n.endc", deck)
    (folder / "run.sp").write_text(deck)
    spice = source.parents[2] / "spice"
    environment = {"SPICE_USERINIT_DIR": str(spice), "PDK": "ihp-sg13g2",
                   "PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(folder)}
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, check=True, capture_output=True)
    return rawfile.read(folder / "waves.raw")


def main():
    default = ROOT / "build/signoff/ringclock.sim.disabled/spec/disabled/tt"
    source = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else default
    data = waves(source)
    time = data["time"] * 1e9
    window = (time > 19.0) & (time < 25.0)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(time[window], data["v(xdut.a0)"][window] - data["v(xdut.b0)"][window], linewidth=0.6, label="a0 - b0")
    top.plot(time[window], data["v(en)"][window], linewidth=0.8, label="en")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=7)
    top.set_title("ringclock high range, typical, extracted core: enable after 20 ns disabled")
    for offset, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        bottom.plot(time[window], data[f"v({name})"][window] + 1.5 * offset, linewidth=0.7)
        bottom.text(19.05, 1.5 * offset + 0.2, name, fontsize=7)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V, outputs offset by 1.5 V")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/img/enable_edges.png", dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    main()
