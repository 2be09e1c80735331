#!/usr/bin/env python3
"""Inskew's bench script: one entry for the command benches of signoff/inskew.toml.

    python3 bench/inskew_bench.py blocks   each leaf loaded by its next stage
    python3 bench/inskew_bench.py loop     the whole transistor loop at N = 16

Under signoff the corner comes from SIGNOFF_* and the decks include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it, --corner CORNER sets an equivalent environment (bench/spicerun.py).
Every figure printed as `name = number` comes from a simulation of this run; a figure whose
runs did not show what it measures is left unprinted, so its row fails. A failed simulation
(ngspice error or abort, a run short of its stop time) exits with status 1 (design review DR7).
"""
import argparse
import os
import resource
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402


def emit(figs, names=None):
    for k in (names or figs.keys()):
        v = figs.get(k)
        if v is None:
            print("# %s: not measured" % k)
        else:
            print("%s = %.6g" % (k, v))
    sys.stdout.flush()


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=["blocks", "loop"])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--wire", type=float, default=1.0)
    ap.add_argument("--dir", default=None, help="run folder outside signoff (default build/dev/CORNER)")
    args = ap.parse_args()
    sr.corner_env(args.corner, workdir=args.dir, wire=args.wire)
    t0 = time.time()
    try:
        if args.bench == "blocks":
            import blocks
            blocks.run(emit)
        else:
            import loopbench
            loopbench.run(emit)
    except sr.SimError as e:
        print("SIMULATION FAILED: %s" % e, file=sys.stderr)
        print("# simulation failed: %s" % e)
        sys.exit(1)
    for name, label in sr.retries:
        print("# retried: %s at rung '%s' (design review L5)" % (name, label))
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("# bench %s at %s: %.0f s wall, %.0f s CPU of ngspice" % (
        args.bench, os.environ["SIGNOFF_CORNER"], time.time() - t0, ru.ru_utime + ru.ru_stime))


if __name__ == "__main__":
    main()
