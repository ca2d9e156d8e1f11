"""Known-answer tests of the model bench (scripts/model_bench.py) and of the model's testbench.

The testbench runs on tests/cases/model_params.svh, a parameter set that scripts/model_bench.py wrote at the slow
corner. It must pass on the model as it is and report failures on each planted bug in tests/faults/model_*.patch.
"""
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402


def testbench(model_source):
    """The testbench's figures on one copy of the model, or None where it did not build or run."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        shutil.copy(ROOT / "tests" / "cases" / "model_params.svh", folder / "ringclock_params.svh")
        (folder / "ringclock.sv").write_text(model_source)
        build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
                                str(folder / "ringclock.sv"), str(ROOT / "model" / "ringclock_tb.sv")],
                               capture_output=True, text=True)
        if build.returncode:
            return None
        done = subprocess.run(["vvp", "-n", str(folder / "model.vvp")], capture_output=True, text=True)
        if done.returncode:
            return None
        try:
            return model_bench.figures(done.stdout, model_bench.TESTBENCH, "testbench")
        except SystemExit:
            return None


def patched(patch):
    """The model with a planted bug, applied to a copy."""
    with tempfile.TemporaryDirectory() as folder:
        shutil.copytree(ROOT / "model", Path(folder) / "model")
        done = subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
        if done.returncode:
            return None
        return (Path(folder) / "model" / "ringclock.sv").read_text()


def main():
    problems = []

    # figures read from a log: a known value, a missing one, a garbled one
    text = "freq_ghz = 4.5\nlag_deg = 9.0e+01\nnoise\nswing_mvpp = 1.5e3\ngrowth_per_ns = -0.25\n"
    found = model_bench.figures(text, model_bench.RING, "case")
    if found != {"freq_ghz": 4.5, "lag_deg": 90.0, "swing_mvpp": 1500.0, "growth_per_ns": -0.25}:
        problems.append(f"figures read {found}")
    for broken in (text.replace("lag_deg = 9.0e+01\n", ""), text.replace("9.0e+01", "nan?")):
        try:
            model_bench.figures(broken, model_bench.RING, "case")
            problems.append("a missing or garbled figure was read")
        except SystemExit:
            pass

    # frequency error in both orders, and a factor of 2
    for model, ring, wanted in ((4.5, 4.6, 2.173913), (4.6, 4.5, 2.222222), (6.2, 3.1, 100.0)):
        got = model_bench.error_pct(model, ring)
        if abs(got - wanted) > 1e-5:
            problems.append(f"error_pct({model}, {ring}) = {got}, wanted {wanted}")

    # the testbench on the model, then on each planted bug
    clean = testbench((ROOT / "model" / "ringclock.sv").read_text())
    if clean is None or clean["failures"] != 0 or clean["checks"] < 30:
        problems.append(f"the testbench does not pass on the model: {clean}")
    patches = sorted((ROOT / "tests" / "faults").glob("model_*.patch"))
    if not patches:
        problems.append("no planted model bugs")
    for patch in patches:
        source = patched(patch)
        if source is None:
            problems.append(f"{patch.name} does not apply")
            continue
        result = testbench(source)
        caught = result is None or result["failures"] > 0
        print(f"{'caught' if caught else 'MISSED'}  {patch.name}")
        if not caught:
            problems.append(f"{patch.name} passes the testbench")

    for problem in problems:
        print("FAIL", problem)
    print(f"model cases: {'failed' if problems else 'passed'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
