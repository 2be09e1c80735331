"""Block benches of the phase detector (pfd), the lock window (lockwin) and the non-overlap
generator (nonovl), each loaded by its next stage, at the corner the environment names
(sr.vdd(), rscale, cscale, wire). Ideal 250 MHz ref and fb sources with 20 ps edges.

    python3 bench/blk_pfd.py [CORNER [RUN_FOLDER]]   (default tt, /tmp/run_pfd/CORNER)

Transient runs:
  pfd_nonovl  nonovl alone, the second reference cycle after the supplies are up (the first
              may meet the window's latch in its power-up state): widths of phr and phs,
              their least non-overlap, the start of phr after ref, the skew of the
              complements, nonovl's power.
  pfd_nonovl_d45, pfd_nonovl_d55  the same with the reference at 45 % and 55 % duty
              (design review R3-7): phr_ns_d45, phs_ns_d45, phr_ns_d55, phs_ns_d55, the
              phases' widths there, and nonovl_duty_pct, the REF window's largest change
              over the two duties against 50 % (the model's duty rows scale its k1 and a by
              these widths, bench/blocks.py).
  pfd_nonovl_stuck  nonovl alone, ref high for half a cycle and then held low for 10 ns
              (design review DR15), and pfd_nonovl_stuck_high, ref risen once and held high
              for 10 ns: nonovl_sw_ps, the wider of the two runs' SW phase (it must end near
              1.5 ns), nonovl_sw_end_ps, its end after ref falls (the low run), and
              nonovl_high_phr_ns, the REF window with ref held high (it closes by itself);
              unprinted unless in each run phr and phs rose once, swung rail to rail and
              stayed low to the end.
  pfd_delay   pfd + lockwin up to the first ref edge after the delay's timing node has
              settled: ref -> refd.
  pfd_gain    pfd + lockwin + the pump leaf as load, fb placed from the measured delay at
              errors 0, +20, -20, +100, -100 ps, one reference cycle each (each PFD cycle
              starts from reset): UP and DN widths at zero error, complement skew, pfd and
              lockwin power at zero error, and the gain at each error.
  pfd_lock    pfd + lockwin, errors +-150, +-400, +-1000 ps: the six lockwin cases.
  pfd_delay_rXXcYY, pfd_lock_rXXcYY  the same two runs with R and C apart inside their
              +-20 % (design review L3): rscale 1.2 with cscale 0.8 and 0.8 with 1.2 at the
              corner's process, supply and temperature (.param lines after the header's
              include). When ngspice expands those decks to the corner's circuit, element
              for element and value for value (as now: no R or C in pfd's delay or lockwin),
              the two runs would repeat the corner's exactly and are not run again: the
              corner's results stand for the point (a comment line says so); otherwise they
              are simulated. pfd_delay_rc_min_ps, pfd_delay_rc_max_ps: the reference delay at the
              two points; lockwin_ok_rc: the least of lockwin_ok over them;
              lockwin_window_rc_min_ps, lockwin_window_rc_max_ps: the window there.

Loads: pfd's up, upb, dn, dnb drive the pump leaf spice/cp.spice in pfd_gain when it exists
(code 9, en = 1, 10 uA into ibcp, vref and vx held at vdd/2); pfd_delay and pfd_lock, and
pfd_gain when there is no pump leaf, use a stand-in of 1 fF on each (the lockwin verdicts
hinge on 250 ps windows, far beyond what the pump's load moves the PFD edges). up, dn and refd
always drive the real lockwin. lockwin's early and late drive a stand-in of 0.5 fF for ctrl's
synchroniser input. nonovl's four outputs drive a stand-in of 3 fF each for dtlf's
transmission gates and gm's window. Every net between blocks carries 1 fF x wire.

Gain: widths are charge-equivalent, the integral of v(up)/vdd (v(dn)/vdd) over the cycle,
which is what a current-steering pump integrates, so a pulse that does not appear counts as
zero width (a dead zone shows as a gain below 1). pfd_gain_p20 etc. are the change of the net
UP-minus-DN width from the zero-error cycle over the change of the measured error (fb minus
refd at vdd/2); pfd_offset_ps is the net width at zero error, and pfd_gain the one of the four
furthest from 1. Edge-based widths (pfd_reset_ps) need one full-swing pulse, or are left out.

Window: lockwin_window_ps is the error at which the pulse's fall meets the sample clock's
rise in the +-400 ps cycles (the latch's setup not included), the lesser of the two sides.
"""
import os
import re
import sys
import resource
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

T_REF = 4e-9          # 250 MHz reference
T0 = 1e-9             # first ref edge of the nonovl run
T0_PFD = 2e-9         # first ref edge of the pfd runs: the delay's RC has settled (5 tau)
EDGE = 20e-12         # ideal source edges
FB_HIGH = 1e-9        # fb pulse width (the divider's output is a short pulse; only its edge counts)
GAIN_CASES = [0, 20, -20, 100, -100]               # ps, fb minus refd
LOCK_CASES = [150, -150, 400, -400, 1000, -1000]
READ = 1.6e-9         # lockwin flags are read this long after refd rises
LOCK_TAIL = READ + 0.1e-9  # the lock run ends this long after the last refd edge
STUCK = 10e-9         # the reference held low this long in the nonovl time-out run (DR15)
# R and C apart inside their +-20 % (design review L3), at the corner's process, supply and
# temperature: (rscale, cscale). One point: pfd's delay and lockwin's windows now hold no
# resistor and no capacitor of the design (MOS devices only), so rscale and cscale leave
# their netlist unchanged; the run stays as the guard that a change bringing one back would
# meet (both points gave the corner's own figures exactly when both were run). measure()
# simulates the point only when its decks differ from the corner's (_same_circuit).
RC_APART = ((1.2, 0.8),)
# Started from zero (uic), as the loop deck is, with the supplies ramped over RAMP: the DC
# operating point of these models is singular at internal nodes of devices that are off (the
# MOS capacitors among them). 5 ps maximum step: with 7 to 20 ps the Newton iteration of these
# models failed ("timestep too small") at switching edges, at some corner, in these decks.
RAMP = 200e-12
TRAN = ".tran 5p %g 0 5p uic\n"


def _cp_exists():
    p = os.path.join(sr.ROOT, "spice", "cp.spice")
    if not os.path.exists(p):
        return False
    return re.search(r"^\.subckt\s+cp\s+vdd\s+vss\s+up\s+upb\s+dn\s+dnb\s+c0\s+c1\s+c2\s+c3\s+en"
                     r"\s+ibcp\s+vref\s+vx\b", open(p).read(), re.I | re.M) is not None


def leaves():
    return ["pfd", "lockwin", "nonovl"] + (["cp"] if _cp_exists() else [])


def _pump_load(real=True):
    if real and _cp_exists():
        return ("* next stage: the pump leaf, code 9, enabled, vx held at vdd/2\n"
                "Vdd_cp vddc 0 PWL(0 0 %g {vdd})\n"
                "Xcp vddc 0 up upb dn dnb vddc 0 0 vddc vddc ibcp vrefn vxn cp\n"
                "Iibcp vddc ibcp 10u\nVvref vrefn 0 {vdd/2}\nVvx vxn 0 {vdd/2}\n") % RAMP, "cp leaf"
    return ("* next stage: stand-in for the pump's switch gates, 1 fF each\n"
            "Cl_up up 0 1f\nCl_upb upb 0 1f\nCl_dn dn 0 1f\nCl_dnb dnb 0 1f\n"), "1 fF stand-in"


def _pulse_pwl(edges, high):
    """PWL text of rail-to-rail pulses rising (at their 50 % point) at each time of edges."""
    pts = ["0 0"]
    for t in edges:
        pts.append("%.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0" % (
            t - EDGE / 2, t + EDGE / 2, t + high - EDGE / 2, t + high + EDGE / 2))
    return " ".join(pts)


def _deck(t0, fb_edges, pump_real):
    pump, _ = _pump_load(pump_real)
    body = """
Vdd_pfd vddp 0 PWL(0 0 %(ramp)g {vdd})
Vdd_lw vddl 0 PWL(0 0 %(ramp)g {vdd})
Vrstb rstb 0 PWL(0 0 %(ramp)g {vdd})
Vref ref 0 PULSE(0 {vdd} %(t0)g %(e)g %(e)g %(w)g %(T)g)
Vfb fb 0 PWL(%(fb)s)
Xpfd vddp 0 ref fb rstb up upb dn dnb refd pfd
Xlw vddl 0 refd fb up dn early late lockwin
%(pump)s* next stage of lockwin: ctrl's synchroniser input, stand-in 0.5 fF
Cl_early early 0 0.5f
Cl_late late 0 0.5f
* wires between blocks, 1 fF x wire
Cw_ref ref 0 {1f*wire}
Cw_fb fb 0 {1f*wire}
Cw_refd refd 0 {1f*wire}
Cw_up up 0 {1f*wire}
Cw_upb upb 0 {1f*wire}
Cw_dn dn 0 {1f*wire}
Cw_dnb dnb 0 {1f*wire}
Cw_early early 0 {1f*wire}
Cw_late late 0 {1f*wire}
.option method=trap
""" % dict(ramp=RAMP, t0=t0 - EDGE / 2, e=EDGE, w=T_REF / 2 - EDGE, T=T_REF,
           fb=_pulse_pwl(fb_edges, FB_HIGH), pump=pump)
    return body


def _avg_power(t, i, a, b):
    sel = (t >= a) & (t <= b)
    if sel.sum() < 3:
        return None
    return -sr.vdd() * np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0])


def _rc_head(rc):
    """Deck lines that move R and C apart from the corner's header (they follow its include)."""
    return "" if rc is None else ".param rscale=%g\n.param cscale=%g" % rc


def _rc_tag(rc):
    return "" if rc is None else "_r%02.0fc%02.0f" % (10 * rc[0], 10 * rc[1])


def _delay_deck():
    """(body, stop) of the pfd_delay run."""
    stop = T0_PFD + 0.8e-9
    return _deck(T0_PFD, [T0_PFD + 0.33e-9], False) + TRAN % stop, stop


def run_delay(out, rc=None):
    """ref -> refd on the first rising edge after the delay's timing node has settled.
    rc: (rscale, cscale) in place of the corner's, or None."""
    body, stop = _delay_deck()
    _, d = sr.run("pfd_delay" + _rc_tag(rc), body, stop=stop, vectors=["v(ref)", "v(refd)"],
                  extra_head=_rc_head(rc))
    t, vd = d["time"], sr.vdd()
    sel = t > T0_PFD - 0.5e-9
    r = sr.crossings(t[sel], d["v(ref)"][sel], vd / 2, True)
    rd = sr.crossings(t[sel], d["v(refd)"][sel], vd / 2, True)
    if len(r) == 1 and len(rd) == 1 and rd[0] > r[0]:
        out["pfd_delay_ps"] = (rd[0] - r[0]) * 1e12
    return out.get("pfd_delay_ps")


def _cycles_deck(cases, delay_ps, pump_real, tail):
    """(body, stop) of a run of one reference cycle per case (see _cycles)."""
    stop = T0_PFD + (len(cases) - 1) * T_REF + delay_ps * 1e-12 + tail
    fb = [T0_PFD + k * T_REF + (delay_ps + e) * 1e-12 for k, e in enumerate(cases)]
    return _deck(T0_PFD, fb, pump_real) + TRAN % stop, stop


def _lock_deck(delay_ps):
    """(body, stop) of the pfd_lock run."""
    return _cycles_deck(LOCK_CASES, delay_ps, False, LOCK_TAIL)


def _cycles(cases, delay_ps, name, pump_real, vectors, tail, rc=None):
    """One reference cycle per case, fb at refd + case, the run ending tail after the last
    edge of refd; returns (data, per-cycle list). rc: (rscale, cscale) or None."""
    n = len(cases)
    body, stop = _cycles_deck(cases, delay_ps, pump_real, tail)
    _, d = sr.run(name + _rc_tag(rc), body, stop=stop, vectors=vectors, extra_head=_rc_head(rc))
    t, vd = d["time"], sr.vdd()
    res = []
    for k in range(n):
        a = T0_PFD + k * T_REF + delay_ps * 1e-12
        sel = (t >= a - 1.5e-9) & (t < a + 2.5e-9)      # one full period around refd's edge
        tt = t[sel]
        rr = sr.crossings(tt, d["v(refd)"][sel], vd / 2, True)
        ff = sr.crossings(tt, d["v(fb)"][sel], vd / 2, True)
        if len(rr) != 1 or len(ff) != 1:
            res.append(None)
            continue
        res.append(dict(err=ff[0] - rr[0], refd=rr[0], sel=sel,
                        wu=np.trapezoid(d["v(up)"][sel], tt) / vd,
                        wd=np.trapezoid(d["v(dn)"][sel], tt) / vd))
    return d, res


def run_gain(out, delay_ps):
    """Zero-error pulse widths, complement skew, power; net width over error at +-20, +-100 ps.
    The pump leaf is the load here."""
    vec = ["v(refd)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "i(Vdd_pfd)", "i(Vdd_lw)"]
    d, res = _cycles(GAIN_CASES, delay_ps, "pfd_gain", True, vec, 0.5e-9)
    t, vd = d["time"], sr.vdd()
    z = res[0]
    if z is not None:
        sel = z["sel"]
        tt = t[sel]
        w, skew = {}, []
        for s in ("up", "dn"):
            v = d["v(%s)" % s][sel]
            vb = d["v(%sb)" % s][sel]
            ru, fu = sr.crossings(tt, v, vd / 2, True), sr.crossings(tt, v, vd / 2, False)
            rb, fb_ = sr.crossings(tt, vb, vd / 2, True), sr.crossings(tt, vb, vd / 2, False)
            full = sr.full_swing_cycles(tt, v)
            if len(ru) == 1 and len(fu) == 1 and fu[0] > ru[0] and len(full) == 1:
                w[s] = (fu[0] - ru[0]) * 1e12
                if len(rb) == 1 and len(fb_) == 1:
                    skew += [abs(fb_[0] - ru[0]), abs(rb[0] - fu[0])]
        if "up" in w:
            out["pfd_reset_up_ps"] = w["up"]
        if "dn" in w:
            out["pfd_reset_dn_ps"] = w["dn"]
        if len(w) == 2:
            out["pfd_reset_ps"] = 0.5 * (w["up"] + w["dn"])
        if len(skew) == 4:
            out["pfd_skew_ps"] = max(skew) * 1e12
        if len(w) == 2:
            out["pfd_offset_ps"] = (z["wu"] - z["wd"]) * 1e12
            a, b = tt[0], tt[-1]
            for key, src in (("pfd_uw", "i(Vdd_pfd)"), ("lockwin_uw", "i(Vdd_lw)")):
                p = _avg_power(t, d[src], a, b)
                if p is not None:
                    out[key] = p * 1e6
    gains = {}
    if z is not None and "pfd_offset_ps" in out:
        for k, e in enumerate(GAIN_CASES):
            if e == 0 or res[k] is None:
                continue
            r = res[k]
            name = "pfd_gain_%s%d" % ("p" if e > 0 else "m", abs(e))
            # slope from the zero-error point: net width change over error change
            gains[name] = ((r["wu"] - r["wd"]) - (z["wu"] - z["wd"])) / (r["err"] - z["err"])
            out[name] = gains[name]
    if len(gains) == len(GAIN_CASES) - 1:
        out["pfd_gain"] = max(gains.values(), key=lambda g: abs(g - 1))


def run_lock(out, delay_ps, rc=None):
    """The six lockwin cases; flags read READ after refd (after both samples of the case,
    before the first sample of the next). rc: (rscale, cscale) or None."""
    vec = ["v(refd)", "v(fb)", "v(up)", "v(dn)", "v(early)", "v(late)", "v(xlw.lk)", "v(xlw.ek)"]
    d, res = _cycles(LOCK_CASES, delay_ps, "pfd_lock", False, vec, LOCK_TAIL, rc)
    t, vd = d["time"], sr.vdd()
    # window: the error at which the pulse's fall meets the sample clock's rise (latch setup
    # not included), from the +-400 ps cycles: sample delay less the delay from the later
    # edge to the pulse's fall
    win = []
    for k, e in enumerate(LOCK_CASES):
        if abs(e) != 400 or res[k] is None:
            continue
        sel, tt = res[k]["sel"], t[res[k]["sel"]]
        clk, pulse = ("v(xlw.lk)", "v(up)") if e > 0 else ("v(xlw.ek)", "v(dn)")
        first, last = (res[k]["refd"], res[k]["refd"] + res[k]["err"]) if e > 0 else \
            (res[k]["refd"] + res[k]["err"], res[k]["refd"])
        ck = sr.crossings(tt, d[clk][sel], vd / 2, True)
        pf = sr.crossings(tt, d[pulse][sel], vd / 2, False)
        if len(ck) == 1 and len(pf) == 1:
            win.append((ck[0] - first) - (pf[0] - last))
    if len(win) == 2:
        out["lockwin_window_ps"] = min(win) * 1e12
    ok, seen = 0, 0
    for k, e in enumerate(LOCK_CASES):
        if res[k] is None:
            continue
        tr = res[k]["refd"] + READ
        lv = float(np.interp(tr, t, d["v(late)"])) / vd
        ev = float(np.interp(tr, t, d["v(early)"])) / vd
        seen += 1
        if not (lv < 0.2 or lv > 0.8) or not (ev < 0.2 or ev > 0.8):
            continue                      # a flag between the rails is a wrong answer
        want = (False, False) if abs(e) < 250 else ((True, False) if e > 0 else (False, True))
        ok += int((lv > 0.5, ev > 0.5) == want)
    if seen == len(LOCK_CASES):
        out["lockwin_ok"] = ok


def _nonovl_deck(ref_src):
    """nonovl alone with its stand-in loads; ref_src: the reference source's waveform."""
    return """
Vdd_no vddn 0 PWL(0 0 %(ramp)g {vdd})
Vref ref 0 %(src)s
Xno vddn 0 ref phr phrb phs phsb nonovl
* next stage: dtlf's transmission gates and gm's window, stand-in 3 fF each
Cl_phr phr 0 3f
Cl_phrb phrb 0 3f
Cl_phs phs 0 3f
Cl_phsb phsb 0 3f
Cw_ref ref 0 {1f*wire}
Cw_phr phr 0 {1f*wire}
Cw_phrb phrb 0 {1f*wire}
Cw_phs phs 0 {1f*wire}
Cw_phsb phsb 0 {1f*wire}
.option method=trap
""" % dict(ramp=RAMP, src=ref_src)


def run_nonovl_stuck(out):
    """The phases with the reference stuck (design review DR15, R3-7). Low: ref rises at T0,
    falls T_REF/2 later and stays low for STUCK. High: ref rises at T0 and stays high for
    T_REF/2 + STUCK. In each run phr and phs must rise once, swing rail to rail and end low.
    nonovl_sw_ps is the wider SW phase of the two (rise to fall at vdd/2), nonovl_sw_end_ps
    the low run's SW end after ref falls, nonovl_high_phr_ns the high run's REF window."""
    tf = T0 + T_REF / 2
    stop = tf + STUCK
    vd = sr.vdd()
    res = {}
    for kind, src in (("low", "PWL(0 0 %g 0 %g {vdd} %g {vdd} %g 0)" % (
            T0 - EDGE / 2, T0 + EDGE / 2, tf - EDGE / 2, tf + EDGE / 2)),
            ("high", "PWL(0 0 %g 0 %g {vdd})" % (T0 - EDGE / 2, T0 + EDGE / 2))):
        name = "pfd_nonovl_stuck" + ("" if kind == "low" else "_high")
        _, d = sr.run(name, _nonovl_deck(src) + TRAN % stop, stop=stop,
                      vectors=["v(ref)", "v(phr)", "v(phs)"])
        t = d["time"]
        sel = t >= T0 - 0.2e-9
        tt = t[sel]
        ph = {}
        for s in ("phr", "phs"):
            v = d["v(%s)" % s][sel]
            up = sr.crossings(tt, v, vd / 2, True)
            dn = sr.crossings(tt, v, vd / 2, False)
            if len(up) != 1 or len(dn) != 1 or dn[0] < up[0]:
                return                  # no phase, one that never ended, or more than one
            if len(sr.full_swing_cycles(tt, v)) != 1 or v[-1] > 0.2 * vd:
                return
            ph[s] = (up[0], dn[0])
        res[kind] = ph
        if kind == "low":
            f_ref = sr.crossings(tt, d["v(ref)"][sel], vd / 2, False)
            if len(f_ref) != 1:
                return
            res["fall"] = f_ref[0]
    out["nonovl_sw_ps"] = max(res[k]["phs"][1] - res[k]["phs"][0] for k in ("low", "high")) * 1e12
    out["nonovl_sw_end_ps"] = (res["low"]["phs"][1] - res["fall"]) * 1e12
    out["nonovl_high_phr_ns"] = (res["high"]["phr"][1] - res["high"]["phr"][0]) * 1e9


def run_nonovl(out, duty=0.5):
    """phr, phs widths and non-overlap, complement skew and power over the second full cycle
    from the first rising edge of ref (the supplies are up 0.8 ns before it; the REF window's
    latch may start the first cycle in its power-up state), the reference at duty (0.5: the
    figures above; 0.45 and 0.55: run_nonovl_duty's)."""
    stop = T0 + 2 * T_REF + 0.4e-9
    body = _nonovl_deck("PULSE(0 {vdd} %g %g %g %g %g)" % (T0 - EDGE / 2, EDGE, EDGE,
                                                         duty * T_REF - EDGE, T_REF)) + TRAN % stop
    vec = ["v(ref)", "v(phr)", "v(phrb)", "v(phs)", "v(phsb)", "i(Vdd_no)"]
    name = "pfd_nonovl" if duty == 0.5 else "pfd_nonovl_d%d" % round(duty * 100)
    _, d = sr.run(name, body, stop=stop, vectors=vec)
    t, vd = d["time"], sr.vdd()
    t1 = T0 + T_REF             # the measured cycle's rising edge
    sel = t >= t1 - 0.2e-9
    tt = t[sel]
    cr = {}
    for s in ("phr", "phrb", "phs", "phsb"):
        v = d["v(%s)" % s][sel]
        cr[s] = (sr.crossings(tt, v, vd / 2, True), sr.crossings(tt, v, vd / 2, False))
    near = lambda x, y: x[np.abs(x - y) < 0.5e-9]
    gaps, wr, ws, skew = [], [], [], []
    # a phase is on from the earlier of (its rise, its complement's fall) to the later of
    # (its fall, its complement's rise); the gap runs to the other phase's earliest turn-on
    for on, onb, oth, othb, widths in (("phr", "phrb", "phs", "phsb", wr),
                                       ("phs", "phsb", "phr", "phrb", ws)):
        for up in cr[on][0][cr[on][0] < t1 + T_REF - 0.2e-9]:
            dn = cr[on][1][cr[on][1] > up]
            b_dn = near(cr[onb][1], up)
            if not len(dn) or not len(b_dn):
                continue
            b_up = near(cr[onb][0], dn[0])
            o_up = cr[oth][0][cr[oth][0] > dn[0] - 0.5e-9]
            if not len(b_up) or not len(o_up):
                continue
            ob_dn = near(cr[othb][1], o_up[0])
            if not len(ob_dn):
                continue
            widths.append(dn[0] - up)
            skew += [abs(b_dn[0] - up), abs(b_up[0] - dn[0])]
            gaps.append(min(o_up[0], ob_dn[0]) - max(dn[0], b_up[0]))
    # only outputs that swing rail to rail count (DR7)
    if not len(sr.full_swing_cycles(tt, d["v(phr)"][sel])) or \
            not len(sr.full_swing_cycles(tt, d["v(phs)"][sel])):
        return
    r_ref = sr.crossings(tt, d["v(ref)"][sel], vd / 2, True)
    r_ref = r_ref[r_ref >= t1 - 0.1e-9]
    if wr and ws and len(r_ref) and len(cr["phr"][0]) and cr["phr"][0][0] > r_ref[0]:
        # start of the REF phase after ref rises: pfd's delay must exceed it (DR6)
        out["nonovl_delay_ps"] = (cr["phr"][0][0] - r_ref[0]) * 1e12
    if wr and ws:
        out["nonovl_gap_ps"] = min(gaps) * 1e12
        out["phr_ns"] = float(np.mean(wr)) * 1e9
        out["phs_ns"] = float(np.mean(ws)) * 1e9
        out["nonovl_skew_ps"] = max(skew) * 1e12
        p = _avg_power(t, d["i(Vdd_no)"], t1 - 0.1e-9, t1 + T_REF - 0.1e-9)
        if p is not None:
            out["nonovl_uw"] = p * 1e6


def run_nonovl_duty(out):
    """The phases at 45 % and 55 % duty (design review R3-7): phr_ns_dXX, phs_ns_dXX, and
    nonovl_duty_pct, the largest change of phr's width from its 50 % value (out's phr_ns,
    run_nonovl's) in per cent. Each duty's figures only where its run gave them."""
    got = []
    for duty in (0.45, 0.55):
        r = {}
        run_nonovl(r, duty)
        tag = "d%d" % round(duty * 100)
        for k in ("phr_ns", "phs_ns"):
            if k in r:
                out["%s_%s" % (k, tag)] = r[k]
        if "phr_ns" in r:
            got.append(r["phr_ns"])
    if len(got) == 2 and out.get("phr_ns"):
        out["nonovl_duty_pct"] = max(abs(w / out["phr_ns"] - 1) for w in got) * 100


def _expanded(name, body, rc):
    """ngspice's own expansion of the deck body at the corner (rc None) or with R and C apart:
    every element line after subcircuit expansion, with each parameter expression evaluated
    (`listing e` after a 1 ps run of the same deck), line numbers dropped. None if ngspice
    gave no listing."""
    tiny = re.sub(r"^\.tran\s.*$", ".tran 1p 1p 0 1p uic", body, flags=re.M | re.I)
    run = name + "_netlist" + _rc_tag(rc)
    sr.run(run, tiny, stop=1e-12, extra_head=_rc_head(rc), extra_ctl="listing e")
    log = open(os.path.join(os.environ["SIGNOFF_DIR"], run, run + ".log")).read()
    lines = [m.group(1).strip() for m in re.finditer(r"^\s*\d+ : (.*)$", log, re.M)]
    return lines or None


def _same_circuit(name, body, rc):
    """True when the deck with R and C apart is the corner's circuit, element for element and
    value for value, by ngspice's expansion of both (and neither names rscale or cscale in an
    expression left unevaluated): its run would then repeat the corner's run exactly (one
    thread, fixed seeds, the same input)."""
    a, b = _expanded(name, body, None), _expanded(name, body, rc)
    if a is None or b is None or a != b:
        return False
    return not any(re.search(r"\b[rc]scale\b", x, re.I) for x in a)


def measure():
    """Every figure above. A run whose simulation fails after the whole retry ladder costs
    only its own figures, and those that need them (sr.subrun, design review R3-6)."""
    out = {}
    sr.subrun("pfd nonovl", "the phases' figures (nonovl_sw_ps and the rest)", run_nonovl, out)
    sr.subrun("pfd nonovl duty", "phr_ns_d45, phr_ns_d55 and nonovl_duty_pct (and the model's "
              "duty rows, which need them)", run_nonovl_duty, out)
    sr.subrun("pfd nonovl stuck", "the SW phase's timeout with the reference held low and high "
              "(nonovl_sw_ps, nonovl_high_phr_ns)", run_nonovl_stuck, out)
    delay = sr.subrun("pfd delay", "pfd_delay_ps (and the PFD's gain and lock-window figures, "
                      "which need it)", run_delay, out)
    if delay is not None:
        sr.subrun("pfd gain", "the PFD's gain figures", run_gain, out, delay)
        sr.subrun("pfd lock window", "lockwin_ok and the window's figures", run_lock, out, delay)
    # R and C apart (design review L3): the delay, the six lock cases and the window again.
    # pfd's delay and lockwin's window hold no R and no C of the design now (MOS devices
    # only), so these decks are the corner's circuit at the R-and-C-apart point: that is
    # checked in each run by ngspice's expansion of both decks (_same_circuit, about 0.1 s of
    # CPU), and then the corner's pfd_delay and pfd_lock results are the point's, exactly
    # (they were equal to the last digit when both were run: make check at commit bfa0597,
    # tt, ss, ff). A circuit that differs there (an R or C brought back, a model that
    # follows rscale or cscale) is simulated at the point as before.
    apart = []
    for rc in RC_APART:
        r = {}
        if delay is not None and _same_circuit("pfd_delay", _delay_deck()[0], rc) and \
                _same_circuit("pfd_lock", _lock_deck(delay)[0], rc):
            print("# pfd_delay%s, pfd_lock%s: the decks with rscale %g, cscale %g expand to the"
                  " corner's circuit (ngspice listing): the corner's results stand for them"
                  % (_rc_tag(rc), _rc_tag(rc), rc[0], rc[1]))
            r = {k: out[k] for k in ("pfd_delay_ps", "lockwin_ok", "lockwin_window_ps")
                 if k in out}
        else:
            dl = sr.subrun("pfd delay, rscale %g cscale %g" % rc, "pfd_delay_rc_*, lockwin_ok_rc",
                           run_delay, r, rc)
            if dl is not None:
                sr.subrun("pfd lock window, rscale %g cscale %g" % rc, "lockwin_ok_rc and the "
                          "window's figures with R and C apart", run_lock, r, dl, rc)
        apart.append(r)
    delays = [r["pfd_delay_ps"] for r in apart if "pfd_delay_ps" in r]
    if len(delays) == len(RC_APART):
        out["pfd_delay_rc_min_ps"] = min(delays)
        out["pfd_delay_rc_max_ps"] = max(delays)
    oks = [r["lockwin_ok"] for r in apart if "lockwin_ok" in r]
    if len(oks) == len(RC_APART):
        out["lockwin_ok_rc"] = min(oks)
    wins = [r["lockwin_window_ps"] for r in apart if "lockwin_window_ps" in r]
    if len(wins) == len(RC_APART):
        out["lockwin_window_rc_min_ps"] = min(wins)
        out["lockwin_window_rc_max_ps"] = max(wins)
    return out


def main(corner, folder=None):
    sr.corner_env(corner, folder or "/tmp/run_pfd/" + corner, leaves=leaves())
    out = measure()
    _, load = _pump_load()
    print("# pfd outputs loaded by the %s in pfd_gain (1 fF stand-ins in pfd_delay, pfd_lock);"
          " nonovl by a 3 fF stand-in; lockwin by 0.5 fF" % load)
    for k in ("pfd_delay_ps", "pfd_reset_ps", "pfd_reset_up_ps", "pfd_reset_dn_ps",
              "pfd_offset_ps", "pfd_gain", "pfd_gain_p20", "pfd_gain_m20", "pfd_gain_p100",
              "pfd_gain_m100", "pfd_skew_ps", "lockwin_ok", "lockwin_window_ps",
              "pfd_delay_rc_min_ps", "pfd_delay_rc_max_ps", "lockwin_ok_rc",
              "lockwin_window_rc_min_ps", "lockwin_window_rc_max_ps",
              "nonovl_gap_ps", "nonovl_delay_ps", "phr_ns", "phs_ns", "phr_ns_d45",
              "phs_ns_d45", "phr_ns_d55", "phs_ns_d55", "nonovl_duty_pct", "nonovl_sw_ps",
              "nonovl_sw_end_ps", "nonovl_high_phr_ns", "nonovl_skew_ps", "pfd_uw", "lockwin_uw", "nonovl_uw"):
        if k in out:
            v = out[k]
            print("%s = %s" % (k, v if isinstance(v, int) else "%.4g" % v))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("# ngspice CPU %.1f s" % (cpu.ru_utime + cpu.ru_stime), file=sys.stderr)
    return out


if __name__ == "__main__":
    # python3 bench/blk_pfd.py [CORNER [RUN_FOLDER]]
    main(sys.argv[1] if len(sys.argv) > 1 else "tt", sys.argv[2] if len(sys.argv) > 2 else None)
