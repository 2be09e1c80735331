"""Bench of the ring VCO (leaf vco) loaded by the quadrature generator (leaf quad).

Each run: vco + quad, every ring phase with the top's 1 fF x wire, each quadrature output with
its 10 fF strobe load + 1 fF x wire, ck with a stand-in of the divider's ck input (0.8 fF, the
charge per edge of spice/div.spice driven at 4 GHz, measured at tt while this bench was written;
the real divider is left out here to keep the tuning runs inside the CPU budget) + 1 fF x wire.

Start: the ring nodes are held at a running pattern (IC_RUN) while ngspice solves the operating
point of everything else (the followers, the sum vg, the rails), then released: the control
path starts settled and the ring runs from its first cycle. A run whose operating point is not
found is run again from zero (uic) with 1.5 ns more to settle. Every point is its own run:
points run one after another in one deck differed by up to 10 % in KVCO_P, the followers'
settling tails after each step; runs from the operating point agree to 0.15 % whatever the
settling time and cycle count. The frequency comes from sr.full_swing_cycles on ph0 over the
last CYCLES full-swing cycles after SETTLE; a run with fewer gives that point no frequency
(DR7); a tuning point that ran slower than guessed is run again, sized on what was seen.

tuning()           table[band][vint] = GHz at the points of vints() (absent where the ring did
                   not swing fully)
figures(table)     fmin_ghz, fmax_ghz, overlap_pct (adjacent bands over vint 0.15..0.55 V),
                   kvco_b0..7 (chord over vlo..vhi, the trim's levels); at the band and vint
                   nearest 4 GHz: settle4_band, settle4_vint, kvcop_ghz_v, ring_power_mw (vco +
                   quad with loads), quad_power_mw, ring_power_f_ghz, quad_spacing_nom_ps; and
                   (unless loop_only, which the loop bench asks): fmax_w2_ghz (every wire load
                   doubled), kvcop_b0..7 (KVCO_P at vmid), kpki_n12..n18, kpch_n12..n18,
                   kpki_lo_n*, kpki_hi_n*, kpki_spread_pct (see kpki_figures)
settle_point(...)  band and vint for a target frequency (for the loop bench)
start_from_latch() start-up from the latched state of the even loop (second review, case 2)

Run: python3 bench/blk_vco.py CORNER (ngspice CPU time goes to stderr).
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402
import spicerun as sr  # noqa: E402

CYCLES = 4            # full-swing cycles a frequency needs (DR7); 4, 5 and 8 agree to 0.15 % on KVCO_P
CYCLES_D = 3          # cycles of the runs at points the table showed oscillating (KVCO_P, local
                      # slopes): 3, 4 and 6 agree to 0.2 % on KVCO_P
STEPS = 50            # time steps a cycle (project rule for frequency)
SETTLE = 0.1e-9       # the rails settle from the operating point in about 0.1 ns (0.1 and 0.2 ns agree)
UIC_SETTLE = 1.5e-9   # a run started from zero: the followers need about 1.5 ns (measured)
MAX_STEP = 10e-12     # coarser trap steps stop on BSIM-CMG now and then
LATCH_WAIT = 3.0e-9   # start_from_latch: a ring that has not started this long after UIC_SETTLE stays latched
DIV_CK_CIN = "0.8f"   # stand-in for div's ck input, measured (see the module docstring)
DELTA_P = 0.04        # vprop step for KVCO_P: vref -+ 40 mV (vprop moves tens of mV at lock)
DV_LOCAL = 0.02       # vint step of the points added around a lock point for its local slope
VDD_ENDS = (0.665, 0.735)   # the rating's supply ends
N_ALL = tuple(range(12, 19))
N_ENDS = (12, 18)           # lock points measured at the supply ends (CPU budget)
FREF = 0.25                 # GHz

# ring node -> port: the .ic patterns below are written on the ports
# running pattern: every stage complementary, one inconsistency at the twist (a fast start)
IC_RUN = {0: 0, 5: 1, 2: 0, 7: 1, 4: 1, 1: 0, 6: 1, 3: 0}
# latched state of the even loop: a_k = b_k, alternating stage to stage (case 2)
IC_LATCH = {0: 1, 4: 1, 5: 0, 1: 0, 2: 1, 6: 1, 7: 0, 3: 0}


def vlo_vhi(vdd=None):
    """The trim's levels: vdd/2 -+ 0.1 V x vdd/0.7 (the bias ladder's 5/14 and 9/14 of vdd)."""
    vd = sr.vdd() if vdd is None else vdd
    return round(vd * 5 / 14, 4), round(vd * 9 / 14, 4)


def vints(vdd=None):
    """0.15, vlo, vmid -+ 0.05, vmid, vhi, 0.55: the tuning curves bend most around vmid, so
    the model's fit of f(vint) gets two points there beside the trim's three."""
    vd = sr.vdd() if vdd is None else vdd
    vm = round(vd / 2, 4)
    vlo, vhi = vlo_vhi(vd)
    return [0.15, vlo, round(vm - 0.05, 4), vm, round(vm + 0.05, 4), vhi, 0.55]


def _stop(t):
    """Stop time rounded up to 10 ps: ngspice echoes the end time to five digits, and the
    check in spicerun compares it with the stop time."""
    return math.ceil(t / 1e-11 - 1e-9) * 1e-11


def _deck(point, tstop, step, ic, uic=False, params=None, guess=""):
    """point: (band, vint, vprop); params: .param overrides (vdd, wire) after the header's
    include; guess: .nodeset lines (op_guess), left out of a uic run."""
    band, vi, vp = point
    s = [".param %s=%.6g" % (k, v) for k, v in sorted((params or {}).items())]
    s += ["vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}", "vss vss 0 0",   # quad on its own supply
          "vint vint 0 %.6g" % vi, "vprop vprop 0 %.6g" % vp]
    s += ["vb%d b%d 0 %s" % (i, i, "{vdd}" if (band >> i) & 1 else "0") for i in range(3)]
    s += ["Xv vdd vss vint vprop b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 vco",
          "Xq vddq vss p0 p1 p2 p3 p4 p5 p6 p7 q0 q90 q180 q270 ck quad"]
    s += ["Cw_p%d p%d 0 {1f*wire}" % (k, k) for k in range(8)]          # top's wire per phase
    for q in ("q0", "q90", "q180", "q270"):
        s += ["Cl_%s %s 0 10f" % (q, q), "Cw_%s %s 0 {1f*wire}" % (q, q)]  # strobe load + wire
    s += ["Cdiv ck 0 %s" % DIV_CK_CIN, "Cw_ck ck 0 {1f*wire}"]           # div stand-in + wire
    s.append(".ic " + " ".join("v(p%d)=%s" % (k, "{vdd}" if v else "0") for k, v in ic.items()))
    if guess and not uic:
        s.append(guess.rstrip("\n"))
    # rshunt: 1 pA/V from every node; without it the first time step after the operating
    # point failed at some ss points ("initial timepoint: trouble with node xv.d_i")
    s.append(".option method=trap rshunt=1e12")
    s.append(".tran %.4g %.6g%s" % (step, tstop, " uic" if uic else ""))
    return "\n".join(s)


# First guesses for the operating point. A run from the operating point solves it with the
# ring held at IC_RUN by .ic; with no first guess ngspice's direct Newton did not converge
# there and it fell back to dynamic gmin stepping: 481 of the 1,716 iterations of a tuning
# run (tune_b0_0 at ff, commit accd450, ngspice's rusage). Each operating point solved in
# this process (ngspice prints it in the run's log as the "Initial Transient Solution") is
# kept, and a later run at the same point of the rating (process, supply, temperature, R, C,
# wire) gets the nearest one (same band first, then the nearest vint and vprop) as .nodeset
# on every net but the sources' and the held ring nodes, the band lines set from the band's
# bits: the same deck's operating point then took 5 to 7 iterations (tune_b0_0 at ff with
# its own and with tune_b0_1's operating point). A .nodeset only starts Newton's iterations:
# ngspice lets go of it and solves the deck's own operating point. The first run of the
# process (tune_lo) has no guess.
_OPS = {}
_SRC_NETS = {"vdd", "vddq", "vss", "vint", "vprop", "b0", "b1", "b2"} | {"p%d" % k for k in range(8)}
_OP_NUM = re.compile(r"^\s*(\S+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def _rating_key(params=None):
    """The point of the rating a deck runs at (its .param overrides included)."""
    p = {k: sr.param(k) for k in ("vdd", "temp", "rscale", "cscale", "wire")}
    p.update(params or {})
    return (os.environ.get("SIGNOFF_PROCESS", ""),) + tuple(
        round(float(p[k]), 6) for k in ("vdd", "temp", "rscale", "cscale", "wire"))


def op_guess(point, params=None, ic=IC_RUN):
    """.nodeset lines for a run at point (band, vint, vprop) from the nearest operating point
    solved in this process with the ring held at IC_RUN: at the same point of the rating, or
    where there is none yet, at the nearest one (a drift end's first run at ff took 7
    iterations from the corner's operating point at 0.735 V, against 365 without a guess);
    "" when there is none."""
    if ic is not IC_RUN or not _OPS:
        return ""
    here = _rating_key(params)
    if here not in _OPS:     # the nearest point of the rating (the first run at a drift end)
        def far(k):
            return (k[0] != here[0], abs(k[1] - here[1]) / 0.07 + abs(k[2] - here[2]) / 165
                    + sum(abs(a - b) for a, b in zip(k[3:], here[3:])))
        here = min(_OPS, key=far)
    band, vi, vp = point
    best = min(_OPS[here], key=lambda o: (o[0] != band, abs(o[1] - vi) + abs(o[2] - vp)))
    vd = float((params or {}).get("vdd", sr.vdd()))
    nets = dict(best[3])
    for i in range(3):                      # band line nb_i = not b_i (spice/vco.spice)
        if "xv.nb%d" % i in nets:
            nets["xv.nb%d" % i] = 0.0 if (band >> i) & 1 else vd
    items = ["v(%s)=%.6g" % (k, v) for k, v in sorted(nets.items())]
    return "".join(".nodeset %s\n" % " ".join(items[i:i + 8]) for i in range(0, len(items), 8))


def _keep_op(name, point, params):
    """Keep the operating point that run name printed in its log (see _OPS)."""
    try:
        log = open(os.path.join(sr._run_folder(name), name + ".log")).read()
    except OSError:
        return
    if "Initial Transient Solution" not in log:
        return
    sec = log.split("Initial Transient Solution", 1)[1].split("No. of Data Rows", 1)[0]
    nets = {}
    for line in sec.splitlines():
        m = _OP_NUM.match(line)
        if m and "#" not in m.group(1) and m.group(1).lower() not in _SRC_NETS:
            nets[m.group(1).lower()] = float(m.group(2))
    if nets:
        _OPS.setdefault(_rating_key(params), []).append(tuple(point) + (nets,))


# A deck that this process already ran, word for word (the run's name and its first guesses
# aside) at the same point of the rating, is not run again: its result is taken. At ss and ff
# the drift's supply end and temperature end at the corner's own supply and temperature are
# the same point, so the band runs there are the same decks (blk_drift).
_DONE = {}


def _run(name, point, dur, step, ic=IC_RUN, vectors=("v(p0)",), params=None, uic=False):
    """One run of dur after the start, from the operating point with the ring held at ic, or
    from zero (uic, UIC_SETTLE longer). A run whose operating point fails is run from zero.
    Returns (data, time the run's settling ends)."""
    step = min(step, MAX_STEP)
    for attempt in ((True,) if uic else (False, True)):
        first = UIC_SETTLE if attempt else 0.0
        tstop = _stop(first + dur)
        deck = _deck(point, tstop, step, ic, attempt, params)
        key = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], sr.at.lines(),
               deck, tuple(vectors))
        if key in _DONE:
            print("# %s: the same deck as run %s: its result taken" % (name, _DONE[key][0]))
            return _DONE[key][1], first + SETTLE
        guess = "" if attempt else op_guess(point, params, ic)
        try:
            m, d = sr.run(name, _deck(point, tstop, step, ic, attempt, params, guess), stop=tstop,
                          vectors=list(vectors), family="vco")
            if not attempt:
                _keep_op(name, point, params)
            _DONE[key] = (name, d)
            return d, first + SETTLE
        except sr.SimError as e:
            if attempt:
                raise
            print("# %s: no operating point with the ring held (%s): run from zero" % (name, e))
    raise RuntimeError("unreachable")


def _freq(t, v, t_a, cycles=None, seen=None):
    """GHz from the last cycles (CYCLES) full-swing cycles of v after t_a, or None; seen (a
    list) gets the number of full-swing rising edges found."""
    n = cycles or CYCLES
    e = sr.full_swing_cycles(t, v)
    e = e[e > t_a]
    if seen is not None:
        seen.append(len(e))
    if len(e) < n + 1:
        return None
    e = e[-(n + 1):]
    return 1e-9 * n / (e[-1] - e[0])


def _dur(f_guess, cycles=None):
    return SETTLE + ((cycles or CYCLES) + 1.3) / f_guess + 30e-12


def freqs(name, points, f_guess, params=None, cycles=None, seen=None):
    """Frequencies (GHz, None where the ring did not swing fully) at points (band, vint,
    vprop), each its own run from the operating point, sized on its guess f_guess[k] (Hz; a
    guess on the slow side only lengthens the run), over cycles (CYCLES) full cycles; seen
    (a list) gets each run's count of full-swing edges."""
    out = []
    for k, (pt, f) in enumerate(zip(points, f_guess)):
        d, t_a = _run("%s_%d" % (name, k), pt, _dur(f, cycles), 1.0 / (STEPS * f), params=params)
        out.append(_freq(d["time"], d["v(p0)"], t_a, cycles, seen))
    return out


def measure(band, vint, vprop=None, f_guess=3.0e9, name="pt", power=False, params=None):
    """Frequency (GHz) at one point; with power=True also the average supply power (mW) of
    vco + quad and of quad alone over whole cycles, and the quadrature spacing error (ps,
    worst of q90, q180, q270 against q0 + k T/4 over the window). {} when ph0 gave fewer
    than CYCLES full-swing cycles after start-up."""
    vprop = (params or {}).get("vdd", sr.vdd()) / 2 if vprop is None else vprop
    T = 1.0 / f_guess
    vec = ["v(p0)"]
    if power:
        vec += ["i(vdd)", "i(vddq)", "v(q0)", "v(q90)", "v(q180)", "v(q270)"]
    vd = (params or {}).get("vdd", sr.vdd())
    for attempt in range(2):
        cyc = CYCLES + (3 if power else 0)       # power and spacing over a few more cycles
        d, t_a = _run(name, (band, vint, vprop), _dur(1.0 / T, cyc), T / STEPS, vectors=vec,
                      params=params)
        e = sr.full_swing_cycles(d["time"], d["v(p0)"])
        e = e[e > t_a]
        if len(e) >= cyc + 1:
            e = e[-(cyc + 1):]
            Tm = (e[-1] - e[0]) / cyc
            out = {"f_ghz": 1e-9 / Tm}
            if power:
                t = d["time"]
                k = (t >= e[0]) & (t <= e[-1])
                iv = -np.trapezoid(d["i(vdd)"][k], t[k]) / (t[k][-1] - t[k][0])
                iq = -np.trapezoid(d["i(vddq)"][k], t[k]) / (t[k][-1] - t[k][0])
                out["power_mw"] = (iv + iq) * vd * 1e3
                out["quad_power_mw"] = iq * vd * 1e3
                rise = {q: sr.crossings(t, d["v(%s)" % q], 0.5 * vd, True)
                        for q in ("q0", "q90", "q180", "q270")}
                err = []
                for t0 in rise["q0"][(rise["q0"] > e[0]) & (rise["q0"] < e[-1] - Tm)]:
                    for j, q in enumerate(("q90", "q180", "q270")):
                        nxt = rise[q][rise[q] > t0]
                        if nxt.size:
                            err.append(abs(nxt[0] - t0 - (j + 1) * Tm / 4))
                if err:
                    out["quad_spacing_ps"] = max(err) * 1e12
            return out
        if len(e) >= 3:   # swinging, but slower than guessed: once more, sized on what was seen
            T = 1.1 * (e[-1] - e[0]) / (len(e) - 1)
            continue
        return {}
    return {}


# f(v) / f(0.15) of a band, on the slow side of what the ring gives at every corner (measured
# while this bench was written): sizes the runs of a band before they are simulated
_PROFILE = (1.0, 1.03, 1.12, 1.22, 1.33, 1.42, 1.5)


def tuning(vdd=None, bands=range(8), name="tune"):
    """table[band][vint] = GHz at the points of vints(vdd), vprop = vdd/2, a run a point, each
    sized from the band before it (1/f grows about linearly with the band code). A point that
    swung fully but slower than guessed is run again, sized on what was seen."""
    params = {"vdd": vdd} if vdd is not None else None
    vd = sr.vdd() if vdd is None else vdd
    vs = vints(vd)
    table = {}
    lows = []
    global _LAST
    _LAST = table
    for band in bands:
        if len(lows) >= 2:
            f_lo = 0.93 / (2.0 / lows[-1] - 1.0 / lows[-2])
        elif lows:
            f_lo = 0.8 * lows[-1]
        else:             # the fastest band at vint 0.15, measured alone first
            r = measure(band, 0.15, f_guess=3.0e9, name=name + "_lo")
            f_lo = r["f_ghz"] * 1e9 if "f_ghz" in r else 3.0e9
        guess = [f_lo * p for p in _PROFILE]
        seen = []
        fs = freqs("%s_b%d" % (name, band), [(band, v, vd / 2) for v in vs], guess, params,
                      seen=seen)
        table[band] = {}
        for v, f, g, n in zip(vs, fs, guess, seen):
            if f is None and n >= 2:         # swinging, but slower than guessed
                r = measure(band, v, f_guess=0.7 * g, name=name + "_pt", params=params)
                f = r.get("f_ghz")
            if f is not None:
                table[band][v] = f
        if 0.15 in table[band]:
            lows.append(table[band][0.15] * 1e9)
    return table


_LAST = {}   # the last tuning table of this process (sizes the start-up run)


def settle_point(table, f_target):
    """(band, vint) giving f_target GHz: the band whose range holds it nearest its middle,
    vint by linear interpolation of that band's table; None if no band holds it."""
    best = None
    for band, row in table.items():
        pts = sorted(row.items())
        if len(pts) < 2:
            continue
        lo, hi = pts[0][1], pts[-1][1]
        if not (min(lo, hi) <= f_target <= max(lo, hi)):
            continue
        mid = 0.5 * (lo + hi)
        score = abs(f_target - mid) / (hi - lo)
        if best is None or score < best[0]:
            for (v1, f1), (v2, f2) in zip(pts[:-1], pts[1:]):
                if min(f1, f2) <= f_target <= max(f1, f2) and f2 != f1:
                    best = (score, band, v1 + (f_target - f1) * (v2 - v1) / (f2 - f1))
                    break
    return None if best is None else (best[1], best[2])


def fitted_slope(row, v0):
    """d f / d vint (GHz/V) at v0 of the cubic fitted to the band's five points nearest v0
    (the table's points are 0.05 to 0.1 V apart, so the fit spans about 0.2 V around the lock
    point); None with fewer than five points or v0 outside them."""
    pts = sorted(row.items())
    if len(pts) < 5 or not (pts[0][0] <= v0 <= pts[-1][0]):
        return None
    near = sorted(sorted(pts, key=lambda p: abs(p[0] - v0))[:5])
    c = np.polyfit([p[0] for p in near], [p[1] for p in near], 3)
    return float(np.polyval(np.polyder(c), v0))


def interp_vint(row, f_target):
    pts = sorted(row.items())
    for (v1, f1), (v2, f2) in zip(pts[:-1], pts[1:]):
        if min(f1, f2) <= f_target <= max(f1, f2) and f2 != f1:
            return v1 + (f_target - f1) * (v2 - v1) / (f2 - f1)
    return None


def kvcop_runs(name, points, vdd=None):
    """KVCO_P (GHz/V) at each (band, vint, f_guess GHz): vprop = vdd/2 -+ DELTA_P, two runs a
    point. None where a run did not swing fully."""
    vd = sr.vdd() if vdd is None else vdd
    segs, guess = [], []
    for band, v, f in points:
        for s in (+1, -1):
            segs.append((band, v, vd / 2 + s * DELTA_P))
            guess.append(0.95 * f * 1e9)
    params = {"vdd": vdd} if vdd is not None else None
    fs = freqs(name, segs, guess, params, CYCLES_D) if segs else []
    out = []
    for k in range(len(points)):
        up, dn = fs[2 * k], fs[2 * k + 1]
        out.append(None if up is None or dn is None else (up - dn) / (2 * DELTA_P))
    return out


def _local_rows(name, points, vdd=None):
    """f (GHz) at v0 -+ DV_LOCAL for each (band, v0, f_guess GHz), vprop = vdd/2: points for
    the fitted curve right around a lock point."""
    vd = sr.vdd() if vdd is None else vdd
    segs, guess = [], []
    for band, v, f in points:
        for s in (-1, +1):
            segs.append((band, v + s * DV_LOCAL, vd / 2))
            guess.append(0.95 * f * 1e9)
    fs = freqs(name, segs, guess, {"vdd": vdd} if vdd is not None else None, CYCLES_D)
    return [{v + s * DV_LOCAL: f for s, f in zip((-1, +1), fs[2 * k:2 * k + 2]) if f is not None}
            for k, (band, v, _) in enumerate(points)]


def kpki_figures(table):
    """KVCO_P / KVCO_I at the lock point of each N (design review L1), kpki_n12..n18: band and
    vint from settle_point at N x 0.25 GHz; KVCO_I the local slope of the band's fitted curve
    there (the cubic through the five points nearest the lock point, two of them measured at
    vint -+ DV_LOCAL around it beside the table's); KVCO_P measured there (vprop = vdd/2 -+
    DELTA_P). kpch_n*: KVCO_P over the band's chord from vlo to vhi, the gain the trim counts.

    At each end of the supply range (a deck's .param vdd after the header, this corner's
    process and temperature), for N in N_ENDS: the band is the one settle_point chose at this
    corner's own supply (the band search ran there; the supply then moved, the drift case of
    L4); vint is found at the supply end by one secant step from the lock point at this
    corner's supply (one run there, the slope from the fitted curve), and KVCO_I is the slope
    at that vint of the quadratic through that run and two runs at vint -+ DV_LOCAL. Where a
    supply end is this corner's own supply its figures are the ones measured at that supply.
    kpki_spread_pct = 100 (max - min) / (max + min) over every printed kpki_* ratio."""
    fig = {}
    locks = {}
    for n in N_ALL:
        sp = settle_point(table, n * FREF)
        if sp is not None:
            locks[n] = sp
    ns = sorted(locks)
    pts = [(locks[n][0], locks[n][1], n * FREF) for n in ns]
    kp = kvcop_runs("kpki", pts)
    loc = _local_rows("kpki_loc", pts)
    slope = {}
    lo, hi = vlo_vhi()
    for n, (b, v, _), k, extra in zip(ns, pts, kp, loc):
        row = dict(table[b])
        row.update(extra)
        ki = fitted_slope(row, v)
        if ki:
            slope[n] = ki
        if k is not None and ki:
            fig["kpki_n%d" % n] = k / ki
            if lo in table[b] and hi in table[b]:     # what the trim's counts see
                fig["kpch_n%d" % n] = k / ((table[b][hi] - table[b][lo]) / (hi - lo))
    for tag, vd in zip(("lo", "hi"), VDD_ENDS):
        if abs(vd - sr.vdd()) < 1e-6:
            for n in N_ENDS:
                if "kpki_n%d" % n in fig:
                    fig["kpki_%s_n%d" % (tag, n)] = fig["kpki_n%d" % n]
            continue
        ne = [n for n in N_ENDS if n in slope]
        if not ne:
            continue
        probe = freqs("end_%s_probe" % tag, [(locks[n][0], locks[n][1], vd / 2) for n in ne],
                         [0.85 * n * FREF * 1e9 for n in ne], {"vdd": vd}, CYCLES_D)
        pts, rows = [], []
        for n, f_a in zip(ne, probe):
            if f_a is None:
                continue
            b, v = locks[n]
            v_e = v + (n * FREF - f_a) / slope[n]
            if 0.15 <= v_e <= 0.55:
                pts.append((n, b, v_e))
                rows.append({v: f_a})
        kp = kvcop_runs("end_%s_kp" % tag, [(b, v, n * FREF) for n, b, v in pts], vd)
        loc = _local_rows("end_%s_loc" % tag, [(b, v, n * FREF) for n, b, v in pts], vd)
        for (n, b, v), k, row, extra in zip(pts, kp, rows, loc):
            row.update(extra)
            if k is None or len(row) < 3:
                continue
            xs = sorted(row)
            c = np.polyfit(xs, [row[x] for x in xs], 2)
            ki = float(np.polyval(np.polyder(c), v))
            if ki:
                fig["kpki_%s_n%d" % (tag, n)] = k / ki
    r = [x for key, x in fig.items() if key.startswith("kpki_")]
    if len(r) >= 2:
        fig["kpki_spread_pct"] = 100.0 * (max(r) - min(r)) / (max(r) + min(r))
    return fig


def figures(table, loop_only=False):
    fig = {}
    vs = vints()
    vlo, vhi = vlo_vhi()
    vm = vs[3]
    if 0.15 in table.get(7, {}):
        fig["fmin_ghz"] = table[7][0.15]
    if 0.55 in table.get(0, {}):
        fig["fmax_ghz"] = table[0][0.55]
    ov = []
    for k in range(7):         # over the whole control range 0.15..0.55 V, as before
        a, b = table.get(k, {}), table.get(k + 1, {})
        if not all(x in a for x in (0.15, 0.55)) or not all(x in b for x in (0.15, 0.55)):
            ov = None
            break
        overlap = b[0.55] - a[0.15]                   # band k+1 is the slower one
        narrow = min(a[0.55] - a[0.15], b[0.55] - b[0.15])
        ov.append(100.0 * overlap / narrow)
    if ov:
        fig["overlap_pct"] = min(ov)
    for k in range(8):
        row = table.get(k, {})
        if vlo in row and vhi in row:
            fig["kvco_b%d" % k] = (row[vhi] - row[vlo]) / (vhi - vlo)
    sp = settle_point(table, 4.0)
    if sp is not None:
        band, v = sp
        fig["settle4_band"] = band
        fig["settle4_vint"] = v
        g = table[band].get(vm, 4.0) * 1e9
        nom = measure(band, v, f_guess=g * 0.9, name="p4g", power=True)
        kp = kvcop_runs("vp4g", [(band, v, g / 1e9)])[0]
        if kp is not None:
            fig["kvcop_ghz_v"] = kp
        if "power_mw" in nom:
            fig["ring_power_mw"] = nom["power_mw"]
            fig["quad_power_mw"] = nom["quad_power_mw"]
            fig["ring_power_f_ghz"] = nom["f_ghz"]
        if "quad_spacing_ps" in nom:
            fig["quad_spacing_nom_ps"] = nom["quad_spacing_ps"]
    if loop_only:
        return fig
    # layout stand-in: every wire load of the ring and its loads doubled
    if 0.55 in table.get(0, {}):
        r = measure(0, 0.55, f_guess=0.85 * table[0][0.55] * 1e9, name="w2", params={"wire": 2})
        if "f_ghz" in r:
            fig["fmax_w2_ghz"] = r["f_ghz"]
    # KVCO_P of every band at vint = vmid
    pts = [(b, vm, table[b][vm]) for b in range(8) if vm in table.get(b, {})]
    for (b, _, _), k in zip(pts, kvcop_runs("kvcop_b", pts)):
        if k is not None:
            fig["kvcop_b%d" % b] = k
    fig.update(kpki_figures(table))
    return fig


def start_from_latch(band=7, vint=0.55, f_ghz=None):
    """Start-up from the latched state of the even loop (second review, case 2): every ring
    node set by .ic to a_k = b_k, alternating stage to stage (a state every main inverter
    agrees with), uic, no external signal: the followers, vg and the rails start from 0 V as
    well. Strongest main drive (vint 0.55) against the keepers, slowest band. Returns
    start_ns: the first full-swing rising edge of ph0 that CYCLES more follow, or None when
    the ring stays latched."""
    if f_ghz is None:
        f_ghz = _LAST.get(band, {}).get(vint)
    T = 1 / (0.9e9 * f_ghz) if f_ghz else 1 / 1.5e9   # the tuning table's frequency there
    # First a run that stops (CYCLES + 2) T after UIC_SETTLE: a ring that starts within about
    # 1.5 ns (0.46 to 0.56 ns at tt, ss and ff, commit accd450) gives its CYCLES + 1 edges in
    # it. Only a later start (or none) needs the run 3 ns longer, which alone tells a ring
    # that stays latched. Both runs have the same step and start, so up to the short run's
    # stop they are the same transient and give the same edges.
    for name, wait in (("latch", 0.0), ("latch_long", LATCH_WAIT)):
        d, t_a = _run(name, (band, vint, sr.vdd() / 2), wait + (CYCLES + 2) * T, T / STEPS,
                      ic=IC_LATCH, uic=True)
        e = sr.full_swing_cycles(d["time"], d["v(p0)"])
        if len(e) >= CYCLES + 1:
            return e[0] * 1e9
    return None


def main(corner):
    sr.corner_env(corner, "/tmp/run_vco/" + corner, leaves=["vco", "quad"])
    t0 = os.times()
    table = tuning()
    for band in range(8):
        for v, f in sorted(table[band].items()):
            print("f_b%d_v%03d_ghz = %.4f" % (band, round(v * 1000), f))
    fig = figures(table)
    s = start_from_latch(f_ghz=table[7].get(0.55))
    if s is not None:
        fig["start_ns"] = s
    for k, v in fig.items():
        print("%s = %.4g" % (k, v))
    t1 = os.times()
    sys.stderr.write("# ngspice CPU %.1f s\n" % (t1.children_user + t1.children_system
                                                 - t0.children_user - t0.children_system))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "tt")
