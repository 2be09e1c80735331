"""Build ctrl (rtl/) in Icarus and run cocotb test modules on it with the loop model in the
loop: python3 tests/logic/run.py MODULE [--build DIR] [--env K=V ...].

Prints one line per test: 'case NAME: pass|FAIL', and returns the list. A build or a
simulator that fails, or a results file that lists no test, raises: never a pass. A test the
results list as skipped did not run, and counts as failed.
"""
import argparse
import os
import sys
import xml.etree.ElementTree as ET

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))


def sources():
    rtl = os.path.join(ROOT, "rtl")
    return sorted(os.path.join(rtl, f) for f in os.listdir(rtl) if f.endswith(".sv"))


def run(module, build_dir, env=None, testcase=None, seed=1):
    from cocotb_tools.runner import get_runner
    r = get_runner("icarus")
    r.build(sources=sources(), includes=[os.path.join(ROOT, "rtl")], hdl_toplevel="ctrl",
            build_dir=build_dir, timescale=("1ps", "1ps"), always=True,
            log_file=os.path.join(build_dir, "build.log"))
    extra = {"PYTHONPATH": os.pathsep.join([HERE, ROOT, os.environ.get("PYTHONPATH", "")])}
    if "GPI_LOG_LEVEL" not in os.environ:
        # INFO is the gpi logger's level anyway; set through the variable, it also reaches the
        # simulator's side, which then drops lower messages itself instead of handing each to
        # Python to be dropped there (about a million calls in the lock runs): the same log
        extra["GPI_LOG_LEVEL"] = "INFO"
    extra.update(env or {})
    xml = r.test(test_module=module, hdl_toplevel="ctrl", build_dir=build_dir,
                 test_dir=build_dir, extra_env=extra, seed=seed, testcase=testcase,
                 timescale=("1ps", "1ps"), results_xml="results_%s.xml" % module,
                 log_file=os.path.join(build_dir, "sim_%s.log" % module))
    root = ET.parse(str(xml)).getroot()
    cases = []
    for tc in root.iter("testcase"):
        failed = (tc.find("failure") is not None or tc.find("error") is not None
                  or tc.find("skipped") is not None)
        cases.append((tc.get("name"), not failed))
    if not cases:
        raise RuntimeError("%s: the results list no test" % module)
    return cases


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("module")
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "logic"))
    ap.add_argument("--env", action="append", default=[])
    a = ap.parse_args()
    os.makedirs(a.build, exist_ok=True)
    env = dict(kv.split("=", 1) for kv in a.env)
    cases = run(a.module, a.build, env)
    for name, ok in cases:
        print("case %s: %s" % (name, "pass" if ok else "FAIL"))


if __name__ == "__main__":
    sys.path.insert(0, HERE)
    main()
