#!/usr/bin/env python3
"""Model bench: block benches of one corner, the real-number model in Icarus, and the extracted ring.

Run by signoff as a command bench, in the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_VDD and SIGNOFF_TEMP set. Prints the model's figures as "name = value" and exits non-zero when a
simulation fails or a figure is missing.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
DECKS = ROOT / "bench" / "model"
MODEL = ROOT / "model"
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|failed!|no such vector|simulation interrupted|timestep too small")

# figures each deck must print, in the names the model's parameters carry
LINE = [f"{q}_{r}_{u}" for r in ("high", "low") for q, u in (("r", "ohm"), ("l", "ph"), ("c", "ff"), ("g", "ms"))]
CORE = ["current_high_ma", "current_low_ma", "level_high_v", "level_low_v", "iref_ua", "frequency_high_ghz",
        "frequency_low_ghz"] + [
    f"{q}_{d}_{r}_{u}" for r in ("high", "low") for d in ("cw", "ccw") for q, u in (("g", "ms"), ("c", "ff"))]
BUF = ["g_in_high_ms", "c_in_high_ff", "g_in_low_ms", "c_in_low_ff"]
ENABLE = ["enable_ns"]
RING = ["freq_ghz", "lag_deg", "swing_mvpp", "growth_per_ns"]
TESTBENCH = ["freq_high_ghz", "freq_low_ghz", "start_high_ns", "start_low_ns", "swing_high_mvpp",
             "swing_low_mvpp", "growth_high_per_ns", "growth_low_per_ns", "checks", "failures"]


def figures(text, names, source):
    """The named figures of one log; a missing or unreadable one ends the bench."""
    found = {}
    for name, value in FIGURE.findall(text):
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{source}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def spice(deck, folder, names):
    log = folder / (deck.replace(".sp", ".log"))
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode or FAILURE.search(text):
        raise SystemExit(f"{deck}: ngspice failed, see {log}")
    return figures(text, names, deck)


def spiceinit(folder):
    """The kit's device models with one thread a run."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (kit / model).exists():
            raise SystemExit(f"no {kit / model}")
        lines.append(f"osdi {kit / model}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def parameters(line, core, buf, enable, vdd, temp):
    """The model's parameter list, each named after the bench figure that set it."""
    values = {f"line_{k}": v for k, v in line.items()}
    values.update({f"core_{k}": v for k, v in core.items() if not k.startswith(("level", "iref"))})
    values.update({f"buf_{k}": v for k, v in buf.items()})
    values.update({f"enable_{r}_ns": enable[r]["enable_ns"] for r in ("high", "low")})
    values.update({"supply_v": vdd, "temperature_c": temp, "iref_bench_ua": core["iref_ua"]})
    body = ", \\\n  ".join(f".{k}({v:.9g})" for k, v in values.items())
    return "// written by scripts/model_bench.py from the block benches of one corner\n" \
           f"`define RINGCLOCK_PARAMETERS \\\n  {body}\n"


def error_pct(model, ring):
    return 100.0*abs(model - ring)/ring


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, copy in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        if Path(os.environ[name]).resolve() != (folder / copy).resolve():
            shutil.copy(os.environ[name], folder / copy)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    spiceinit(folder)
    for deck in [*DECKS.glob("*.sp"), *DECKS.glob("*.inc")]:
        shutil.copy(deck, folder)
    shutil.copy(ROOT / "circuit" / "ringclock.sp", folder)

    # block benches
    line = spice("line.sp", folder, LINE)
    core = spice("core.sp", folder, CORE)
    (folder / "level.inc").write_text(f".param level={core['level_high_v']:.6g}\n")
    buf = spice("buf.sp", folder, BUF)
    enable = {}
    ring = {}
    for name, low in (("high", 0), ("low", 1)):
        # the kick runs one section delay a node; growth is read one period after the pulse train
        period = 1.0/(core[f"frequency_{name}_ghz"]*1e9)
        (folder / "range.inc").write_text(
            f".param low_level={low*vdd} delay={period/16:.4g}\n"
            f".control\nlet early_from = {0.25e-9 + period:.4g}\nlet early_to = {0.25e-9 + 2*period:.4g}\n"
            f"let later_to = {0.25e-9 + 3*period:.4g}\n.endc\n")
        for deck, names, table in (("enable.sp", ENABLE, enable), ("ring.sp", RING, ring)):
            shutil.copy(folder / deck, folder / f"{deck[:-3]}_{name}.sp")
            table[name] = spice(f"{deck[:-3]}_{name}.sp", folder, names)
            shutil.copy(folder / "range.inc", folder / f"range_{name}.inc")

    # model in Icarus, around its self-checking testbench
    (folder / "ringclock_params.svh").write_text(parameters(line, core, buf, enable, vdd, temp))
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
                            str(MODEL / "ringclock.sv"), str(MODEL / "ringclock_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode:
        raise SystemExit(f"iverilog failed:\n{build.stdout}{build.stderr}")
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp")], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit("vvp failed, see model.log")
    model = figures(done.stdout, TESTBENCH, "model testbench")

    for name in ("high", "low"):
        print(f"ring_freq_{name}_ghz = {ring[name]['freq_ghz']:.6g}")
        print(f"ring_lag_{name}_deg = {ring[name]['lag_deg']:.6g}")
        print(f"ring_swing_{name}_mvpp = {ring[name]['swing_mvpp']:.6g}")
        print(f"ring_growth_{name}_per_ns = {ring[name]['growth_per_ns']:.6g}")
        print(f"model_freq_{name}_ghz = {model[f'freq_{name}_ghz']:.6g}")
        print(f"model_start_{name}_ns = {model[f'start_{name}_ns']:.6g}")
        print(f"model_swing_{name}_mvpp = {model[f'swing_{name}_mvpp']:.6g}")
        print(f"model_growth_{name}_per_ns = {model[f'growth_{name}_per_ns']:.6g}")
        print(f"freq_err_{name}_pct = {error_pct(model[f'freq_{name}_ghz'], ring[name]['freq_ghz']):.6g}")
    print(f"testbench_checks = {model['checks']:.0f}")
    print(f"testbench_failures = {model['failures']:.0f}")


if __name__ == "__main__":
    sys.exit(main())
