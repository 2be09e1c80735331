#!/usr/bin/env python3
"""Inskew's bench script: one entry for the command benches of signoff/inskew.toml.

    python3 bench/inskew_bench.py blocks   each leaf loaded by its next stage
    python3 bench/inskew_bench.py loop     the whole transistor loop at N = 16
    python3 bench/inskew_bench.py model    blocks, then loop: the model fitted to this corner,
                                           its figures for each N, its comparison with the
                                           transistor loop; writes tests/cases/fit_CORNER.json
    python3 bench/inskew_bench.py spread   the gain path over 16 mismatch seeds (bias, gm, cp)
                                           through the model at N = 12..18 (design review R3-1)
    python3 bench/inskew_bench.py noise    the loop's jitter at N = 16, an estimate: the
                                           ring's ISF and the sources' noise from this
                                           corner's runs through the hybrid model (bench/noise.py)
    python3 bench/inskew_bench.py quad     ring and quadrature generator at 4 GHz, nominal and
                                           32 fixed mismatch dies: quadrature spacing, duty

Under signoff the corner comes from SIGNOFF_* and the decks include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it, --corner CORNER sets an equivalent environment (bench/spicerun.py).

A design run of the loop with the reference at another duty than 50 % (design review R3-7):
--duty 0.45 (the loop decks' reference only; not under signoff).

A point of the rating off the three corners: --vdd, --temp, --rscale, --cscale replace the
corner's values at the corner's process, e.g.

    python3 bench/inskew_bench.py blocks --corner ss --vdd 0.665 --temp -40
    python3 bench/inskew_bench.py blocks --corner ff --rscale 1.2 --cscale 0.8

Outside signoff the corner's header is written for that point (spicerun.corner_env; default
run folder build/dev/ss_v0.665_t-40 and so on); under signoff every deck overrides the
header's values after including it (spicerun.at). The bench prints the point it ran at.
Every figure printed as `name = number` comes from a simulation of this run; a figure whose
runs did not show what it measures is left unprinted, so its row fails. A failed simulation
(ngspice error or abort, a run short of its stop time, after the whole retry ladder of
bench/spicerun.py) exits with status 1 (design review DR7). It costs only its own sub-run's
figures (design review R3-6): the bench names the sub-run and the figures it leaves unprinted,
prints every other figure, and then exits 1. The exit stays 1, not 0, because DR7 and the
sign-off's rule for a command bench ask a bench whose simulation failed to exit non-zero: the
figures printed are the other sub-runs' and stand, but the run as a whole had a simulation that
did not finish, and a zero exit would let that pass unseen where no row reads the missing
figure.
"""
import argparse
import os
import resource
import sys
import time

# One thread for numpy's BLAS and LAPACK in this process and every process it starts (the
# workers, the logic's lock runs), set before numpy loads: the house's one thread a run. With
# OpenBLAS's default of a thread a core, a stacked numpy.linalg.solve of the model's
# closed-loop transfer (3 x 3 systems over 1,500 frequencies) took 21 s of CPU for 3.7 s of
# wall time, its threads spinning beside one another (a design run of model/figures.py's
# trim_target on a tt fit; 1.7 s with one thread). model/loop.py now solves those systems
# without LAPACK; this keeps any other numpy call of the bench on one thread as well.
for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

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


def save_fit(corner):
    """The blocks run's fit, as the committed test input tests/cases/fit_CORNER.json (the
    logic bench's model), with a header naming the run that made it."""
    import json
    import subprocess
    src = os.path.join(os.environ["SIGNOFF_DIR"], "fit.json")
    if not os.path.exists(src):
        print("# no fit to save: the model was not fitted in this run")
        return
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sr.ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    # the other corner's fit, written by a make model run beside this one, is not a change
    # to the circuits or benches that made this fit
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            ":(exclude)tests/cases/fit_*.json"], cwd=sr.ROOT,
                           capture_output=True, text=True).stdout.strip()
    with open(src) as f:
        d = json.load(f)
    d["_generated"] = ("generated by `make model CORNER=%s` (bench/inskew_bench.py model) at commit "
                       "%s%s on %s; the loop model's fit to that run's block benches; do not edit"
                       % (corner, commit, " with uncommitted changes" if dirty else "",
                          time.strftime("%Y-%m-%d")))
    dst = os.path.join(sr.ROOT, "tests", "cases", "fit_%s.json" % corner)
    with open(dst, "w") as f:
        json.dump(d, f, indent=1, sort_keys=True)
        f.write("\n")
    print("# fit written to %s" % os.path.relpath(dst, sr.ROOT))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=["blocks", "loop", "model", "spread", "noise", "quad"])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--wire", type=float, default=1.0)
    ap.add_argument("--dir", default=None, help="run folder outside signoff (default build/dev/CORNER, "
                    "or named after the point off the corner)")
    for k, what in (("vdd", "supply (V)"), ("temp", "temperature (C)"),
                    ("rscale", "resistor scale"), ("cscale", "capacitor scale")):
        ap.add_argument("--" + k, type=float, default=None,
                        help="%s in place of the corner's, at the corner's process" % what)
    ap.add_argument("--duty", type=float, default=None,
                    help="the reference's duty in the loop bench's decks (default 0.5; design "
                    "review R3-7); not for a sign-off run")
    args = ap.parse_args()
    if args.duty is not None:
        if os.environ.get("SIGNOFF_HEADER"):
            ap.error("--duty is a design run's option, not a sign-off run's")
        os.environ["INSKEW_REF_DUTY"] = repr(args.duty)
        print("# the reference's duty in the loop decks: %g %%" % (100 * args.duty))
    point = {k: getattr(args, k) for k in ("vdd", "temp", "rscale", "cscale")
             if getattr(args, k) is not None}
    under_signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    sr.corner_env(args.corner, workdir=args.dir, wire=args.wire, point=point)
    # under signoff the header is the corner's: the point's values override it in every deck
    off = sr.at(**point) if point and under_signoff else None
    if off is not None:
        off.__enter__()
    if point:
        print("# point of the rating: process %s, vdd %g V, %g C, rscale %g, cscale %g (off the"
              " corner %s)" % (os.environ["SIGNOFF_PROCESS"], sr.vdd(), sr.param("temp"),
                               sr.param("rscale"), sr.param("cscale"), args.corner))
    t0 = time.time()
    # each run appends its CPU seconds here (bench/spicerun.py); a new bench run starts it anew
    cpu_log = os.path.join(os.environ["SIGNOFF_DIR"], "cpu_runs.tsv")
    if os.path.exists(cpu_log):
        os.remove(cpu_log)
    try:
        if args.bench in ("blocks", "model"):
            import blocks
            blocks.run(emit)
        if args.bench == "model":
            save_fit(args.corner)
        if args.bench in ("loop", "model"):
            import loopbench
            loopbench.run(emit)
        if args.bench == "spread":
            import spread
            spread.run(emit)
        if args.bench == "noise":
            import noise
            noise.run(emit)
        if args.bench == "quad":
            import quad
            quad.run(emit)
    except sr.SimError as e:
        print("SIMULATION FAILED: %s" % e, file=sys.stderr)
        print("# simulation failed: %s" % e)
        sys.exit(1)
    for name, label in sr.retries:
        print("# retried: %s at rung '%s' (design review L5)" % (name, label))
    for what, figs in sr.failed:
        print("# failed sub-run: '%s' after the whole retry ladder; not printed: %s (design "
              "review R3-6)" % (what, figs))
    # CPU of this process and of every process it waited for (ngspice, the Icarus runs, the
    # worker processes of blocks): the bench's whole CPU time, the architecture's budget
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    me = resource.getrusage(resource.RUSAGE_SELF)
    cpu_ch = ru.ru_utime + ru.ru_stime
    cpu_me = me.ru_utime + me.ru_stime
    print("# bench %s at %s: %.0f s wall, %.0f s CPU (%.0f s in its child processes: ngspice,"
          " Icarus, workers; %.0f s in this process)" % (
              args.bench, os.environ["SIGNOFF_CORNER"], time.time() - t0, cpu_ch + cpu_me,
              cpu_ch, cpu_me))
    if sr.failed:
        # every other figure is printed above; a failed simulation still fails the bench (DR7)
        sys.stdout.flush()
        sys.exit(1)


if __name__ == "__main__":
    main()
