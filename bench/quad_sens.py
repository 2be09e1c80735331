"""Design study of the quad bench's circuit: each device's share of the quadrature spacing
error. Not a sign-off bench (no row reads it).

At one corner, band and vint (vprop at vdd/2), bench/decks/quad.sp runs once on nominal
devices and once for each device of vco and quad with that device alone given a delvtrand of
+DV (default 10 mV, the specification's sigma); the change of the four rising-edge spacings
(q0->q90, q90->q180, q180->q270, q270->q0, minus T/4 of the same run: bench/quad.py's
spacing()) is that device's sensitivity. From them:
  - each spacing's sigma over dies, the root of the sum of squares over every device (the
    devices' offsets are independent, sigma DV each), and each device group's share of it
    (a group: the device name up to its first '_', with its leaf);
  - each of bench/quad.py's 32 dies predicted to first order (sum over devices of the
    die's offset / DV x sensitivity), at this one band and vint (the bench sets each die to
    4 GHz on its own band and vint, which this prediction does not).

Usage (one thread an ngspice run, JOBS runs at once, one run folder each):
  python3 bench/quad_sens.py --corner ss --band 2 --vint 0.334 --dir build/dev/sens_ss --jobs 6
(--leafdir D takes the leaves' files from D in place of spice/.)
"""
import argparse
import multiprocessing as mp
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402
import spicerun as sr  # noqa: E402
import quad as qb  # noqa: E402


def devices(text, leaf):
    """Names of the devices (lines starting with N) of leaf's subckt, in file order."""
    blk = qb._subckt(text, leaf).group(0)
    return [ln.split()[0] for ln in blk.splitlines() if re.match(r"^N", ln)]


def one_netlist(text, leaf, dev, dv, path):
    """text with device dev of leaf alone given a delvtrand of dv (bench/quad.py's seeding),
    written to path."""
    m = qb._subckt(text, leaf)
    blk = qb._seeded(m.group(0), lambda name: dv if name == dev else None)
    with open(path, "w") as f:
        f.write(text[:m.start()] + blk + text[m.end():])
    return path


def job(arg):
    name, netlist, band, vint = arg
    r = qb.spacing_run(name, band, vint, netlist)
    if r is None:
        return name, None, None
    return name, [float(x) for x in r["err"]], float(r["f"])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--vint", type=float, required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--dv", type=float, default=0.010)
    ap.add_argument("--leafdir", help="take the leaves' files from this folder, not spice/ "
                    "(a variant of the circuit under study)")
    a = ap.parse_args()
    env = sr.corner_env(a.corner, a.dir)
    if a.leafdir:
        with open(env["SIGNOFF_NETLIST"], "w") as f:
            for leaf in sr.LEAVES:
                f.write(open(os.path.join(a.leafdir, leaf + ".spice")).read() + "\n")
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    devs = [(leaf, d) for leaf in ("vco", "quad") for d in devices(text, leaf)]
    work = [("nom", None, a.band, a.vint)]
    for leaf, d in devs:
        nm = "%s_%s" % (leaf, d)
        p = one_netlist(text, leaf, d, a.dv, os.path.join(a.dir, nm + ".spice"))
        work.append((nm, p, a.band, a.vint))
    with mp.Pool(a.jobs) as pool:
        res = {n: (e, f) for n, e, f in pool.map(job, work, chunksize=1)}
    if res["nom"][0] is None or any(res[w[0]][0] is None for w in work):
        sys.exit("quad_sens: a run gave no figures")
    e0 = np.array(res["nom"][0])
    print("# %s, band %d, vint %.4f V: nominal %.4f GHz, spacings - T/4 %s ps" % (
        a.corner, a.band, a.vint, res["nom"][1] * 1e-9, " ".join("%+.3f" % (1e12 * x) for x in e0)))
    S = np.array([np.array(res["%s_%s" % (leaf, d)][0]) - e0 for leaf, d in devs]) * 1e12
    print("# sensitivity, ps per %.0f mV on one device (q0->q90 q90->q180 q180->q270 q270->q0), "
          "largest first" % (a.dv * 1e3))
    order = np.argsort(-np.max(np.abs(S), axis=1))
    for i in order[:40]:
        print("%-5s %-9s %s" % (devs[i][0], devs[i][1], " ".join("%+.3f" % x for x in S[i])))
    sig = np.sqrt(np.sum(S ** 2, axis=0))
    print("sigma_ps = %s (each spacing over dies, sigma %.0f mV a device)" % (
        " ".join("%.3f" % x for x in sig), a.dv * 1e3))
    groups = {}
    for (leaf, d), row in zip(devs, S):
        g = "%s:%s" % (leaf, d.split("_")[0])
        groups.setdefault(g, []).append(row)
    print("# each group's sigma (ps, root of its sum of squares), largest first")
    gs = sorted(((g, np.sqrt(np.sum(np.array(r) ** 2, axis=0))) for g, r in groups.items()),
                key=lambda x: -np.max(x[1]))
    for g, v in gs:
        print("group %-14s n=%-3d %s" % (g, len(groups[g]), " ".join("%.3f" % x for x in v)))
    # the 32 dies of bench/quad.py, to first order at this band and vint
    nv = sum(1 for leaf, _ in devs if leaf == "vco")
    worst = []
    for k in (1, 2):
        for s in qb.SEEDS:
            draws, _ = qb._draws(k, s)
            dvt = np.array([draws[leaf](d) for leaf, d in devs[:nv]] +
                           [draws[leaf](d) for leaf, d in devs[nv:]])
            pred = e0 * 1e12 + dvt / a.dv @ S
            worst.append(float(np.max(np.abs(pred))))
            print("# predicted %-6s %s ps" % (qb.die_name(k, s), " ".join("%+.3f" % x for x in pred)))
    print("pred_worst_set1_ps = %.3f" % max(worst[:16]))
    print("pred_worst_set2_ps = %.3f" % max(worst[16:]))
    print("pred_worst_ps = %.3f" % max(worst))


if __name__ == "__main__":
    main()
