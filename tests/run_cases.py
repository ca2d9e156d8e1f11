"""Known-answer tests of the measurements that the benches share: the clock figures (bench/clock_figures.inc), the
power-up figures (bench/powerup.inc), the range change figure (bench/range_change.inc) and the model bench's ring
figures (bench/model/ring_figures.inc), with whatever other cases tests/cases/expected.txt lists.

Each deck in tests/cases feeds ideal phases and taps into the same measurement that the benches use.
tests/cases/expected.txt gives each figure with its tolerance, or says that the case must fail. Cases named in
tests/known_misses are reported but do not fail the run.
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|failed!|no such vector")


def run(case):
    """The figures a case deck printed, or None where ngspice reported a failure."""
    with tempfile.TemporaryDirectory() as folder:
        done = subprocess.run(["ngspice", "-b", str(HERE / "cases" / f"{case}.sp")], cwd=HERE / "cases",
                              capture_output=True, text=True, timeout=120, env={**os.environ, "HOME": folder})
    text = done.stdout + done.stderr
    if done.returncode or FAILURE.search(text):
        return None
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def expectations():
    table = {}
    for line in (HERE / "cases" / "expected.txt").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        case = table.setdefault(words[0], [])
        if words[1:] == ["fails"]:
            case.append(None)
        elif len(words) == 4:
            case.append((words[1], float(words[2]), float(words[3])))
        else:
            raise SystemExit(f"expected.txt: cannot read '{line}'")
    return table


def main():
    misses_file = HERE / "known_misses"
    known = set(misses_file.read_text().split()) if misses_file.exists() else set()
    passed = failed = listed = 0
    for case, wanted in expectations().items():
        if not (HERE / "cases" / f"{case}.sp").exists():
            problems = ["no deck"]
        else:
            found = run(case)
            problems = []
            for item in wanted:
                if item is None:
                    if found is not None:
                        problems.append("ran clean but must fail")
                elif found is None:
                    problems.append("ngspice reported a failure")
                elif item[0] not in found:
                    problems.append(f"{item[0]} not printed")
                elif abs(found[item[0]] - item[1]) > item[2]:
                    problems.append(f"{item[0]} = {found[item[0]]:g}, wanted {item[1]:g} +- {item[2]:g}")
        if not problems:
            passed += 1
            print(f"pass  {case}")
        elif case in known:
            listed += 1
            print(f"miss  {case} (listed in tests/known_misses): {'; '.join(problems)}")
        else:
            failed += 1
            print(f"FAIL  {case}: {'; '.join(problems)}")
    print(f"measurement cases: {passed} passed, {failed} failed, {listed} listed misses")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
