"""Design run (no row reads it): bench/decks/hold_stop.sp with more lock cycles before the
reference stops (low or high is one run since nonovl's REF window has its own width, design
review R3-7).

    python3 bench/hold_long.py CORNER RUN_FOLDER CYCLES TERR_PS

The deck of bench/blk_hold.py (bias, cp, dtlf and gm at a lock whose static phase error is
TERR_PS, the clocked leaves' stand-ins timed by bench/blk_pfd.py's figures of this run) with
CYCLES whole reference cycles before the stop (the deck has 6). Prints
vint's change from the last edge to 10 ns after lor, vprop's, and vint's change over the last
10 and 100 cycles before the stop (how far the deck's lock is from still). It was written for
gm's averaged offset loops (jitter attempt 1, reverted), whose averages settled over about
50 cycles (docs/attempts/jitter.md).
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402


def main():
    corner, folder, nc, terr = sys.argv[1], sys.argv[2], int(sys.argv[3]), float(sys.argv[4]) * 1e-12
    sr.corner_env(corner, folder)
    import blk_pfd
    import blk_hold
    src = open(os.path.join(sr.DECKS, "hold_stop.sp")).read()
    tlast_ns = 25 + (nc - 6) * 4
    src = src.replace(".param tlast=25n", ".param tlast=%gn" % tlast_ns)
    src = re.sub(r"4n 7\)", "4n %d)" % (nc + 1), src)
    src = src.replace(".meas tran vp0 find v(vprop) at={tlast}",
                      ".meas tran vp0 find v(vprop) at={tlast}\n"
                      ".meas tran vim find v(vint) at={tlast-40n}\n"
                      ".meas tran vim2 find v(vint) at={tlast-400n}")
    # the deck's copy beside the others, so that its includes resolve as theirs
    decks = os.path.join(folder, "decks")
    os.makedirs(decks, exist_ok=True)
    for f in os.listdir(sr.DECKS):
        open(os.path.join(decks, f), "w").write(open(os.path.join(sr.DECKS, f)).read())
    open(os.path.join(decks, "hold_stop_long.sp"), "w").write(src)
    tm = blk_hold.timing(blk_pfd.measure())
    sr.DECKS = decks
    stop = tlast_ns * 1e-9 + blk_hold.NLOR * blk_hold.T + blk_hold.TEND
    m, _ = sr.run_deck("hold_stop_long", "hold_stop_long",
                       params=dict(nlor=blk_hold.NLOR, tend=blk_hold.TEND, terr=terr, **tm),
                       stop=stop)
    print("cycles = %d, terr_ps = %.3f" % (nc, terr * 1e12))
    print("vint_stop_to_lor_mv = %.4f" % ((m["vie"] - m["vi0"]) * 1e3))
    print("vprop_stop_to_lor_mv = %.4f" % ((m["vpe"] - m["vp0"]) * 1e3))
    print("vint_last10_mv = %.4f" % ((m["vi0"] - m["vim"]) * 1e3))
    print("vint_last100_mv = %.4f" % ((m["vi0"] - m["vim2"]) * 1e3))


if __name__ == "__main__":
    main()
