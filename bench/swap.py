#!/usr/bin/env python3
"""Close the loop on behavioural blocks, then swap the leaves for their transistors one at a
time (cumulatively), and report at each step whether the loop locks (Inskew's first issue,
step 2). A design aid, not a sign-off bench: its figures judge no row.

    python3 bench/swap.py [--corner tt] [--stop 200e-9]

Each step runs the top deck at N = 16 from near lock with a 200 ps phase error; the
behavioural VCO runs at 4 GHz at vint = 0.35 V, the transistor VCO at the band and vint that
the VCO bench finds for 4 GHz at tt (--band, --vint), the pump at --code (the loop bench's
choice at tt).
Lock: every fb edge of the last 60 ns within 250 ps of the delayed reference.
"""
import argparse
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402
import spicerun as sr  # noqa: E402
import loop  # noqa: E402

ORDER = ["bias", "gm", "dtlf", "cp", "nonovl", "pfd", "lockwin", "div", "quad", "vco"]


def step(k, stop, band, vint_t, code):
    transistor = ORDER[:k]
    impl = {leaf: leaf + "_behav" for leaf in ORDER[k:]}
    vint0 = vint_t if "vco" in transistor else 0.35
    ics = loop.ring_ics()
    if set(transistor) & {"bias", "cp", "gm"}:
        ics += " " + loop.analog_ics(band, code, 16, vint0, impl=impl)
    # the first fb edge comes about 16 cycles after the reset release; place ref 200 ps ahead
    t_ref0 = loop.T_RST + 16 / 4e9 - 200e-12 - 320e-12
    body = loop.deck(band, code, 16, vint0, t_ref0=t_ref0, stop=stop, impl=impl, ics=ics,
                     step=5e-12)
    t0 = time.time()
    _, d = sr.run("swap%02d" % k, body, stop=stop, vectors=["v(xtop.fb)", "v(xtop.refd)"])
    t = d["time"]
    tf = loop.edges(t, d["v(xtop.fb)"])
    tf = tf[tf > loop.T_RST]
    tr = loop.edges(t, d["v(xtop.refd)"])
    tr = tr[tr > t_ref0]
    err = np.array([a - tr[np.argmin(abs(tr - a))] for a in tf])
    w = tf > stop - 60e-9
    locked = w.sum() >= 10 and np.all(abs(err[w]) < 250e-12)
    last = err[w].mean() * 1e12 if w.any() else float("nan")
    print("step %2d: transistor %-45s locked = %d  phase error %.1f ps  (%.0f s)"
          % (k, ",".join(transistor) or "none", locked, last, time.time() - t0))
    sys.stdout.flush()
    return locked


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--stop", type=float, default=200e-9)
    ap.add_argument("--band", type=int, default=3)
    ap.add_argument("--vint", type=float, default=0.371)
    ap.add_argument("--code", type=int, default=8)
    a = ap.parse_args()
    sr.corner_env(a.corner)
    for k in range(len(ORDER) + 1):
        step(k, a.stop, a.band, a.vint, a.code)


if __name__ == "__main__":
    main()
