"""Bench of the divider leaf (spice/div.spice): range of right division and power.

fmax_ratio(f_ring_top): ck from an ideal pulse source through one inverter of the quad leaf's
divider-buffer size (read from spice/quad.spice when it exists), at f = r x f_ring_top for
r = 1.0, 1.1, 1.2, 1.3, stopping at the first r that fails. One run per r holds a segment per
N = 12..18: reset (rstb = 0, N set), then release; the segment is right when fb stayed low
through the reset (from 6 ck after its start: q0 is set at the next prescaler edge) and at least three consecutive fb rising edges after the release lie
exactly N ck periods apart (from the edge times).

power(f, n): average supply current of the divider alone (its own vdd source) times vdd,
over one whole fb period after the reset release, with the PFD leaf as fb's load.

fb's load in fmax_ratio is a stand-in: the fb-pin input capacitance of the PFD leaf, measured
in this run (pfd_fb_cin), plus the top level's 1 fF x wire between blocks. The PFD itself
(65 devices, two thirds of the divider's count again) is not instanced there, to keep the
four range runs (7 segments each) nearer the bench's CPU budget; power() instances it.
Every run starts from zero (uic): the dynamic nodes of the TSPC flip-flops give no DC
operating point.

Corner from the environment (spicerun.corner_env or signoff): vdd, rscale, cscale, wire.
"""
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

NS = (12, 13, 14, 15, 16, 17, 18)
RATIOS = (1.0, 1.1, 1.2, 1.3)
STEPS = 20          # max time step T/20 in the range runs (pulse breakpoints add about 15 a
                    # period); T/10 ran into "timestep too small", T/50 costs 2.5 times more
RESET_CYC = 12      # reset per segment: q0 is forced to 1 and the ones fill q1..q3 (4 A cycles)
TAIL_CYC = 5        # after release: the first fb edge within 3.6 ck (the next A edge, 2 or
                    # 3 ck, and the retime; 1.62 or 2.62 ck measured at tt, ss, ff), then 2 N
                    # for the third; a high sample follows the third within 0.11 ck. 5 leaves
                    # at least 1.3 ck after it (8 ran 3 ck more a segment than the check uses)


def _quad_buffer():
    """nfin and l of the quad leaf's ck buffer (its devices whose drain is ck), else a default
    of 2 fins at 20 nm (quad not written yet)."""
    p = os.path.join(sr.ROOT, "spice", "quad.spice")
    size = {"p": (2, "20n"), "n": (2, "20n")}
    if os.path.exists(p):
        for line in open(p):
            m = re.match(r"^\s*N\w*\s+ck\s+\S+\s+\S+\s+\S+\s+([pn])mos_\w+\s+(.*)", line, re.I)
            if m:
                nf = re.search(r"nfin\s*=\s*(\d+)", m.group(2))
                ll = re.search(r"\bl\s*=\s*(\S+)", m.group(2))
                size[m.group(1).lower()] = (int(nf.group(1)) if nf else 1, ll.group(1) if ll else "20n")
    return size


def _head(f):
    """Supplies, the ck pulse source and the quad-size buffer inverter (own supply vddb)."""
    vd = sr.vdd()
    T = 1.0 / f
    b = _quad_buffer()
    return "\n".join([
        ".option method=trap",
        # supplies ramp up in 100 ps: a step from zero (uic) stalled the first ck edge at ff
        "Vdd vdd 0 pwl(0 0 100p %g)" % vd,
        "Vss vss 0 0",
        "Vddb vddb 0 pwl(0 0 100p %g)" % vd,
        # ideal pulse source (edges T/5), inverted by the buffer: ck rises at k T + 0.6 T.
        # Its breakpoints put time points on every ck edge; a smooth source or slower edges
        # at this step ran into "timestep too small" at ck (see report). The same trapezoid as
        # a B source (no breakpoints) took a third fewer iterations (29,517 against 44,230 at
        # ff, 1.1 x fmax) but stopped on "timestep too small" at ck in one of 18 range runs
        # (ff, 1.0 x fmax), against none of 17 with this source, so the breakpoints stay.
        "Vck cki 0 pulse(0 %g 0 %.4g %.4g %.4g %.6g)" % (vd, 0.2 * T, 0.2 * T, 0.3 * T, T),
        "Nbp ck cki vddb vddb pmos_lvt l=%s nfin=%d" % (b["p"][1], b["p"][0]),
        "Nbn ck cki vss vss nmos_lvt l=%s nfin=%d" % (b["n"][1], b["n"][0]),
        "Cw_ck ck vss {1f*wire}",
    ]) + "\n"


def pfd_fb_cin():
    """Input capacitance of the PFD leaf's fb pin: charge drawn from an ideal 20 ps ramp of fb
    from 0 to vdd (with ref low, rstb high; started from zero, uic), divided by vdd. None if the PFD leaf is absent."""
    if not os.path.exists(os.path.join(sr.ROOT, "spice", "pfd.spice")):
        return None
    vd = sr.vdd()
    body = "\n".join([
        ".option method=trap",
        "Vdd vdd 0 %g" % vd, "Vss vss 0 0", "Vref ref 0 0", "Vrs rstb 0 %g" % vd,
        "Vfb fb 0 pwl(0 0 300p 0 320p %g)" % vd,
        "Xp vdd vss ref fb rstb up upb dn dnb refd pfd",
        ".tran 1p 500p 0 1p uic",
        ".meas tran qfb integ i(Vfb) from=250p to=500p",
    ])
    meas, _ = sr.run("div_pfdcin", body, stop=500e-12)
    q = meas.get("qfb")
    if q is None:
        return None
    return -q / vd


def _segments(f):
    """PWL of rstb and n0..n4 for one segment per N, and the (N, reset start, release, end)."""
    T = 1.0 / f
    vd = sr.vdd()
    t = 0.0
    segs = []
    for n in NS:
        t0 = t
        t1 = t0 + (RESET_CYC + 0.25) * T  # release 0.35 T before a ck rise (ck rises at
        t2 = t0 + (RESET_CYC + 2 * n + TAIL_CYC) * T  # k T + 0.6 T), clear of ck edges
        segs.append((n, t0, t1, t2))
        t = t2
    rs = ["0 0"]
    bits = {k: [] for k in range(5)}
    for n, t0, t1, t2 in segs:
        rs.append("%.6g 0 %.6g %g" % (t1 - 2e-12, t1, vd))
        rs.append("%.6g %g %.6g 0" % (t2 - 2e-12, vd, t2))
        for k in range(5):
            v = vd * ((n >> k) & 1)
            bits[k].append("%.6g %g %.6g %g" % (t0 + 1e-12, v, t2, v))
    src = ["Vrs rstb 0 pwl(%s)" % " ".join(rs)]
    for k in range(5):
        src.append("Vn%d n%d 0 pwl(%s)" % (k, k, " ".join(bits[k])))
    return segs, "\n".join(src) + "\n", t


def _check(segs, t, fb, T):
    """Failures of one run: per N, fb not low in reset or edges not exactly N periods apart."""
    vd = sr.vdd()
    bad = []
    edges = sr.full_swing_cycles(t, fb)
    for n, t0, t1, t2 in segs:
        w = (t >= t0 + 6 * T) & (t <= t1)   # q0 = 1 at the next A edge, fb low one ck on
        if np.max(fb[w]) > 0.5 * vd:
            bad.append("N=%d: fb high during reset" % n)
            continue
        e = edges[(edges > t1) & (edges < t2)]
        if e.size < 3:
            bad.append("N=%d: %d fb edges after release" % (n, e.size))
            continue
        p = np.diff(e[:3]) / T
        if np.any(np.abs(p - n) > 0.25):
            bad.append("N=%d: fb periods %s ck" % (n, ", ".join("%.2f" % x for x in p)))
    return bad


def fmax_ratio(f_ring_top, steps=STEPS, ratios=RATIOS):
    """div_fmax_ratio: highest r in RATIOS at which every N = 12..18 divided right (absent if
    r = 1.0 failed), and the list of failures of the first failing r."""
    cin = pfd_fb_cin()
    cload = "{%gf + 1f*wire}" % ((cin if cin is not None else 1e-15) * 1e15)
    out = {"div_pfd_cin_ff": cin * 1e15} if cin is not None else {}
    best, fails = None, []
    for r in ratios:
        f = r * f_ring_top
        T = 1.0 / f
        segs, src, tend = _segments(f)
        tstop = float("%.4g" % (tend + 0.5 * T))
        body = _head(f) + src + "\n".join([
            "Xd vdd vss ck n0 n1 n2 n3 n4 rstb fb div",
            # stand-in for the PFD's fb pin (measured above) and the wire between blocks
            "Cfb fb vss %s" % cload,
            ".tran %.4g %.6g 0 %.4g uic" % (T / steps, tstop, T / steps),
        ])
        _, d = sr.run("div_range_r%02d" % round(10 * r), body, stop=tstop, vectors=["v(fb)"])
        bad = _check(segs, d["time"], d["v(fb)"], T)
        if bad:
            fails = ["r=%.1f (%.2f GHz): %s" % (r, f / 1e9, b) for b in bad]
            break
        best = r
    if best is not None:
        out["div_fmax_ratio"] = best
    out["failures"] = fails
    return out


def power(f=4e9, n=16):
    """div_power_uw: divider supply power at f and N = n, the PFD leaf as fb's load (with the
    stand-in capacitor only if the PFD leaf is absent), wire on fb."""
    vd = sr.vdd()
    T = 1.0 / f
    t1 = (RESET_CYC + 0.25) * T
    tstop = float("%.4g" % (t1 + (2 * n + TAIL_CYC) * T))
    bits = "".join("Vn%d n%d 0 %g\n" % (k, k, vd * ((n >> k) & 1)) for k in range(5))
    if os.path.exists(os.path.join(sr.ROOT, "spice", "pfd.spice")):
        load = ("Vddp vddp 0 %g\nVref ref 0 0\nVrsp rstp 0 %g\n"
                "Xp vddp vss ref fb rstp up upb dn dnb refd pfd\n" % (vd, vd))
    else:
        load = ""  # stand-in: the 1 fF below stands for the PFD's fb pin
    body = _head(f) + bits + load + "\n".join([
        "Vrs rstb 0 pwl(0 0 %.6g 0 %.6g %g)" % (t1 - 2e-12, t1, vd),
        "Xd vdd vss ck n0 n1 n2 n3 n4 rstb fb div",
        "Cfb fb vss {1f*wire%s}" % ("" if load else " + 1f"),
        ".tran %.4g %.6g 0 %.4g uic" % (T / 50, tstop, T / 50),
    ])
    _, d = sr.run("div_power", body, stop=tstop, vectors=["v(fb)", "i(Vdd)"])
    t = d["time"]
    e = sr.full_swing_cycles(t, d["v(fb)"])
    e = e[e > t1]
    if e.size < 2 or abs((e[1] - e[0]) / T - n) > 0.25:
        return {}
    w = (t >= e[0]) & (t <= e[1])
    q = np.trapezoid(-d["i(Vdd)"][w], t[w])
    return {"div_power_uw": q / (e[1] - e[0]) * vd * 1e6}


if __name__ == "__main__":
    # python3 bench/blk_div.py [CORNER [FTOP [RUN_FOLDER]]]   (default tt, 6.5e9, /tmp/run_div/CORNER)
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    ftop = float(sys.argv[2]) if len(sys.argv) > 2 else 6.5e9
    sr.corner_env(corner, sys.argv[3] if len(sys.argv) > 3 else "/tmp/run_div/" + corner,
                  leaves=["div", "pfd"])
    c0 = time.process_time()
    res = fmax_ratio(ftop)
    res.update(power())
    for k, v in res.items():
        if k == "failures":
            for x in v:
                print("# failure: %s" % x)
        else:
            print("%s = %.4g" % (k, v))
    ch = os.times()
    print("# cpu_s = %.1f" % (ch.children_user + ch.children_system + time.process_time() - c0))
