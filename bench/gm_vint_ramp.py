"""Design run (no row reads it): the current gm's outint port takes while vint ramps slowly.

    python3 bench/gm_vint_ramp.py CORNER RUN_FOLDER

bias and one gm (the frame of bench/blk_gm.py), x = 0, clocked for 250 cycles from an
operating point in hold; vint a source at vdd/2, ramped by 20 mV over cycles 100 to 200. Prints
the mean current into the outint port over cycles 50-100, 100-150, 150-200 and 200-250: with gm's
averaged offset loops (jitter attempt 1, reverted) the twin of outint's average lagged vint and
took about (C4 + C5) x vint's rate through the twin's sampling switch (docs/attempts/jitter.md).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import blk_gm as G  # noqa: E402


def main():
    corner, folder = sys.argv[1], sys.argv[2]
    sr.corner_env(corner, folder, leaves=["bias", "gm"])
    vd = sr.vdd()
    n = 250
    stop = n * G.PER + 0.5e-9
    t0, t1 = 100 * G.PER + 1e-9, 200 * G.PER + 1e-9
    v0, v1 = vd / 2, vd / 2 + 0.02
    body = ("vdd vdd 0 {vd}\nvddg vddg 0 {vd}\nvpd pd 0 0\n".format(vd=vd) + G._clocks(vd) +
            G._cp_load("ibcp") +
            "Xb vdd 0 pd vref vlo vmid vhi ibgm ibcp bias\nEvx vxb 0 vref 0 1\nvneg neg vxb 0\n"
            "vint int 0 PWL(0 {a} {t0} {a} {t1} {b})\n".format(a=v0, b=v1, t0=t0, t1=t1) +
            "X1 vddg 0 vref vref phr phs hold ibgm neg int gm\n" + G.TRAN_OPT +
            "\n.tran 10p %g 0 40p\n" % stop)
    spans = ((50, 100), (100, 150), (150, 200), (200, 250))
    meas = [".meas tran q%d integ i(vint) from=%g to=%g" % (k, a * G.PER + 1e-9, b * G.PER + 1e-9)
            for k, (a, b) in enumerate(spans)]
    guess = G._frame_guess(vd, "xb") + G._gm_guess(vd, "x1")
    m, _ = sr.run("vramp", G._nodeset(guess) + body + "\n".join(meas), stop=stop)
    for k, (a, b) in enumerate(spans):
        print("i_outint_c%d_%d_na = %.2f" % (a, b, m["q%d" % k] / ((b - a) * G.PER) * 1e9))


if __name__ == "__main__":
    main()
