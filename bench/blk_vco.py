"""Bench of the ring VCO (leaf vco) loaded by the quadrature generator (leaf quad).

Each run: vco + quad, every ring phase with the top's 1 fF x wire, each quadrature output with
its 10 fF strobe load + 1 fF x wire, ck with a stand-in of the divider's ck input (0.8 fF, the
charge per edge of spice/div.spice driven at 4 GHz, measured at tt while this bench was written;
the real divider is left out here to keep the 40 tuning runs inside the CPU budget) + 1 fF x wire.
Frequencies come from sr.full_swing_cycles on ph0 over the last CYCLES full-swing cycles after
SETTLE (start-up from a running pattern; the bias rails rise from 0 V and settle in 0.1 ns); a
run with fewer than CYCLES full-swing cycles there gives that point no frequency (DR7).

tuning()           table[band][vint] = GHz (absent where the ring did not swing fully)
figures(table)     fmin_ghz, fmax_ghz, overlap_pct, kvco_b0..7; at the band and vint nearest
                   4 GHz: settle4_band, settle4_vint, kvcop_ghz_v, ring_power_mw (vco + quad
                   with loads), quad_power_mw, ring_power_f_ghz, quad_spacing_nom_ps
settle_point(...)  band and vint for a target frequency (for the loop bench)
start_from_latch() start-up from the latched state of the even loop (second review, case 2)

Run: python3 bench/blk_vco.py CORNER (ngspice CPU time goes to stderr).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402
import spicerun as sr  # noqa: E402

CYCLES = 8            # full-swing cycles a frequency needs (DR7)
STEPS = 50            # time steps a cycle (project rule for frequency)
SETTLE = 0.12e-9      # vsn, vsp settle from 0 V (uic) within about 0.1 ns (measured)
MAX_STEP = 10e-12     # coarser trap steps stop on BSIM-CMG now and then
DIV_CK_CIN = "0.8f"   # stand-in for div's ck input, measured (see the module docstring)

# ring node -> port: the .ic patterns below are written on the ports
# running pattern: every stage complementary, one inconsistency at the twist (a fast start)
IC_RUN = {0: 0, 5: 1, 2: 0, 7: 1, 4: 1, 1: 0, 6: 1, 3: 0}
# latched state of the even loop: a_k = b_k, alternating stage to stage (case 2)
IC_LATCH = {0: 1, 4: 1, 5: 0, 1: 0, 2: 1, 6: 1, 7: 0, 3: 0}


def vints():
    vm = sr.vdd() / 2
    return [0.15, round(vm - 0.1, 4), round(vm, 4), round(vm + 0.1, 4), 0.55]


def _deck(band, vint, vprop, tstop, step, ic):
    bits = ["{vdd}" if (band >> i) & 1 else "0" for i in range(3)]
    s = ["vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}", "vss vss 0 0",   # quad on its own supply
         "vint vint 0 %.6g" % vint, "vprop vprop 0 %.6g" % vprop,
         "vb0 b0 0 %s" % bits[0], "vb1 b1 0 %s" % bits[1], "vb2 b2 0 %s" % bits[2],
         "Xv vdd vss vint vprop b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 vco",
         "Xq vddq vss p0 p1 p2 p3 p4 p5 p6 p7 q0 q90 q180 q270 ck quad"]
    s += ["Cw_p%d p%d 0 {1f*wire}" % (k, k) for k in range(8)]          # top's wire per phase
    for q in ("q0", "q90", "q180", "q270"):
        s += ["Cl_%s %s 0 10f" % (q, q), "Cw_%s %s 0 {1f*wire}" % (q, q)]  # strobe load + wire
    s += ["Cdiv ck 0 %s" % DIV_CK_CIN, "Cw_ck ck 0 {1f*wire}"]           # div stand-in + wire
    s.append(".ic " + " ".join("v(p%d)=%s" % (k, "{vdd}" if v else "0") for k, v in ic.items()))
    s.append(".option method=trap")
    s.append(".tran %.4g %.6g uic" % (step, tstop))
    return "\n".join(s)


def _stop(t):
    """Stop time rounded up to 10 ps: ngspice echoes the end time to five digits, and the
    check in spicerun compares it with the stop time."""
    return math.ceil(t / 1e-11 - 1e-9) * 1e-11


def _run(name, band, vint, vprop, tstop, step, ic=IC_RUN, vectors=("v(p0)",)):
    """One run at a step of at most MAX_STEP (a convergence stop is retried by sr.run down its
    fixed ladder, design review L5)."""
    tstop = _stop(tstop)
    step = min(step, MAX_STEP)
    return sr.run(name, _deck(band, vint, vprop, tstop, step, ic), stop=tstop,
                  vectors=list(vectors), family="vco")


def _window(d):
    """Full-swing rising edges of ph0 after SETTLE (bias rails up from 0 V, start-up done)."""
    e = sr.full_swing_cycles(d["time"], d["v(p0)"])
    return e[e > SETTLE]


def measure(band, vint, vprop=None, f_guess=3.0e9, name="pt", power=False):
    """Frequency (GHz) at one point; with power=True also the average supply power (mW) of
    vco + quad and of quad alone over whole cycles, and the quadrature spacing error (ps,
    worst of q90, q180, q270 against q0 + k T/4 over the window). {} when ph0 gave fewer
    than CYCLES full-swing cycles after start-up."""
    vprop = sr.vdd() / 2 if vprop is None else vprop
    T = 1.0 / f_guess
    vec = ["v(p0)"]
    if power:
        vec += ["i(vdd)", "i(vddq)", "v(q0)", "v(q90)", "v(q180)", "v(q270)"]
    for attempt in range(2):
        tstop = SETTLE + (CYCLES + 1.1) * T + 30e-12   # a first edge, then CYCLES more
        m, d = _run(name, band, vint, vprop, tstop, T / STEPS, vectors=vec)
        e = _window(d)
        if len(e) >= CYCLES + 1:
            e = e[-(CYCLES + 1):]
            Tm = (e[-1] - e[0]) / CYCLES
            out = {"f_ghz": 1e-9 / Tm}
            if power:
                t = d["time"]
                k = (t >= e[0]) & (t <= e[-1])
                iv = -np.trapezoid(d["i(vdd)"][k], t[k]) / (t[k][-1] - t[k][0])
                iq = -np.trapezoid(d["i(vddq)"][k], t[k]) / (t[k][-1] - t[k][0])
                out["power_mw"] = (iv + iq) * sr.vdd() * 1e3
                out["quad_power_mw"] = iq * sr.vdd() * 1e3
                rise = {q: sr.crossings(t, d["v(%s)" % q], 0.5 * sr.vdd(), True)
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


def tuning():
    """table[band][vint] = GHz for bands 0..7 at the five vint points, vprop = vdd/2.
    Each run is sized from the last (a guess on the slow side only lengthens a run; one on
    the fast side makes measure() run once more)."""
    table = {}
    lows = []
    for band in range(8):
        table[band] = {}
        if len(lows) >= 2:     # 1/f grows about linearly with the band code
            f_guess = 0.93 / (2.0 / lows[-1] - 1.0 / lows[-2])
        elif lows:
            f_guess = 0.8 * lows[-1]
        else:
            f_guess = 3.5e9    # band 0 at vint 0.15: below every corner's
        for v in vints():      # slowest first: each run sizes the next (faster) one
            r = measure(band, v, f_guess=f_guess, name="tune")
            if "f_ghz" in r:
                table[band][v] = r["f_ghz"]
                f_guess = r["f_ghz"] * 1e9
                if v == 0.15:
                    lows.append(f_guess)
    return table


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


def figures(table):
    fig = {}
    vs = vints()
    vlo, vml, vm, vmh, vhi = vs
    if vlo in table.get(7, {}):
        fig["fmin_ghz"] = table[7][vlo]
    if vhi in table.get(0, {}):
        fig["fmax_ghz"] = table[0][vhi]
    ov = []
    for k in range(7):
        a, b = table.get(k, {}), table.get(k + 1, {})
        if not all(x in a for x in (vlo, vhi)) or not all(x in b for x in (vlo, vhi)):
            ov = None
            break
        overlap = b[vhi] - a[vlo]                     # band k+1 is the slower one
        narrow = min(a[vhi] - a[vlo], b[vhi] - b[vlo])
        ov.append(100.0 * overlap / narrow)
    if ov:
        fig["overlap_pct"] = min(ov)
    for k in range(8):
        row = table.get(k, {})
        if vml in row and vmh in row:
            fig["kvco_b%d" % k] = (row[vmh] - row[vml]) / (vmh - vml)
    sp = settle_point(table, 4.0)
    if sp is not None:
        band, v = sp
        fig["settle4_band"] = band
        fig["settle4_vint"] = v
        g = table[band].get(vm, 4.0) * 1e9
        nom = measure(band, v, f_guess=g * 0.9, name="p4g", power=True)
        up = measure(band, v, vprop=sr.vdd() / 2 + 0.05, f_guess=g * 0.9, name="vpup")
        dn = measure(band, v, vprop=sr.vdd() / 2 - 0.05, f_guess=g * 0.85, name="vpdn")
        if "f_ghz" in up and "f_ghz" in dn:
            fig["kvcop_ghz_v"] = (up["f_ghz"] - dn["f_ghz"]) / 0.1
        if "power_mw" in nom:
            fig["ring_power_mw"] = nom["power_mw"]
            fig["quad_power_mw"] = nom["quad_power_mw"]
            fig["ring_power_f_ghz"] = nom["f_ghz"]
        if "quad_spacing_ps" in nom:
            fig["quad_spacing_nom_ps"] = nom["quad_spacing_ps"]
    return fig


def start_from_latch(band=7, vint=0.55, f_ghz=None):
    """Start-up from the latched state of the even loop (second review, case 2): every ring
    node set by .ic to a_k = b_k, alternating stage to stage (a state every main inverter
    agrees with), uic, no external signal. The bias rails start from 0 V and settle within
    about 0.1 ns, a common-mode move that gives the two halves of a stage no difference.
    Strongest main drive (vint 0.55) against the keepers, slowest band. Returns start_ns:
    the first full-swing rising edge of ph0 that CYCLES more follow, or None when the ring
    stays latched."""
    T = 1 / (0.9e9 * f_ghz) if f_ghz else 1 / 1.5e9   # the tuning table's frequency there
    tstop = _stop(1.2e-9 + (CYCLES + 2) * T)
    m, d = _run("latch", band, vint, sr.vdd() / 2, tstop, T / STEPS, ic=IC_LATCH)
    e = sr.full_swing_cycles(d["time"], d["v(p0)"])
    if len(e) < CYCLES + 1:
        return None
    return e[0] * 1e9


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
