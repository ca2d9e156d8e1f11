"""Known-answer tests of scripts/merge_fingers.py."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "merge_fingers.py"


def merge(case):
    with tempfile.TemporaryDirectory() as folder:
        target = Path(folder) / "merged.spice"
        done = subprocess.run([sys.executable, str(SCRIPT), str(ROOT / "tests" / "cases" / case), str(target)],
                              capture_output=True, text=True)
        return done.returncode, target.read_text() if target.exists() else ""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            found[tuple(words[1:6])] = dict(word.split("=", 1) for word in words[6:])
    return found


def main():
    problems = []
    code, text = merge("merge_fingers.spice")
    merged = devices(text)
    nmos = merged.get(("d", "g", "s", "vss", "sg13_lv_nmos"), {})
    # drain d: 0.76p + 0.7p (second finger reversed) + 0.1p; source s: 0.5p + 0.4p + 0.2p
    wanted = {"w": 10e-6, "ng": 3, "ad": 1.56e-12, "as": 1.1e-12, "pd": 9.38e-6, "ps": 6e-6}
    if code:
        problems.append("the clean case did not merge")
    elif len(merged) != 2:
        problems.append(f"{len(merged)} devices, wanted 2")
    else:
        for key, value in wanted.items():
            if key not in nmos or abs(float(nmos[key]) - value) > 1e-3 * value:
                problems.append(f"{key} = {nmos.get(key)}, wanted {value:g}")
        if not re.search(r"(?m)^C0 d vss 2e-15$", text):
            problems.append("the wire capacitance was not kept")
    code, _ = merge("merge_garbled.spice")
    if code == 0:
        problems.append("a finger without a width merged without an error")
    for problem in problems:
        print(f"FAIL  merge_fingers: {problem}")
    passed = not problems
    print(f"merge_fingers cases: {'2 passed, 0 failed' if passed else 'failed'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
