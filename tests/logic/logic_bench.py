"""The logic bench (make logic; signoff bench `logic`): ctrl (rtl/) in Icarus through cocotb,
with the loop model in the loop (tests/logic/harness.py), fitted at tt
(tests/cases/fit_tt.json, written by `make model CORNER=tt`; the DR13 case also reads
tests/cases/fit_ss.json). The cases are tests/logic/cases.py, each named after the finding it
guards.

Prints `cases = N` and `failures = M` (the figures logic.cases and logic.failures), one line
per case, and each failed case as a listed miss (it stays in the bench). A build that fails,
a simulator that stops, or a results file without the cases exits non-zero with no figure.
"""
import os
import resource
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import run as logic_run  # noqa: E402


def main():
    build = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"),
                         "logic_sim")
    os.makedirs(build, exist_ok=True)
    t0 = time.time()
    try:
        cases = logic_run.run("cases", build, env={"INSKEW_ROOT": ROOT})
    except Exception as e:     # no build, no simulator, no results: no figure
        print("# logic bench could not run: %s" % e)
        sys.exit(1)
    fails = [name for name, ok in cases if not ok]
    for name, ok in cases:
        print("# case %s: %s" % (name, "pass" if ok else "FAIL (a listed miss)"))
    print("cases = %d" % len(cases))
    print("failures = %d" % len(fails))
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("# logic bench: %.0f s wall, %.0f s CPU of the simulator" % (
        time.time() - t0, ru.ru_utime + ru.ru_stime))


if __name__ == "__main__":
    main()
