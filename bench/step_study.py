#!/usr/bin/env python3
"""The loop's step study (design review R4-1): the whole transistor loop deck of the loop
bench at fixed largest steps, each from open-loop runs at its own step, no retry ladder.

    python3 bench/step_study.py --corner tt --steps 4,3,2,1.5,1 [--dir DIR]

One fit and one choice of band and code (bench/loopbench.py, prepare), then for each step h,
side by side (one ngspice thread each): the two open-loop runs at h that set vint and time the
first divided edge, and the closed loop at h from a 200 ps phase error for 200 ns (the loop
bench's deck). The ring's frequency moves with the step, so a closed loop started from the
open-loop runs of another step starts with a frequency error as well as its phase error.
For each step it prints the static phase error (the mean of fb against refd over the last
100 ns), the error at the 1st, 5th and 10th fb edge, the frequency error over the last
100 ns, the spur, the model's error against that run, and the CPU of the three runs; and it
writes the table to DIR/step_study.md. A design run, not a sign-off bench: a step that stops
("timestep too small") is reported as stopped, not retried.
"""
import argparse
import multiprocessing as mp
import os
import resource
import sys
import time

for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import loopbench as LB  # noqa: E402


def emit(figs, names=None):
    for k in (names or figs.keys()):
        if figs.get(k) is not None:
            print("%s = %.6g" % (k, figs[k]))
    sys.stdout.flush()


def one_step(args):
    S, h = args
    tag = "_h%g" % (h * 1e12)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = dict(step_ps=h * 1e12)
    try:
        st = LB.open_start(S, step=h, ladder=False, tag=tag)
        if st is None:
            out["stopped"] = "no open-loop start"
            return out
        m, d, t_ref0 = LB.closed_loop(S, st, step=h, ladder=False, name="loop" + tag)
    except sr.SimError as e:
        out["stopped"] = sr._plain(e)
        return out
    finally:
        r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        out["cpu_s"] = r1.ru_utime + r1.ru_stime - r0.ru_utime - r0.ru_stime
    figs, tf, errs = LB.closed_figures(m, d, t_ref0)
    out.update(figs)
    out["f_open_ghz"] = st["f_open"] / 1e9
    out["vint0_v"] = st["vint0"]
    for k in (1, 5, 10):
        if len(errs) >= k:
            out["e%d_ps" % k] = errs[k - 1] * 1e12
    # the static phase error whatever the lock test: the mean over the last 100 ns
    we = tf > LB.STOP - LB.WINDOW
    if we.any():
        out["spe_ps"] = float(errs[we].mean() * 1e12)
    mf, _ = LB.model_figures(S, st["f_open"], tf, errs)
    out.update(mf)
    return out


COLS = [("step_ps", "largest step (ps)", "%.2f"), ("f_open_ghz", "open-loop f (GHz)", "%.6f"),
        ("e1_ps", "error, cycle 1 (ps)", "%.2f"), ("e5_ps", "cycle 5 (ps)", "%.2f"),
        ("e10_ps", "cycle 10 (ps)", "%.2f"), ("spe_ps", "static phase error (ps)", "%.2f"),
        ("freq_err_ppm", "frequency error (ppm)", "%.1f"), ("spur_dbc", "spur (dBc)", "%.1f"),
        ("model_err_pct", "model error (%)", "%.2f"), ("model_worst_pct", "worst cycle (%)", "%.2f"),
        ("cpu_s", "CPU (s)", "%.0f")]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--steps", default="4,3,2,1.5,1", help="largest steps (ps)")
    ap.add_argument("--dir", default=None)
    args = ap.parse_args()
    sr.corner_env(args.corner, workdir=args.dir or os.path.join(sr.ROOT, "build", "step_study",
                                                                 args.corner))
    t0 = time.time()
    S = LB.prepare(emit)
    if S is None:
        sys.exit(1)
    steps = [float(x) * 1e-12 for x in args.steps.split(",")]
    with mp.Pool(len(steps)) as pool:
        rows = pool.map(one_step, [(S, h) for h in steps], chunksize=1)
    lines = ["| " + " | ".join(c[1] for c in COLS) + " |", "|" + "---|" * len(COLS)]
    for r in rows:
        if "stopped" in r:
            lines.append("| %.2f | stopped: %s |" % (r["step_ps"], r["stopped"]))
            continue
        lines.append("| " + " | ".join((f % r[k]) if r.get(k) is not None else "-"
                                       for k, _, f in COLS) + " |")
    text = ("Step study of the whole transistor loop at corner %s (bench/step_study.py --steps %s, "
            "%.0f s wall)\n\n" % (args.corner, args.steps, time.time() - t0)) + "\n".join(lines) + "\n"
    print(text)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "step_study.md"), "w") as f:
        f.write(text)


if __name__ == "__main__":
    main()
