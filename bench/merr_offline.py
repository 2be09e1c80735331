#!/usr/bin/env python3
"""Study, not a bench: the loop bench's model comparison (model_err_pct) rebuilt offline from a
finished loop run's folder, with the model as that run fitted it and as this branch fits it.

    python3 bench/merr_offline.py CORNER RUN_FOLDER [--measure BLOCKS.json | --blocks BLOCKS.json]

RUN_FOLDER holds what the loop bench left at that corner: command.log (its printed figures),
fit.json (its model's fit) and loop/loop.dat (the closed-loop run's waveforms). The
transistor loop is not run again: its fb and refd edges are read from loop.dat, as
bench/loopbench.py reads them, and the model runs from the same start (loopbench.model_run).

The fit is rebuilt from the run's fit.json with the figures this branch adds or reads
differently, taken from BLOCKS.json: lf_a_upd and lf_c_upd_uv (bench/blk_cp.py,
lf_transfer_amp) and kvcop_loop_ghz_v (KVCO_P of the loop's band at its lock point,
bench/blk_vco.py, kvcop_runs). --measure runs those block runs at the corner outside signoff
(bench/spicerun.py, corner_env; about 45 to 70 s of ngspice CPU) and writes BLOCKS.json.

Prints, before (the run's own fit) and after (the rebuilt fit): model_err_pct, its worst-cycle
and settle parts, both settle times, and e[n] of both for the first cycles.
"""
import argparse
import json
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
VDD = {"tt": 0.7, "ss": 0.665, "ff": 0.735}


def figures(path):
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-\d.eE+]+)", open(path).read(), re.M)}


def measure(corner, figs, fit_d, out):
    import spicerun as sr
    sr.corner_env(corner, workdir=os.path.join(os.path.dirname(os.path.abspath(out)),
                                               "merr_blocks_" + corner))
    import blk_cp
    import blk_vco
    res = {k: v for k, v in blk_cp.lf_transfer_amp(icp=fit_d["icp"]["10"]).items()
           if isinstance(v, (int, float))}
    band = int(figs["loop_band"])
    kp = blk_vco.kvcop_runs("kvcop_loop", [(band, figs["loop_vint0_v"], 4.0)])[0]
    if kp is not None:
        res["kvcop_loop_ghz_v"] = kp
    res = {k: float(v) for k, v in res.items()}
    with open(out, "w") as f:
        json.dump(res, f, indent=1, sort_keys=True)
    return res


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("folder")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--measure")
    g.add_argument("--blocks")
    a = ap.parse_args()
    os.environ["SIGNOFF_CORNER"] = a.corner
    os.environ.setdefault("SIGNOFF_VDD", str(VDD[a.corner]))
    import loop
    import loopbench as LB
    from model import fit as F
    from model import figures as MF
    figs = figures(os.path.join(a.folder, "command.log"))
    fit_d = json.load(open(os.path.join(a.folder, "fit.json")))
    fit_d.pop("_generated", None)
    blocks = (measure(a.corner, figs, fit_d, a.measure) if a.measure
              else json.load(open(a.blocks)))
    dat = os.path.join(a.folder, "loop", "loop.dat")
    d = np.loadtxt(dat, skiprows=1)
    head = open(dat).readline().split()
    col = {k: d[:, i] for i, k in enumerate(head)}
    t = col["time"] if "time" in col else d[:, 0]
    tf = loop.edges(t, col["v(xtop.fb)"])
    tf = tf[tf > loop.T_RST]
    tr = loop.edges(t, col["v(xtop.refd)"])
    # as bench/loopbench.py: each fb edge against the nearest delayed reference edge
    errs = np.array([x - tr[np.argmin(abs(tr - x))] for x in tf])
    e0 = errs[0]
    band, code = int(figs["loop_band"]), int(figs["loop_code"])
    f_open = figs["start_f_tr_ghz"] * 1e9
    stop = tf[-1] - tf[0] + 2 * loop.TREF

    before = F.Params(dict(fit_d))
    after_d = dict(fit_d)
    if "lf_a_upd" in blocks:
        after_d["a"] = blocks["lf_a_upd"]
    if "lf_c_upd_uv" in blocks:
        after_d["vint_step0"] = blocks["lf_c_upd_uv"] * 1e-6
    after = F.Params(after_d)
    if "kvcop_loop_ghz_v" in blocks:
        after.set_kvco_p(band, blocks["kvcop_loop_ghz_v"] * 1e9)
    print("corner %s: band %d code %d, first error %.1f ps, start %.6f GHz" %
          (a.corner, band, code, e0 * 1e12, f_open / 1e9))
    print("fit after: a %.5f (was %.5f), vint_step0 %s uV, KVCO_P of band %d %.4f GHz/V "
          "(was %.4f)" % (after.a, before.a, blocks.get("lf_c_upd_uv", "not measured"), band,
                          after.kvco_p(band) / 1e9, before.kvco_p(band) / 1e9))
    for name, p in (("before", before), ("after", after)):
        mo = LB.model_run(p, band, code, f_open, e0, stop)
        if mo is None:
            print("%s: the fitted curve does not reach the start frequency" % name)
            continue
        err, worst, settle, s_tr, s_mo = MF.model_error(tf - tf[0], errs, mo[0], mo[1], e0)
        if err is None:
            print("%s: worst %.2f %%; the transistor or the model never settled within 10 %%"
                  % (name, worst))
        else:
            print("%s: model_err_pct %.2f  worst %.2f  settle %.2f  settle_tr_ns %.1f  "
                  "settle_model_ns %.1f" % (name, err, worst, settle, s_tr * 1e9, s_mo * 1e9))
        print("  model e[n] (ps): " + " ".join("%.1f" % (x * 1e12) for x in mo[1][:24]))
    print("  trans e[n] (ps): " + " ".join("%.1f" % (x * 1e12) for x in errs[:24]))


if __name__ == "__main__":
    main()
