"""Bench of the ring VCO (leaf vco) loaded by the quadrature generator (leaf quad).

Each run: vco + quad, every ring phase with the top's 1 fF x wire, each quadrature output with
its 10 fF strobe load + 1 fF x wire, ck with a stand-in of the divider's ck input (0.8 fF, the
charge per edge of spice/div.spice driven at 4 GHz, measured at tt while this bench was written;
the real divider is left out here to keep the tuning runs inside the CPU budget) + 1 fF x wire.

Start: the ring nodes are held at a running pattern (IC_RUN, or IC_RUN advanced by a few
stages, _rotated) while ngspice solves the operating point of everything else (the followers,
the sum vg, the rails), from a first guess (.nodeset) taken from the nearest operating point
already solved in this process (op_guess), then released: the control path starts settled
and the ring runs from its first cycle. A run whose operating point is not found is run again
from zero (uic) with 1.5 ns more to settle. Every point is its own run: points run one after
another in one deck differed by up to 10 % in KVCO_P, the followers' settling tails after
each step; runs from the operating point agree to 0.15 % whatever the settling time and
cycle count. The frequency comes from sr.full_swing_cycles on ph0 over the last CYCLES
full-swing cycles after SETTLE; a run with fewer gives that point no frequency (DR7). Each
run is sized on a guess of its frequency (_plan: at least STEPS steps a cycle, the start
pattern chosen so that the first counted cycle begins soon after SETTLE); a run that did not
fit its guess is run again sized on what it showed (_one). A deck already run word for word
in this process is not run again (_DONE).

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
LATCH_WAIT = 3.0e-9   # start_from_latch: still latched this long after UIC_SETTLE: no start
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
# ring held by .ic (IC_RUN or a rotation of it); with no first guess ngspice's direct Newton
# did not converge there and it fell back to dynamic gmin stepping: 481 of the 1,716
# iterations of a tuning run (tune_b0_0 at ff, commit accd450, ngspice's rusage). Each
# operating point solved in this process (ngspice prints it in the run's log as the "Initial
# Transient Solution") is kept, and a later run at the same point of the rating (process,
# supply, temperature, R, C, wire) gets the nearest one (same band first, then the nearest
# vint and vprop) as .nodeset on every net but the sources' and the held ring nodes, the band
# lines set from the band's bits (and one held in the same ring pattern preferred): the same
# deck's operating point then took 5 to 7 iterations (tune_b0_0 at ff with its own and with
# tune_b0_1's). A .nodeset only starts Newton's iterations: ngspice lets go of it and solves
# the deck's own operating point. The first run of the process (tune_lo) has no guess.
_OPS = {}
# quad's nets and the ring port each is a buffer (or inverter) of (spice/quad.spice): with the
# ring held in another pattern their guesses are mirrored about the rails where that port's
# level differs (a guess from another pattern left as it was took 706 iterations, tune_b0_1
# at ff, more than with no guess)
_QUAD_IN = {"xq.m_q0": 0, "q0": 0, "xq.m_q90": 2, "q90": 2, "xq.m_q180": 4, "q180": 4,
            "xq.m_q270": 6, "q270": 6, "ck": 5, "xq.o_d1": 1, "xq.o_d3": 3, "xq.o_d7": 7}
_SRC_NETS = ({"vdd", "vddq", "vss", "vint", "vprop", "b0", "b1", "b2"}
             | {"p%d" % k for k in range(8)})
_OP_NUM = re.compile(r"^\s*(\S+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def _rating_key(params=None):
    """The point of the rating a deck runs at (its .param overrides included)."""
    p = {k: sr.param(k) for k in ("vdd", "temp", "rscale", "cscale", "wire")}
    p.update(params or {})
    return (os.environ.get("SIGNOFF_PROCESS", ""),) + tuple(
        round(float(p[k]), 6) for k in ("vdd", "temp", "rscale", "cscale", "wire"))


def op_guess(point, params=None, ic=IC_RUN):
    """.nodeset lines for a run at point (band, vint, vprop), the ring held at ic (IC_RUN or a
    rotation of it; none for IC_LATCH, a uic start), from the nearest operating point solved
    in this process with the ring held: at the same point of the rating, or
    where there is none yet, at the nearest one (a drift end's first run at ff took 7
    iterations from the corner's operating point at 0.735 V, against 365 without a guess);
    "" when there is none."""
    if ic is IC_LATCH or not _OPS:
        return ""
    here = _rating_key(params)
    if here not in _OPS:     # the nearest point of the rating (the first run at a drift end)
        def far(k):
            return (k[0] != here[0], abs(k[1] - here[1]) / 0.07 + abs(k[2] - here[2]) / 165
                    + sum(abs(a - b) for a, b in zip(k[3:], here[3:])))
        here = min(_OPS, key=far)
    band, vi, vp = point
    pat = tuple(ic[k] for k in range(8))
    best = min(_OPS[here], key=lambda o: (o[3] != pat, o[0] != band,
                                          abs(o[1] - vi) + abs(o[2] - vp)))
    vd = float((params or {}).get("vdd", sr.vdd()))
    nets = dict(best[4])
    for i in range(3):                      # band line nb_i = not b_i (spice/vco.spice)
        if "xv.nb%d" % i in nets:
            nets["xv.nb%d" % i] = 0.0 if (band >> i) & 1 else vd
    for net, port in _QUAD_IN.items():      # quad's static levels follow the held pattern
        if net in nets and best[3][port] != pat[port]:
            nets[net] = vd - nets[net]
    items = ["v(%s)=%.6g" % (k, v) for k, v in sorted(nets.items())]
    return "".join(".nodeset %s\n" % " ".join(items[i:i + 8]) for i in range(0, len(items), 8))


def _keep_op(name, point, params, ic):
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
        _OPS.setdefault(_rating_key(params), []).append(
            tuple(point) + (tuple(ic[k] for k in range(8)), nets))


# A deck that this process already ran, word for word (the run's name and its first guesses
# aside) at the same point of the rating, is not run again: its result is taken. At ss and ff
# the drift's supply end and temperature end at the corner's own supply and temperature are
# the same point, so the band runs there are the same decks (blk_drift).
_DONE = {}


def _run(name, point, dur, step, ic=IC_RUN, vectors=("v(p0)",), params=None, uic=False,
         uic_extra=0.0):
    """One run of dur after the start, from the operating point with the ring held at ic, or
    from zero (uic, UIC_SETTLE + uic_extra longer). A run whose operating point fails is run
    from zero. Returns (data, time the run's settling ends)."""
    step = min(step, MAX_STEP)
    for attempt in ((True,) if uic else (False, True)):
        first = UIC_SETTLE + uic_extra if attempt else 0.0
        tstop = _stop(first + dur)
        deck = _deck(point, tstop, step, ic, attempt, params)
        key = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], sr.at.lines(),
               deck, tuple(vectors))
        if key in _DONE:
            print("# %s: the same deck as run %s: its result taken" % (name, _DONE[key][0]))
            return _DONE[key][1], (UIC_SETTLE if attempt else 0.0) + SETTLE
        guess = "" if attempt else op_guess(point, params, ic)
        try:
            m, d = sr.run(name, _deck(point, tstop, step, ic, attempt, params, guess), stop=tstop,
                          vectors=list(vectors), family="vco")
            if not attempt:
                _keep_op(name, point, params, ic)
            _DONE[key] = (name, d)
            return d, (UIC_SETTLE if attempt else 0.0) + SETTLE
        except sr.SimError as e:
            if attempt:
                raise
            print("# %s: no operating point with the ring held (%s): run from zero" % (name, e))
    raise RuntimeError("unreachable")


def _dur(f_guess, cycles=None):
    return SETTLE + ((cycles or CYCLES) + 1.3) / f_guess + 30e-12


# Sizing of a frequency run (freqs). Released from the operating point with the ring held at
# IC_RUN, ph0 gives its first full-swing rising edge about 0.04 periods after the start
# (0.034 to 0.058 over every frequency run of the blocks bench at tt, ss and ff, commit
# accd450), then one a period; the first that counts comes after SETTLE. The held pattern
# advanced by m stages (_rotated) starts the ring about m/8 of a period further on (first
# edge at m/8 + EDGE0 periods: -0.024 to 0.049 over m = 0..7 in the runs of this sizing at
# tt and ff), so m is chosen for the first counted edge to come soon after SETTLE rather
# than up to a period later; the run ends
# CONFIRM periods after the last counted edge (full_swing_cycles wants a sample above 0.8 vdd
# after it: up to 0.33 periods over the same runs, at ff and 0.665 V). A guess is a
# frequency, or a (low, high) range, allowed EPS either way: the step is 1/STEPS of the
# shortest period allowed for, the length set by the longest. A run whose step came out
# coarser than 1/STEPS of the period found, or that ended before its edges, is run again
# sized on what it showed (_one). Frequencies from rotated starts agree within 0.01 %
# (tune_b3_3 at ff, m = 0, 2, 4, over the same four cycles after SETTLE).
EDGE0 = (-0.04, 0.06)
CONFIRM = 0.4
EPS = 0.025


def _rotated(m):
    """IC_RUN advanced by m stages of 45 degrees (ph k takes IC_RUN's level of ph k+m)."""
    return {k: IC_RUN[(k + m) % 8] for k in range(8)}


def _plan(f_lo, f_hi, cycles):
    """(step, length after the start, held ring pattern) of a run for a frequency between
    f_lo and f_hi (Hz), over cycles full cycles after SETTLE."""
    t_fast = 1.0 / (f_hi * (1 + EPS))
    t_slow = (1 + EPS) / f_lo
    best = None
    for m in range(8):
        k = max(0, math.floor(SETTLE / t_fast - EDGE0[0] - m / 8.0) + 1)
        end = (EDGE0[1] + m / 8.0 + k + cycles + CONFIRM) * t_slow
        if best is None or end < best[0] - 1e-15:
            best = (end, m)
    return t_fast / STEPS, best[0], _rotated(best[1])


def _bounds(g):
    return (g, g) if isinstance(g, (int, float)) else (min(g), max(g))


def _one(name, pt, guess, params=None, cycles=None):
    """(GHz or None, full-swing edges seen after SETTLE) of a run at pt = (band, vint,
    vprop), sized on guess (Hz, or a (low, high) range) as _plan says; run again (name_r1,
    name_r2) sized on what a run showed when its step was coarser than 1/STEPS of the period
    it found, or when it swung fully but ended before cycles + 1 edges."""
    c = cycles or CYCLES
    f_lo, f_hi = _bounds(guess)
    nm = name
    for attempt in range(3):
        step, dur, ic = _plan(f_lo, f_hi, c)
        d, t_a = _run(nm, pt, dur, step, ic=ic, params=params, uic_extra=(1 + EPS) / f_lo)
        e = sr.full_swing_cycles(d["time"], d["v(p0)"])
        e = e[e > t_a]
        if len(e) >= c + 1:
            period = (e[-1] - e[-(c + 1)]) / c
            if min(step, MAX_STEP) <= period / STEPS * (1 + 1e-9):
                return 1e-9 / period, len(e)
            why = "step coarser than 1/%d of the period found" % STEPS
        elif len(e) >= 2:
            period = (e[-1] - e[0]) / (len(e) - 1)
            why = "%d full-swing edges, %d wanted" % (len(e), c + 1)
        else:
            return None, len(e)
        f_lo = f_hi = 1.0 / period
        if len(e) < c + 1:             # a period more than the sizing asks for
            f_lo /= 1.0 + 1.0 / (c + 1)
        nm = "%s_r%d" % (name, attempt + 1)
        print("# %s: %s: run again sized on %.4g GHz" % (name, why, 1e-9 / period))
    return None, 0


def freqs(name, points, f_guess, params=None, cycles=None, seen=None, first=0):
    """Frequencies (GHz, None where the ring did not swing fully) at points (band, vint,
    vprop), each its own run from the operating point, sized on its guess f_guess[k] (Hz, or
    a (low, high) range; see _plan and _one), over cycles (CYCLES) full cycles; seen (a list)
    gets each run's count of full-swing edges. Run k is named name_(first + k)."""
    out = []
    for k, (pt, g) in enumerate(zip(points, f_guess)):
        f, n = _one("%s_%d" % (name, first + k), pt, g, params, cycles)
        if seen is not None:
            seen.append(n)
        out.append(f)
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
# while this bench was written): sizes band 0's runs, each from the point before it (the
# ratio of two neighbours was off by up to 4.7 % at tt, ss and ff, commit accd450: a range
# of -+6 %)
_PROFILE = (1.0, 1.03, 1.12, 1.22, 1.33, 1.42, 1.5)


def tuning(vdd=None, bands=range(8), name="tune"):
    """table[band][vint] = GHz at the points of vints(vdd), vprop = vdd/2, a run a point.
    Each run is sized (freqs) on a guess: band 0 at vint 0.15 from a run of its own at a
    coarse step (tune_lo, used for nothing else); band 1 there at 0.75 to 0.9 of band 0 (0.79
    to 0.85 at tt, ss and ff, commit accd450); each later band there by extrapolating 1/f
    over the band code (within 0.2 %: it grows about linearly with the code); every further
    point of a band from the band's last point and the shape of the band before (within
    1.6 %), or of _PROFILE in band 0. A run that did not fit its guess is run again sized on
    what it showed (_one)."""
    params = {"vdd": vdd} if vdd is not None else None
    vd = sr.vdd() if vdd is None else vdd
    vs = vints(vd)
    table = {}
    lows = []
    global _LAST
    _LAST = table
    for band in bands:
        row = table[band] = {}
        before = table.get(band - 1, {})
        for i, v in enumerate(vs):
            done = [j for j in range(i) if vs[j] in row]
            if done:
                j = done[-1]
                if vs[j] in before and v in before:
                    g = 1e9 * row[vs[j]] * before[v] / before[vs[j]]
                else:
                    g = 1e9 * row[vs[j]] * _PROFILE[i] / _PROFILE[j]
                    g = (g / 1.06, g * 1.06)
            elif len(lows) >= 2:
                g = 1.0 / (2.0 / lows[-1] - 1.0 / lows[-2])
            elif lows:
                g = (0.75 * lows[-1], 0.9 * lows[-1])
            else:             # the fastest band at vint 0.15, measured alone first
                r = measure(band, 0.15, f_guess=3.0e9, name=name + "_lo")
                g = r["f_ghz"] * 1e9 if "f_ghz" in r else (2.0e9, 12.0e9)
                if i:
                    g = (min(_bounds(g)) * _PROFILE[i] / 1.06, max(_bounds(g)) * _PROFILE[i] * 1.06)
            f, _ = _one("%s_b%d_%d" % (name, band, i), (band, v, vd / 2), g, params)
            if f is not None:
                row[v] = f
        if 0.15 in row:
            lows.append(row[0.15] * 1e9)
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


def _chord(row, v0):
    """d f / d vint (GHz/V) of the table's row between its two points around v0 (the
    nearest two at the row's ends)."""
    pts = sorted(row.items())
    if len(pts) < 2:
        return 0.0
    k = min(max(1, int(np.searchsorted([p[0] for p in pts], v0))), len(pts) - 1)
    (v1, f1), (v2, f2) = pts[k - 1], pts[k]
    return (f2 - f1) / (v2 - v1)


def interp_vint(row, f_target):
    pts = sorted(row.items())
    for (v1, f1), (v2, f2) in zip(pts[:-1], pts[1:]):
        if min(f1, f2) <= f_target <= max(f1, f2) and f2 != f1:
            return v1 + (f_target - f1) * (v2 - v1) / (f2 - f1)
    return None


def kvcop_runs(name, points, vdd=None):
    """KVCO_P (GHz/V) at each (band, vint, f_guess GHz): vprop = vdd/2 -+ DELTA_P, two runs a
    point. None where a run did not swing fully. f_guess is the frequency at vprop = vdd/2:
    DELTA_P moves it by at most about 1.2 % (KVCO_P / f up to 0.29 /V at tt, ss and ff), so
    both runs of a point are sized alike for 2 % either side of it: the same step, length and
    start, so that their difference, a few % of f, carries no difference of sizing. KVCO_P's
    numerical resolution is about 2 to 3 % all the same: the bench of commit accd450 with 51
    steps a cycle instead of 50 moved kvcop_b*, kpki_* and kpch_* by up to 2.3 % at ff and
    3.0 % at tt."""
    vd = sr.vdd() if vdd is None else vdd
    segs, guess = [], []
    for band, v, f in points:
        for s in (+1, -1):
            segs.append((band, v, vd / 2 + s * DELTA_P))
            guess.append((f * 0.98e9, f * 1.02e9))
    params = {"vdd": vdd} if vdd is not None else None
    fs = freqs(name, segs, guess, params, CYCLES_D) if segs else []
    out = []
    for k in range(len(points)):
        up, dn = fs[2 * k], fs[2 * k + 1]
        out.append(None if up is None or dn is None else (up - dn) / (2 * DELTA_P))
    return out


def _local_rows(name, points, slopes, vdd=None):
    """f (GHz) at v0 -+ DV_LOCAL for each (band, v0, f_guess GHz), vprop = vdd/2: points for
    the fitted curve right around a lock point. Both runs of a point are sized alike (as in
    kvcop_runs) for f_guess -+ DV_LOCAL x the point's slope (slopes, GHz/V, from the tuning
    table), within 2 %."""
    vd = sr.vdd() if vdd is None else vdd
    segs, guess = [], []
    for (band, v, f), k in zip(points, slopes):
        g = ((f - DV_LOCAL * abs(k)) * 1e9 / 1.02, (f + DV_LOCAL * abs(k)) * 1e9 * 1.02)
        for s in (-1, +1):
            segs.append((band, v + s * DV_LOCAL, vd / 2))
            guess.append(g)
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
    loc = _local_rows("kpki_loc", pts, [_chord(table[b], v) for b, v, _ in pts])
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
        # sized for N x fref x vd / vdd -+ 3 %: the frequency went as the supply within
        # 1.5 % in these runs at tt, ss and ff (commit accd450)
        g = [n * FREF * 1e9 * vd / sr.vdd() for n in ne]
        probe = freqs("end_%s_probe" % tag, [(locks[n][0], locks[n][1], vd / 2) for n in ne],
                      [(x / 1.03, x * 1.03) for x in g], {"vdd": vd}, CYCLES_D)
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
        loc = _local_rows("end_%s_loc" % tag, [(b, v, n * FREF) for n, b, v in pts],
                          [slope[n] for n, b, v in pts], vd)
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
        # sized on the point's own frequency, 4 GHz (settle_point's interpolation), as the
        # KVCO_P runs of kpki_figures at N = 16 are: the same decks, run once (_DONE)
        kp = kvcop_runs("vp4g", [(band, v, 4.0)])[0]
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
