"""Bench of the charge pump (cp) and the discrete-time loop filter (dtlf).

    python3 bench/blk_cp.py CORNER        (tt, ss or ff; runs in /tmp/run_cp/CORNER)

Figures (each from a simulation of this run; a figure whose event was not found is left out):
  icp_ua_c0 .. icp_ua_c15  UP current into vx held at vdd/2, per code (DC sweep of the code)
  icp_match_pct            worst |I_up - I_dn| / mean at codes 9 and 10, vx = vdd/2 +- 0.1 V
  cp_power_uw              cp's own supply power, pump idle (both currents steered to the
                           dump), at code 15, the largest current; cp_power_c10_uw at code 10
  lf_leak_pct              share of a pump pulse at its earliest lock timing that reaches
                           vprop before the SW phase (design review DR6)
  lf_k1, lf_a              per-update transfer of the filter: VP[n+1] = k1 VP[n] + b and
                           VI[n+1] - VI[n] = a VP[n] + c, fitted over the cycles after a pulse
  lf_q_ratio               change of VP after one pump pulse of measured charge Q, over
                           Q / ((227 fF + 23 fF) x cscale)

Stand-ins: where spice/bias.spice is not in the netlist, ibcp is an ideal 10 uA source and
vref, vlo, vmid, vhi are ideal ladder levels; where bias or gm is missing, Gm,NEG = 100 uS and
Gm,INT = 6.8 uS are ideal voltage-controlled current sources gated by phr; where nonovl is
missing, the phases are ideal (30 ps non-overlap after each edge of ref, 10 ps edges); where
pfd is missing, the leak pulse is an ideal UP pulse starting as the REF phase starts.
Each of these is reported in the figure names' comment lines (lines starting with '#').
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

T = 4e-9           # reference period
C12_NOM = 250e-15  # C1 + C2 of dtlf before cscale
SPE_3SIGMA = 125e-12  # 3-sigma static phase error of the architecture's budget (fb early)
# Transient options: trap as the project asks. With the bias, nonovl and pfd leaves in, ngspice
# stalls ("timestep too small", at bias's pdb or nonovl's refb) under some settings and not
# others, differently at each corner. Every transient deck runs under reltol 1e-4, chgtol
# 1e-16 and rshunt 1e14 (7 fA at 0.7 V; the pfd leaf's MOS capacitor makes the operating
# point singular without it); a convergence stop is then retried by sr.run down its fixed
# ladder of smaller steps and the gear integration (design review L5).
TRAN_OPTIONS = ".option method=trap reltol=1e-4 chgtol=1e-16 rshunt=1e14\n"
notes = []


def have(leaf):
    """True when the leaf's subcircuit is in this run's netlist."""
    txt = open(os.environ["SIGNOFF_NETLIST"]).read().lower()
    return (".subckt %s " % leaf) in txt


def run_tran(name, body, stop, vectors):
    """sr.run of a transient deck under TRAN_OPTIONS; a convergence stop is retried by sr.run
    down its fixed ladder (design review L5)."""
    return sr.run(name, TRAN_OPTIONS + body, stop=stop, vectors=vectors, family="cp")


def note(s):
    if s not in notes:
        notes.append(s)


def code_bits(k):
    return [(k >> i) & 1 for i in range(4)]


def supplies(tag, pd_node="0"):
    """Reference levels and ibcp for one pump, from the bias leaf if it exists.

    Returns (text, nodes) with nodes vref, vlo, vmid, vhi, ibcp, ibgm."""
    v = sr.vdd()
    n = dict(vref="vref" + tag, vlo="vlo" + tag, vmid="vmid" + tag, vhi="vhi" + tag,
             ibcp="ibcp" + tag, ibgm="ibgm" + tag)
    if have("bias"):
        t = ("Xb{t} vdd 0 {pd} vref{t} vlo{t} vmid{t} vhi{t} ibgm{t} ibcp{t} bias\n"
             "Cw_vref{t} vref{t} 0 {{1f*wire}}\nCw_ibcp{t} ibcp{t} 0 {{1f*wire}}\n").format(t=tag, pd=pd_node)
    else:
        note("ibcp is an ideal 10 uA source and vref, vlo, vmid, vhi ideal levels (no bias leaf)")
        t = ("Iib{t} vdd ibcp{t} 10u\nVref{t} vref{t} 0 {h}\nVlo{t} vlo{t} 0 {lo}\n"
             "Vmid{t} vmid{t} 0 {h}\nVhi{t} vhi{t} 0 {hi}\n").format(t=tag, h=v / 2, lo=v / 2 - 0.1, hi=v / 2 + 0.1)
    return t, n


def gm_block(tag, n, vprop, vx, vint, phr, hold, dc_only=False, phs="phs"):
    """Gm,NEG from vx and Gm,INT into vint: the gm leaf when bias and gm exist, else ideal."""
    if have("bias") and have("gm"):
        return ("Xgm{t} vdd 0 {vp} {vr} {phr} {phs} {hold} {ib} {vx} {vi} gm\n"
                "Cw_ibgm{t} {ib} 0 {{1f*wire}}\n").format(t=tag, vp=vprop, vr=n["vref"], phr=phr, phs=phs,
                                                         hold=hold, ib=n["ibgm"], vx=vx, vi=vint)
    note("Gm,NEG = 100 uS and Gm,INT = 6.8 uS are ideal sources gated by phr (no bias or gm leaf)")
    if dc_only:
        return ""
    g = "(v({vp})-v({vr}))*(v({phr})/{{vdd}})*(1-v({hold})/{{vdd}})".format(
        vp=vprop, vr=n["vref"], phr=phr, hold=hold)
    return "Bgn{t} {vx} 0 I=100u*{g}\nBgi{t} 0 {vi} I=6.8u*{g}\n".format(t=tag, vx=vx, vi=vint, g=g)


def ibgm_load(tag, n):
    """ibgm's load in the DC decks: the gm leaf (outputs held, hold = 1: its offset loops closed) where it exists."""
    if not have("bias"):
        return ""
    if have("gm"):
        v = sr.vdd()
        return ("Xgl{t} vdd 0 {vr} {vr} 0 0 vdd {ib} gl_o1{t} gl_o2{t} gm\n"
                "Vgl1{t} gl_o1{t} 0 {h}\nVgl2{t} gl_o2{t} 0 {h}\n").format(t=tag, vr=n["vref"], ib=n["ibgm"], h=v / 2)
    note("ibgm ends in a 0.3 V source standing in for gm's diode (no gm leaf)")
    return "Vgl{t} {ib} 0 0.3\n".format(t=tag, ib=n["ibgm"])


def code_sweep_bits():
    """Code bits as functions of the swept source cd: exact at integer cd, each bit ramping
    over the 0.9 before its edge, so the DC sweep moves smoothly from code to code (abrupt
    bits cost a gmin-stepping solve at every code)."""
    t = "Vcd cd 0 0\n"
    for k in range(4):
        p, h = 2 ** (k + 1), 2 ** k
        f = "(v(cd)-%d*floor(v(cd)/%d))" % (p, p)
        t += ("Bc%d c%d 0 V={vdd}*min(max(min((%s-%g)/0.9,1),0),max(min((%d-%s)/0.9,1),0))\n"
              % (k, k, f, h - 0.9, p, f))
    return t


def pump_dc():
    """Pump current per code, UP/DN match over vx and idle power: DC sweeps.

    Sweep 1, the code 0..15 (sampled at integer codes) with vx = vdd/2: a pump with UP on.
    Sweeps 2 and 3, vx over vdd/2 +- 0.1 V at codes 9 and 10: a pump with UP on and one with
    DN on, both outputs on one swept source through ammeters; beside them an idle pump (up =
    dn = 0, both currents in the dump) on its own supply source, at code 15 and 10, gives the
    power. Each pump has its own bias instance (or ideal stand-in); dtlf's C1 holds vx in the
    loop, a source stands for it at DC."""
    v = sr.vdd()
    figs = {}
    s1, n1 = supplies("u")
    body = "Vdd vdd 0 {v}\nVhi hi 0 {v}\nVlo lo 0 0\n".format(v=v) + code_sweep_bits()
    body += s1 + ibgm_load("u", n1)
    body += "Xu vdd 0 hi lo lo hi c0 c1 c2 c3 hi {ib} {vr} vxu cp\n".format(ib=n1["ibcp"], vr=n1["vref"])
    body += "Vmu vxu 0 {h}\n.dc Vcd 0 15 0.1\n".format(h=v / 2)
    _, d = sr.run("cp_code", body, vectors=["v(cd)", "i(Vmu)"])
    cd = d["v(cd)"]
    # UP leaves cp at vxu and enters Vmu at its + node: positive i(Vmu)
    for k in range(16):
        sel = np.abs(cd - k) < 0.01
        if sel.any():
            figs["icp_ua_c%d" % k] = 1e6 * float(d["i(Vmu)"][sel][0])
    worst = None
    for k, kp, name in ((9, 15, "cp_power_uw"), (10, 10, "cp_power_c10_uw")):
        s1, n1 = supplies("u")
        s2, n2 = supplies("d")
        s3, n3 = supplies("p")
        b = "Vdd vdd 0 {v}\nVhi hi 0 {v}\nVlo lo 0 0\nVddp vddp 0 {v}\n".format(v=v)
        b += "".join("Vc%d c%d 0 %g\nVp%d cp%d 0 %g\n" % (i, i, v * ((k >> i) & 1), i, i, v * ((kp >> i) & 1))
                     for i in range(4))
        b += s1 + s2 + s3 + ibgm_load("u", n1) + ibgm_load("d", n2) + ibgm_load("p", n3)
        b += "Xu vdd 0 hi lo lo hi c0 c1 c2 c3 hi {ib} {vr} vxu cp\n".format(ib=n1["ibcp"], vr=n1["vref"])
        b += "Xd vdd 0 lo hi hi lo c0 c1 c2 c3 hi {ib} {vr} vxd cp\n".format(ib=n2["ibcp"], vr=n2["vref"])
        b += "Xp vddp 0 lo hi lo hi cp0 cp1 cp2 cp3 hi {ib} {vr} vxp cp\n".format(ib=n3["ibcp"], vr=n3["vref"])
        b += "Vxs vxs 0 {h}\nVmu vxs vxu 0\nVmd vxs vxd 0\nVxp vxp 0 {h}\n".format(h=v / 2)
        b += ".dc Vxs {a} {b} 0.02\n".format(a=v / 2 - 0.1, b=v / 2 + 0.1 + 1e-6)
        _, d = sr.run("cp_match%d" % k, b, vectors=["v(vxs)", "i(Vmu)", "i(Vmd)", "i(Vddp)"])
        x = d["v(vxs)"]
        sel = np.abs(x - v / 2) < 0.011
        if sel.any():
            figs[name] = -1e6 * v * float(d["i(Vddp)"][sel][0])
        # UP comes back through Vmu from its - to its + node; DN draws out of Vmd's + node
        u, dn = -d["i(Vmu)"], d["i(Vmd)"]
        if len(u) < 5 or np.any(u <= 0) or np.any(dn <= 0):
            continue  # a pump that does not source and sink gives no match figure
        m = float(np.max(np.abs(u - dn) / (0.5 * (u + dn))) * 100)
        worst = m if worst is None else max(worst, m)
    if worst is not None:
        figs["icp_match_pct"] = worst
    return figs


def phases(t0_list, tend):
    """ref and, where nonovl is missing, ideal phr, phrb, phs, phsb (30 ps non-overlap)."""
    v = sr.vdd()
    e = 10e-12
    pts_ref = [(0, 0)]
    for t0 in t0_list:
        pts_ref += [(t0, 0), (t0 + e, v), (t0 + T / 2, v), (t0 + T / 2 + e, 0)]
    txt = "Vref_clk ref 0 PWL(%s)\n" % " ".join("%.4g %.4g" % p for p in pts_ref)
    if have("nonovl"):
        txt += "Xnov vdd 0 ref phr phrb phs phsb nonovl\n"
    else:
        note("phases are ideal: 30 ps non-overlap after each edge of ref, 10 ps edges (no nonovl leaf)")
        no = 30e-12
        pr = [(0, 0)]
        ps = [(0, v)]
        for t0 in t0_list:
            pr += [(t0 + no, 0), (t0 + no + e, v), (t0 + T / 2, v), (t0 + T / 2 + e, 0)]
            ps += [(t0, v), (t0 + e, 0), (t0 + T / 2 + no, 0), (t0 + T / 2 + no + e, v)]
        pw = lambda p: " ".join("%.4g %.4g" % q for q in p)
        pb = lambda p: " ".join("%.4g %.4g" % (q[0], v - q[1]) for q in p)
        txt += "Vphr phr 0 PWL(%s)\nVphrb phrb 0 PWL(%s)\n" % (pw(pr), pb(pr))
        txt += "Vphs phs 0 PWL(%s)\nVphsb phsb 0 PWL(%s)\n" % (pw(ps), pb(ps))
    for nd in ("ref", "phr", "phrb", "phs", "phsb"):
        txt += "Cw_%s %s 0 {1f*wire}\n" % (nd, nd)
    return txt


def loop_filter_deck(n, code, extra):
    """cp, dtlf and gm connected as in the loop; vx passes through the ammeter Vq."""
    v = sr.vdd()
    b = code_bits(code)
    t = "Vdd vdd 0 {v}\nVen en 0 {v}\nVhold hold 0 0\nVs0 vsel0 0 0\nVs1 vsel1 0 0\n".format(v=v)
    for i in range(4):
        t += "Vc%d c%d 0 %g\n" % (i, i, v * b[i])
    t += "Xcp vdd 0 up upb dn dnb c0 c1 c2 c3 en {ib} {vr} vxc cp\n".format(ib=n["ibcp"], vr=n["vref"])
    t += "Vq vxc vx 0\n"
    t += ("Xlf vdd 0 vx vprop vint phr phrb phs phsb hold preset vsel0 vsel1 {lo} {mid} {hi} {vr} dtlf\n"
          .format(lo=n["vlo"], mid=n["vmid"], hi=n["vhi"], vr=n["vref"]))
    t += gm_block("", n, "vprop", "vx", "vint", "phr", "hold")
    for nd in ("vx", "vprop", "vint", "up", "upb", "dn", "dnb"):
        t += "Cw_%s %s 0 {1f*wire}\n" % (nd, nd)
    return t + extra


def pwl(name, pos, neg, pts):
    return "%s %s %s PWL(%s)\n" % (name, pos, neg, " ".join("%.5g %.5g" % p for p in pts))


def lf_transfer(code=10):
    """k1, a and q_ratio from one run: preset, one UP pulse, four free cycles."""
    v = sr.vdd()
    t0s = [0.5e-9 + k * T for k in range(5)]
    tend = t0s[-1] + 0.75 * T
    s, n = supplies("")
    tp, wp, e = t0s[0] + 0.4e-9, 0.4e-9, 10e-12   # UP pulse inside the first REF phase
    up = [(0, 0), (tp, 0), (tp + e, v), (tp + wp, v), (tp + wp + e, 0)]
    extra = pwl("Vup", "up", "0", up) + pwl("Vupb", "upb", "0", [(x, v - y) for x, y in up])
    extra += "Vdn dn 0 0\nVdnb dnb 0 {v}\n".format(v=v)
    extra += pwl("Vpre", "preset", "0", [(0, v), (0.25e-9, v), (0.26e-9, 0)])
    body = s + phases(t0s, tend) + loop_filter_deck(n, code, extra)
    body += ".tran 2p %g 0 5p\n" % tend   # 5 ps largest step: coarser stalls at ff (timestep too small)
    _, d = run_tran("lf_transfer", body, stop=tend,
                  vectors=["v(vprop)", "v(vint)", "v(vx)", "v(%s)" % n["vref"], "i(Vq)"])
    t = d["time"]
    vp = d["v(vprop)"] - d["v(%s)" % n["vref"]]
    vi = d["v(vint)"]
    at = lambda y, x: float(np.interp(x, t, y))
    # VP[n] is held through the REF phase of cycle n: sample 1.2 ns after ref rises.
    VP = np.array([at(vp, t0 + 1.2e-9) for t0 in t0s])
    # vint is still during the SW phase: sample it 1 ns after ref falls, before and after REF n
    VI = np.array([at(vi, t0 - 1.0e-9) for t0 in t0s] + [at(vi, t0s[-1] + T - 1.0e-9)])
    figs = {}
    sel = (t > tp - 50e-12) & (t < tp + wp + 300e-12)
    q = float(np.trapezoid(d["i(Vq)"][sel], t[sel]))   # charge into vx through the ammeter
    if abs(VP[1] - VP[0]) < 5e-3 or q <= 0:
        return figs  # the pulse did not reach the filter: no transfer figures
    # fit VP[n+1] = k1 VP[n] + b over the free cycles 1..4
    A = np.vstack([VP[1:-1], np.ones(len(VP) - 2)]).T
    k1, b0 = np.linalg.lstsq(A, VP[2:], rcond=None)[0]
    figs["lf_k1"] = float(k1)
    dvi = VI[1:] - VI[:-1]   # step of vint during REF n, n = 0..5
    A2 = np.vstack([VP, np.ones(len(VP))]).T
    a, c = np.linalg.lstsq(A2, dvi, rcond=None)[0]
    figs["lf_a"] = float(a)
    dq = VP[1] - (k1 * VP[0] + b0)
    figs["lf_q_ratio"] = float(dq / (q / (C12_NOM * sr.param("cscale"))))
    figs["lf_q_fc"] = q * 1e15
    return figs


def pump_timing():
    """Edges at lock, from one short run of nonovl and pfd where they exist: the delay of
    phr's rise and phs's fall after ref rises, and pfd's refd delay."""
    v = sr.vdd()
    res = dict(phr_rise=30e-12 + 5e-12, phs_fall=5e-12, refd=None)
    if not have("nonovl") and not have("pfd"):
        return res
    t0s = [0.5e-9, 0.5e-9 + T]
    tend = 0.5e-9 + 1.5 * T
    body = "Vdd vdd 0 {v}\n".format(v=v) + phases(t0s, tend)
    vec = []
    if have("pfd"):
        body += "Vrstb rstb 0 0\nVfb fb 0 0\nXpfd vdd 0 ref fb rstb up upb dn dnb refd pfd\n"
        body += "Cl_up up 0 1f\nCl_dn dn 0 1f\nCl_upb upb 0 1f\nCl_dnb dnb 0 1f\n"
        vec.append("v(refd)")
    if have("nonovl"):
        vec += ["v(phr)", "v(phs)"]
    body += ".tran 1p %g 0 5p\n" % tend   # 5 ps largest step, as above
    _, d = run_tran("lf_timing", body, stop=tend, vectors=vec)
    t, tr = d["time"], t0s[1] + 5e-12
    if have("nonovl"):
        r = sr.crossings(t, d["v(phr)"], v / 2, True)
        f = sr.crossings(t, d["v(phs)"], v / 2, False)
        r, f = r[r > t0s[1] - 0.2e-9], f[f > t0s[1] - 0.5e-9]
        if r.size and f.size:
            res["phr_rise"], res["phs_fall"] = r[0] - tr, f[0] - tr
        else:
            res["phr_rise"] = None
    if have("pfd"):
        r = sr.crossings(t, d["v(refd)"], v / 2, True)
        r = r[r > t0s[1]]
        res["refd"] = (r[0] - tr) if r.size else None
    return res


def lf_leak(code=10):
    """Share of a pump pulse at its earliest lock timing that reaches vprop before the SW
    phase (DR6). Cycle 0 has no pulse (baseline of switch injection); cycle 1 has the pulse.
    With pfd: fb rises SPE_3SIGMA before refd (fb early, the earliest DN pulse at lock).
    Without pfd: an ideal 100 ps UP pulse starting as the REF phase starts."""
    v = sr.vdd()
    tm = pump_timing()
    if tm["phr_rise"] is None or (have("pfd") and tm["refd"] is None):
        return {}
    t0s = [0.5e-9, 0.5e-9 + T, 0.5e-9 + 2 * T]
    tend = t0s[1] + T / 2 + 0.05e-9   # ends as the REF phase of the pulse ends
    s, n = supplies("")
    e = 10e-12
    extra = pwl("Vpre", "preset", "0", [(0, v), (0.25e-9, v), (0.26e-9, 0)])
    if have("pfd"):
        tf = t0s[1] + 5e-12 + tm["refd"] - SPE_3SIGMA
        fb = [(0, 0), (tf - e / 2, 0), (tf + e / 2, v), (tf + T / 2, v), (tf + T / 2 + e, 0)]
        extra += pwl("Vfb", "fb", "0", fb)
        extra += pwl("Vrstb", "rstb", "0", [(0, 0), (t0s[0] + T / 2 + 0.5e-9, 0), (t0s[0] + T / 2 + 0.51e-9, v)])
        extra += "Xpfd vdd 0 ref fb rstb up upb dn dnb refd pfd\nCw_refd refd 0 {1f*wire}\n"
        tstart = tf - 20e-12
    else:
        note("the leak pulse is an ideal 100 ps UP pulse at the start of REF (no pfd leaf)")
        tp = t0s[1] + tm["phr_rise"]
        up = [(0, 0), (tp, 0), (tp + e, v), (tp + 100e-12, v), (tp + 100e-12 + e, 0)]
        extra += pwl("Vup", "up", "0", up) + pwl("Vupb", "upb", "0", [(x, v - y) for x, y in up])
        extra += "Vdn dn 0 0\nVdnb dnb 0 {v}\n".format(v=v)
        tstart = tp - 5e-12
    body = s + phases(t0s, tend) + loop_filter_deck(n, code, extra)
    body += ".tran 1p %g 0 5p\n" % tend   # 5 ps largest step, as above
    _, d = run_tran("lf_leak", body, stop=tend, vectors=["v(vprop)", "i(Vq)"])
    t, vp, iq = d["time"], d["v(vprop)"], d["i(Vq)"]
    at = lambda x: float(np.interp(x, t, vp))
    # vprop from before the pulse (and before SW1 opens) to the end of the REF phase
    t_end = t0s[1] + T / 2 - 20e-12
    t_a = min(tstart, t0s[1] + tm["phs_fall"] - 20e-12)
    dv1 = at(t_end) - at(t_a)
    dv0 = at(t_end - T) - at(t_a - T)
    sel = (t > t_a) & (t < t_end)
    q = float(np.trapezoid(iq[sel], t[sel]))
    sel0 = (t > t_a - T) & (t < t_end - T)
    q -= float(np.trapezoid(iq[sel0], t[sel0]))   # switching charge of the idle cycle
    if abs(q) < 0.2e-15:
        return {}  # no pulse reached vx: nothing to compare
    c12 = C12_NOM * sr.param("cscale")
    return {"lf_leak_pct": 100 * abs(dv1 - dv0) / (abs(q) / c12), "lf_leak_q_fc": q * 1e15}


def run_all():
    figs = {}
    figs.update(pump_dc())
    figs.update(lf_leak())
    figs.update(lf_transfer())
    return figs


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    leaves = [x for x in ("bias", "gm", "nonovl", "pfd", "cp", "dtlf")
              if os.path.exists(os.path.join(sr.ROOT, "spice", x + ".spice"))]
    if "--ideal" in sys.argv:   # design runs without other engineers' leaves
        leaves = ["cp", "dtlf"]
    sr.corner_env(corner, "/tmp/run_cp/" + corner, leaves=leaves)
    c0 = os.times()
    try:
        figs = run_all()
    except sr.SimError as err:
        print("SIMULATION FAILED: %s" % err, file=sys.stderr)
        sys.exit(1)
    for s in notes:
        print("# " + s)
    for k, val in figs.items():
        print("%s = %.6g" % (k, val))
    c1 = os.times()
    print("# cpu = %.1f s (ngspice children %.1f s)" % (c1.children_user + c1.children_system + c1.user
                                                        + c1.system - c0.user - c0.system
                                                        - c0.children_user - c0.children_system,
                                                        c1.children_user + c1.children_system
                                                        - c0.children_user - c0.children_system))
