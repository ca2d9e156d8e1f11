"""Start-up and output plots of osc_high and osc_low at typical, from the decks that signoff builds.

Usage: python3 scripts/plot_waves.py   (after make sim and make sim-low). Writes doc/img/*.png.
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


def waves(bench):
    source = ROOT / f"build/signoff/ringclock.sim.{bench}/spec/{bench}/tt"
    folder = ROOT / f"build/plots/{bench}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((source / "cells.spice").read_text())
    deck = (source / "run.sp").read_text()
    deck = re.sub(r"(?s)\.control.*?\.endc", ".control\nrun\nset filetype=ascii\nwrite waves.raw\n.endc", deck)

    # the waveforms of an unchanged deck are read again rather than simulated again
    if (folder / "waves.raw").exists() and (folder / "run.sp").exists() and (folder / "run.sp").read_text() == deck:
        return rawfile.read(folder / "waves.raw")
    (folder / "run.sp").write_text(deck)
    environment = {"SPICE_USERINIT_DIR": str(ROOT / f"build/signoff/ringclock.sim.{bench}/spice"), "PDK": "ihp-sg13g2",
                   "PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(folder)}
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, check=True, capture_output=True)
    return rawfile.read(folder / "waves.raw")


def main():
    for bench, label in (("osc_high", "high range"), ("osc_low", "low range")):
        data = waves(bench)
        time = data["time"] * 1e9
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5))
        top.plot(time, data["v(xdut.a0)"] - data["v(xdut.b0)"], linewidth=0.6)
        top.plot(time, data["v(en)"], linewidth=0.8)
        top.set_ylabel("V")
        top.set_title(f"ringclock {label}, typical, extracted core: tap a0 - b0 and en")
        window = (time > 28.0) & (time < 29.0)
        for name in ("ck0", "ck90", "ck180", "ck270"):
            bottom.plot(time[window], data[f"v({name})"][window], label=name, linewidth=1)
        bottom.set_xlabel("time (ns)")
        bottom.set_ylabel("V")
        bottom.legend(loc="upper right", fontsize=7, ncol=4)
        figure.tight_layout()
        figure.savefig(ROOT / f"doc/img/{bench}_tt.png", dpi=80)
        plt.close(figure)


if __name__ == "__main__":
    main()
