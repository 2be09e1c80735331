"""Design run (no row reads it): gm's offset loops settling through their averaging
capacitors, clocked at x = 0 for many reference cycles.

    python3 bench/gm_settle.py CORNER RUN_FOLDER [SEED [CYCLES]]

One nominal bias (the frame of bench/blk_gm.py: its ibgm into gm's diode size, copied into
each gm copy by an ideal current-controlled source) and two gm copies side by side, the nominal
leaf and the leaf with seed SEED's mismatch (every device a delvtrand drawn with sigma 10 mV
from random.Random(SEED), bias's draws first, as blk_gm's seeds). Outputs held at vx (a
buffered copy of vref) and vint = vdd/2; inp = vref (x = 0) all through. The operating point
is solved in hold (both offset loops closed, each averaging capacitor in its loop), then each
averaging capacitor's node (c5n, c5i) is started 20 mV off that point (.ic), and the phases
run for CYCLES cycles (default 300): the charge each output delivers in a cycle at x = 0 (its
null) and the averaging capacitors' differences, c5n - c5nr and c5i - c5ir, at chosen cycles.
"""
import os
import random
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import blk_gm as G  # noqa: E402

OFF = 0.020


def main():
    corner, folder = sys.argv[1], sys.argv[2]
    seed = int(sys.argv[3]) if len(sys.argv) > 3 else 7
    n_cyc = int(sys.argv[4]) if len(sys.argv) > 4 else 300
    sr.corner_env(corner, folder, leaves=["bias", "gm"])
    vd = sr.vdd()
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    rng = random.Random(seed)
    G._variant(G._subckt(text, "bias"), "bias", "s%d" % seed, rng)      # bias's draws first
    var = G._variant(G._subckt(text, "gm"), "gm", "s%d" % seed, rng)
    nom = G._nom_at(vd)
    ic = []
    for inst in ("x1", "x2"):
        for k, d in (("c5n", OFF), ("c5i", -OFF)):
            ic.append("v(%s.%s)=%.6f" % (inst, k, nom["gm"][k] + d))
    stop = n_cyc * G.PER + 0.5e-9
    body = (var + "\n" + "vdd vdd 0 {vd}\nvddg vddg 0 {vd}\nvpd pd 0 0\n".format(vd=vd) + G._clocks(vd) +
            G._cp_load("ibcp") +
            "Xb vdd 0 pd vref vlo vmid vhi ibgm ibcp bias\n"
            "Evx vxb 0 vref 0 1\n"
            "vneg1 neg1 vxb 0\nvint1 int1 0 {h}\nvneg2 neg2 vxb 0\nvint2 int2 0 {h}\n"
            "vib ibgm ibgml 0\nNl ibgml ibgml 0 0 nmos_lvt l=100n nfin=5\n"
            "F1 vdd ig1 vib 1\nF2 vdd ig2 vib 1\n"
            "X1 vddg 0 vref vref phr phs hold ig1 neg1 int1 gm\n"
            "X2 vddg 0 vref vref phr phs hold ig2 neg2 int2 gm_s{s}\n"
            ".ic {ic}\n".format(h=vd / 2, s=seed, ic=" ".join(ic)) + G.TRAN_OPT +
            "\n.tran 10p %g 0 40p\n" % stop)
    at = sorted(set([1, 2, 3, 5, 10, 25, 50, 75, 100, 150, 200, 250] + [n_cyc - 1]))
    at = [k for k in at if k < n_cyc]
    meas = []
    for k in at:
        for c in ("1", "2"):
            meas.append(".meas tran qn%s_%d integ i(vneg%s) from=%g to=%g" % (c, k, c, k * G.PER + 1e-9, k * G.PER + 5e-9))
            meas.append(".meas tran qi%s_%d integ i(vint%s) from=%g to=%g" % (c, k, c, k * G.PER + 1e-9, k * G.PER + 5e-9))
            t = k * G.PER + 3e-9
            for node in ("c5n", "c5nr", "c5i", "c5ir"):
                meas.append(".meas tran %s%s_%d find v(x%s.%s) at=%g" % (node, c, k, c, node, t))
    guess = G._frame_guess(vd, "xb", "", ("ibgml", "ig1", "ig2")) + G._gm_guess(vd, "x1") + G._gm_guess(vd, "x2")
    m, _ = sr.run("gm_settle", G._nodeset(guess) + body + "\n".join(meas), stop=stop)
    tw = 1.94e-9
    print("# corner %s, seed %d; q over the REF window width 1.94 ns (uA); c5 differences (mV)" % (corner, seed))
    print("# cycle  nominal: ineg iint dn di   seed %d: ineg iint dn di" % seed)
    for k in at:
        row = [k]
        for c in ("1", "2"):
            qn, qi, a, b, e, g = (m.get("%s%s_%d" % (p, c, k)) for p in ("qn", "qi", "c5n", "c5nr", "c5i", "c5ir"))
            dn = None if None in (a, b) else a - b
            di = None if None in (e, g) else e - g
            row += [None if qn is None else -qn / tw * 1e6, None if qi is None else qi / tw * 1e6,
                    None if dn is None else dn * 1e3, None if di is None else di * 1e3]
        print(" ".join("%s" % r if isinstance(r, int) else ("%.5f" % r if r is not None else "nan") for r in row))


if __name__ == "__main__":
    main()
