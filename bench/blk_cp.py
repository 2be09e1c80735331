"""Bench of the charge pump (cp) and the discrete-time loop filter (dtlf).

    python3 bench/blk_cp.py CORNER [RUN_FOLDER]   (tt, ss or ff; default /tmp/run_cp/CORNER)

Figures (each from a simulation of this run; a figure whose event was not found is left out):
  icp_ua_c0 .. icp_ua_c15  UP current into vx held at vdd/2, per code (DC sweep of the code)
  icp_match_pct            worst |I_up - I_dn| / mean at codes 9 and 10, vx = vdd/2 +- 0.1 V
  cp_power_uw              cp's own supply power, pump idle (both currents steered to the
                           dump), at code 15, the largest current; cp_power_c10_uw at code 10
  cp_q_err_pct             largest |Q / (Icp x width) - 1| of UP-only and DN-only pulses of
                           0.5, 2 and 3.5 ns at codes 0, 9 and 15, back to back as in
                           pull-in, vx held at vdd/2 (design review L2); Icp is the code's
                           icp_ua figure. run_all() also returns 'q_width' = dict(width,
                           code, q_up, q_dn) (s, code, C, C) for the loop model
  lf_leak_pct              share of a pump pulse at its earliest lock timing that reaches
                           vprop before the SW phase (design review DR6)
  lf_leak_pct_rc           the largest lf_leak_pct with R and C apart (rscale 1.2 with
                           cscale 0.8, and 0.8 with 1.2; design review L3)
  lf_k1, lf_a              per-update transfer of the filter: VP[n+1] = k1 VP[n] + b and
                           VI[n+1] - VI[n] = a VP[n] + c, fitted over the cycles after one
                           0.4 ns pulse at code 10 (a step of 62 / 44 / 99 mV at tt / ss / ff)
  lf_k1_10mv, lf_a_10mv,   the same at vprop steps of about 10 mV and 40 mV, the loop's
  lf_k1_40mv, lf_a_40mv    small-signal amplitude (design review DR12); lf_step_10mv_mv and
                           lf_step_40mv_mv give the steps reached
  lf_a_upd, lf_c_upd_uv    a and c over every REF phase of that run after the first (the
                           first after the preset carries a start-up transient of gm's
                           integral output); lf_a of the amplitude run is lf_a_upd
  lf_q_ratio               change of VP after one pump pulse of measured charge Q, over
                           Q / ((227 fF + 23 fF) x cscale)

Design review DR12, the cause where the readings differ. The reading of k1 after one pulse
gave T_REF = (1 - k1) C12 / Gm,NEG of 1.27 ns at ff, against the 2 ns REF phase that
2 / Gm,NEG assumes. Runs of this bench on the leaves of this branch (tt / ss / ff; Gm,NEG
99.1 / 74.0 / 128.5 uS from bench/blk_gm.py's window run, C12 = 250 fF x cscale, phr 2.005 ns
from bench/blk_pfd.py) give 1 - T_REF Gm,NEG / C12 = 0.205 / 0.506 / -0.289, and measured
k1 = 0.208 / 0.503 / -0.277 at 10 mV, 0.232 / 0.566 / -0.257 at 40 mV and 0.288 / 0.559 /
0.171 after the one pulse (62 / 44 / 99 mV): T_REF from k1 is 2.00 / 2.02 / 1.99 ns at
10 mV, 1.94 / 1.76 / 1.96 ns at 40 mV and 1.80 / 1.79 / 1.29 ns after the pulse. The cause is
gm's compression: the pulse's step is 99 mV at ff (the pump's code-10 current is 50 uA there
and C12 only 200 fF), beyond gm's class-A outputs (each mirror carries only the 1.2 uA left
after bias removal), so over the decay Gm,NEG averages 0.65 of its small-signal value; at ss
the compression already shows at 40 mV. Not the window: gm's current through an ammeter
in lf_transfer_amp stays within 5 % of its mean from 0.2 ns after phr rises to phr's fall
(tt, ff), and T_REF at 10 mV is within 1 % of phr's width. Not the share: vx - vprop is
under 1 uV at the end of every SW phase of that run (tt, ff). a agrees: T_REF = a C3 / Gm,INT is 1.94 / 1.87 / 1.99 ns at 10 mV
and 1.83 / 1.85 / 1.33 ns after the pulse (Gm,INT 6.82 / 5.09 / 8.91 uS). R_eff should come
from lf_k1_10mv (or lf_k1_40mv, except at ss), not from lf_k1.

Stand-ins: where spice/bias.spice is not in the netlist, ibcp is an ideal 10 uA source and
vref, vlo, vmid, vhi are ideal ladder levels; where bias or gm is missing, Gm,NEG = 100 uS and
Gm,INT = 6.8 uS are ideal voltage-controlled current sources gated by phr; where nonovl is
missing, the phases are ideal (REF from 30 ps after ref rises, SW from 30 ps after ref falls
for 1.5 ns, 10 ps edges); where pfd is missing, the leak pulse is an ideal UP pulse starting
as the REF phase starts. Each of these is reported in the figure names' comment lines (lines
starting with '#').
"""
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

T = 4e-9           # reference period
C12_NOM = 250e-15  # C1 + C2 of dtlf before cscale
SPE_3SIGMA = 125e-12  # 3-sigma static phase error of the architecture's budget (fb early)
RC_APART = ((1.2, 0.8), (0.8, 1.2))   # (rscale, cscale) apart inside +-20 % (design review L3)
# Transient options: trap as the project asks. With the bias, nonovl and pfd leaves in, ngspice
# stalls ("timestep too small", at bias's pdb or nonovl's refb) under some settings and not
# others, differently at each corner. Every transient deck runs under chgtol 1e-16 and rshunt
# 1e14 (7 fA at 0.7 V; the pfd leaf's MOS capacitor makes the operating point singular
# without it) at the default reltol 1e-3: under reltol 1e-4 the operating point of every
# deck with the bias leaf failed at ff (trouble at bias's pdb, -40 C), and at tt the figures
# under 1e-3 equal those under 1e-4 within 0.1 % (lf_k1 0.2882 against 0.2883, lf_q_ratio
# 0.9933 against 0.9932) at about half the CPU. A convergence stop is then retried by sr.run
# down its fixed ladder of smaller steps and the gear integration (design review L5).
TRAN_OPTIONS = ".option method=trap reltol=1e-3 chgtol=1e-16 rshunt=1e14 itl1=1000\n"
# DC decks: a sweep that stops is run again with 1,000 operating-point iterations (default
# 100): with 100 the match sweep stopped at ss, 0.665 V, -40 C (trouble at bias's pdb) on the
# leaves of this branch and of b35dae4; with 1,000 from the start the code sweep took three
# times the CPU at tt.
DC_RETRY = ".option itl1=1000\n"


def run_dc(name, body, vectors):
    """sr.run of a DC deck, run again with DC_RETRY if it stops (sr.run's ladder has no rung
    for a DC deck but its option sets, which do not help here)."""
    try:
        return sr.run(name, body, vectors=vectors)
    except sr.SimError as e:
        if not sr._CONVERGENCE.search(str(e)):
            raise
        note("%s: run again with 1,000 operating-point iterations" % name)
        return sr.run(name, DC_RETRY + body, vectors=vectors)
Q_TMAX = 20e-12    # largest step of the charge-against-width run (pump and bias only)
notes = []


def have(leaf):
    """True when the leaf's subcircuit is in this run's netlist."""
    txt = open(os.environ["SIGNOFF_NETLIST"]).read().lower()
    return (".subckt %s " % leaf) in txt


# The operating point of the filter decks (the bias leaf at -40 C above all) converged or
# not with the first guesses given, in no order that held from one point of the rating to
# the next: with the phases' levels as .nodeset it failed at ff (trouble at bias's pdb),
# without them at ss, 0.665 V, -40 C (trouble at nonovl's refb), and each failure walked the
# whole retry ladder (about 13 s a rung at ff). So the bias, pump and gm nets get their
# first guess from an operating point of those leaves alone (clocks still, pump idle,
# filter in preset: analog_guess), solved once per R and C of this run, as bench/loop.py
# starts the loop; a deck whose operating point still fails is run again without the
# phases' guesses. Without any .nodeset is a rung of the retry ladder itself (its
# operating-point rungs, bench/spicerun.py, design review R3-6), so it is not repeated here.
_HINTS = (lambda b: b,
          lambda b: re.sub(r"^\.nodeset v\(phr\).*$", "", b, flags=re.M))
_guess = {}


def analog_guess(rc=None, code=10):
    """.nodeset lines for the bias, pump and gm nets of the filter decks (instances Xb, Xcp,
    Xgm), from the operating point of those leaves alone with dtlf in preset, the phases
    held off and the pump idle, at this run's corner and R and C. "" if that fails too."""
    return _analog_op(rc, code)[0]


def analog_ic(rc=None, code=10):
    """.ic lines for a uic run of the filter decks: every net of analog_guess's operating
    point but those the clocked leaves and the pulse sources drive, and vdd itself (with uic
    a capacitor to vdd would otherwise start charged to -vdd, bench/loop.py). "" if that
    operating point failed."""
    vals = _analog_op(rc, code)[1]
    if not vals:
        return ""
    skip = {"phr", "phrb", "phs", "phsb", "up", "upb", "dn", "dnb", "preset", "ref", "fb",
            "rstb", "refd"}
    items = ["v(%s)=%.6g" % (k, x) for k, x in sorted(vals.items()) if k not in skip]
    return "".join(".ic %s\n" % " ".join(items[i:i + 8]) for i in range(0, len(items), 8))


def _analog_op(rc, code):
    """(nodeset text, {net: volts}) of the analog leaves' operating point (gm in hold, its
    offset loops closed), solved once per rscale and point of the rating of this run."""
    # the operating point does not depend on cscale (capacitors are open at DC and the MOS
    # capacitors do not follow cscale), so one solve serves every R-and-C point of the same
    # rscale: at ss the nominal point and (1.2, 0.8) share rscale 1.2, at ff the nominal
    # point and (0.8, 1.2) share 0.8 (runs of accd450's deck at ss and ff: all 808 printed
    # values of lf_op and lf_op_r12c08, and of lf_op and lf_op_r08c12, equal)
    key = (sr.param("rscale") if rc is None else rc[0], sr.vdd(), sr.param("temp"),
           sr.param("wire"), code)
    if key in _guess:
        return _guess[key]
    v = sr.vdd()
    s, n = supplies("")
    body = s + "Vphr phr 0 0\nVphrb phrb 0 {v}\nVphs phs 0 0\nVphsb phsb 0 {v}\n".format(v=v)
    extra = "Vup up 0 0\nVupb upb 0 {v}\nVdn dn 0 0\nVdnb dnb 0 {v}\nVpre preset 0 {v}\n".format(v=v)
    # hold = 1 for this operating point: gm's offset loops (correlated double sampling) are
    # closed in hold, so its sampled nodes have a DC solution (spice/gm.spice)
    body += loop_filter_deck(n, code, extra).replace("Vhold hold 0 0", "Vhold hold 0 %g" % v)
    body += ".op\n"
    head = "" if rc is None else ".param rscale=%g\n.param cscale=%g" % rc
    txt, vals = "", {}
    try:
        meas, _ = sr.run("lf_op" + rc_tag(rc), TRAN_OPTIONS + body, extra_head=head,
                         extra_ctl="print all")
        vals = {k: x for k, x in meas.items() if x is not None and abs(x) <= 1.2 * v}
        items = ["v(%s)=%.6g" % (k, x) for k, x in sorted(vals.items())
                 if k.startswith(("xb.", "xcp.", "xgm."))]
        txt = "".join(".nodeset %s\n" % " ".join(items[i:i + 8]) for i in range(0, len(items), 8))
    except sr.SimError:
        note("lf_op%s: no operating point of the analog leaves alone; filter decks start without"
             " its guesses" % rc_tag(rc))
    _guess[key] = (txt, vals)
    return _guess[key]


def run_tran(name, body, stop, vectors, rc=None, guess=False):
    """sr.run of a transient deck under TRAN_OPTIONS; a convergence stop is retried by sr.run
    down its fixed ladder (design review L5; the runs of one name, R and C apart included,
    start at the rung that last worked for that name), and a failed operating point with fewer first
    guesses (_HINTS). rc: (rscale, cscale) that replace the corner's after the header's
    include (R and C apart, design review L3), or None. guess: the deck holds the filter's
    analog leaves as Xb, Xcp and Xgm, which get analog_guess(rc) as first guesses."""
    head = "" if rc is None else ".param rscale=%g\n.param cscale=%g" % rc
    if guess:
        body = analog_guess(rc) + body
    err = None
    for k, hint in enumerate(_HINTS):
        try:
            res = sr.run(name + rc_tag(rc), TRAN_OPTIONS + hint(body), stop=stop,
                         vectors=vectors, family=name, extra_head=head)
        except sr.SimError as e:
            if not sr.OP_FAIL.search(str(e)):
                raise
            err = e
            continue
        if k:
            note("%s: operating point found with first-guess set %d of %d" % (
                name + rc_tag(rc), k + 1, len(_HINTS)))
        return res
    raise err


def rc_tag(rc):
    return "" if rc is None else "_r%02.0fc%02.0f" % (10 * rc[0], 10 * rc[1])


def cscale(rc=None):
    """The capacitor scale of this run: the corner's, or that of the R-and-C-apart point."""
    return sr.param("cscale") if rc is None else rc[1]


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
        # the ladder's levels as the operating point's first guess: without them the
        # operating point of these decks failed at ff (-40 C, trouble at bias's pdb)
        t += (".nodeset v(vref{t})={h:.4g} v(vlo{t})={lo:.4g} v(vmid{t})={h:.4g} v(vhi{t})={hi:.4g}\n"
              .format(t=tag, h=v / 2, lo=v * 5 / 14, hi=v * 9 / 14))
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


def pump_dc(match=True):
    """Pump current per code, UP/DN match over vx and idle power: DC sweeps (match=False: the
    code sweep alone, the current per code, which is all the loop model reads).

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
    # steps of 0.025 code: from each point the next converges by plain continuation (runs of
    # accd450's deck at tt: at 0.1 a step, 10 solves fell back to dynamic gmin stepping, 5,031
    # iterations; at 0.05, 3 and 2,151; at 0.025, only the first point's, 1,997)
    body += "Vmu vxu 0 {h}\n.dc Vcd 0 15 0.025\n".format(h=v / 2)
    _, d = run_dc("cp_code", body, vectors=["v(cd)", "i(Vmu)"])
    cd = d["v(cd)"]
    # UP leaves cp at vxu and enters Vmu at its + node: positive i(Vmu)
    for k in range(16):
        sel = np.abs(cd - k) < 0.01
        if sel.any():
            figs["icp_ua_c%d" % k] = 1e6 * float(d["i(Vmu)"][sel][0])
    if not match:
        return figs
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
        _, d = run_dc("cp_match%d" % k, b, vectors=["v(vxs)", "i(Vmu)", "i(Vmd)", "i(Vddp)"])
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


def phases(t0_list, tend, pre_fall=None):
    """ref and, where nonovl is missing, ideal phr, phrb, phs, phsb: REF from 30 ps after ref
    rises for 1.9 ns, SW from 60 ps after the REF phase for 1.5 ns (design review R3-7,
    DR15). pre_fall: one more reference pulse before t0_list, high from pre_fall - T/2 to
    pre_fall (pre_fall at least T/2 + 0.2 ns), so the first cycle of t0_list follows a whole
    REF window and SW phase: nonovl answers rising edges only (R3-7)."""
    v = sr.vdd()
    e = 10e-12
    pts_ref = [(0, 0)]
    if pre_fall is not None:
        pts_ref += [(pre_fall - T / 2, 0), (pre_fall - T / 2 + e, v), (pre_fall, v),
                    (pre_fall + e, 0)]
    for t0 in t0_list:
        pts_ref += [(t0, 0), (t0 + e, v), (t0 + T / 2, v), (t0 + T / 2 + e, 0)]
    txt = "Vref_clk ref 0 PWL(%s)\n" % " ".join("%.4g %.4g" % p for p in pts_ref)
    if have("nonovl"):
        txt += "Xnov vdd 0 ref phr phrb phs phsb nonovl\n"
        # the phases at t = 0 as the operating point's first guess (ref low: both phases off,
        # the SW phase timed out): without it the operating point failed at ss, 0.665 V,
        # -40 C (trouble at nonovl's refb)
        txt += ".nodeset v(phr)=0 v(phrb)=%g v(phs)=0 v(phsb)=%g\n" % (v, v)
    else:
        note("phases are ideal: REF from 30 ps after ref rises for 1.9 ns, SW from 60 ps after it"
             " for 1.5 ns, 10 ps edges (no nonovl leaf)")
        no, wr, gap, sw = 30e-12, 1.9e-9, 60e-12, 1.5e-9
        pr, ps = [(0, 0)], [(0, 0)]
        rises = ([pre_fall - T / 2] if pre_fall is not None else []) + list(t0_list)
        for t0 in rises:
            a, b = t0 + no, t0 + no + wr
            pr += [(a, 0), (a + e, v), (b, v), (b + e, 0)]
            ps += [(b + gap, 0), (b + gap + e, v), (b + gap + sw, v), (b + gap + sw + e, 0)]
        pw = lambda p: " ".join("%.4g %.4g" % q for q in p)
        pb = lambda p: " ".join("%.4g %.4g" % (q[0], v - q[1]) for q in p)
        txt += "Vphr phr 0 PWL(%s)\nVphrb phrb 0 PWL(%s)\n" % (pw(pr), pb(pr))
        txt += "Vphs phs 0 PWL(%s)\nVphsb phsb 0 PWL(%s)\n" % (pw(ps), pb(ps))
    for nd in ("ref", "phr", "phrb", "phs", "phsb"):
        txt += "Cw_%s %s 0 {1f*wire}\n" % (nd, nd)
    return txt


def loop_filter_deck(n, code, extra, gm_meters=False):
    """cp, dtlf and gm connected as in the loop; vx passes through the ammeter Vq.
    gm_meters: gm's outneg and outint reach vx and vint through the ammeters Vqg (current
    gm sinks from vx) and Vqi (current gm sources into vint)."""
    v = sr.vdd()
    b = code_bits(code)
    t = "Vdd vdd 0 {v}\nVen en 0 {v}\nVhold hold 0 0\nVs0 vsel0 0 0\nVs1 vsel1 0 0\n".format(v=v)
    for i in range(4):
        t += "Vc%d c%d 0 %g\n" % (i, i, v * b[i])
    t += "Xcp vdd 0 up upb dn dnb c0 c1 c2 c3 en {ib} {vr} vxc cp\n".format(ib=n["ibcp"], vr=n["vref"])
    t += "Vq vxc vx 0\n"
    t += ("Xlf vdd 0 vx vprop vint phr phrb phs phsb hold preset vsel0 vsel1 {lo} {mid} {hi} {vr} dtlf\n"
          .format(lo=n["vlo"], mid=n["vmid"], hi=n["vhi"], vr=n["vref"]))
    if gm_meters:
        t += gm_block("", n, "vprop", "vxg", "vintg", "phr", "hold")
        t += "Vqg vx vxg 0\nVqi vintg vint 0\n"
    else:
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
                  vectors=["v(vprop)", "v(vint)", "v(vx)", "v(%s)" % n["vref"], "i(Vq)"],
                  guess=True)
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


AMP_STEPS = (10e-3, 40e-3)   # vprop steps of the amplitude run (design review DR12)


def _fit_k1(VP, idx):
    """k1 and b of VP[n+1] = k1 VP[n] + b over the transitions n in idx."""
    A = np.vstack([VP[idx], np.ones(len(idx))]).T
    k1, b = np.linalg.lstsq(A, VP[np.array(idx) + 1], rcond=None)[0]
    return float(k1), float(b)


def lf_transfer_amp(code=10, icp=None, keep=None):
    """k1 and a at vprop steps of about 10 mV and 40 mV (design review DR12): one run with the
    real bias, pump, gm, nonovl and dtlf as in lf_transfer. Preset; an UP pulse of the width
    that gives AMP_STEPS[0] on (C1 + C2) x cscale (from the pump's measured current at this
    code, icp in A, else 40 uA) in REF 0; free cycles 1, 2; the pulse for AMP_STEPS[1] in
    REF 3; free cycles 4, 5; VP sampled in REF 6. k1 and b are fitted over the free updates
    of each episode (1 -> 2 -> 3 and 4 -> 5 -> 6), a and c over the REF phases n = 0..2 and
    3..5. gm reaches vx and vint through ammeters, and the step actually reached is printed
    as lf_step_10mv_mv, lf_step_40mv_mv. keep: a dict that receives the waveforms.

    lf_a_upd and lf_c_upd_uv: a and c of VI[n+1] - VI[n] = a VP[n] + c over every REF phase
    after the first, n = 1..5 (VP from about 0 to 40 mV, the span of a 200 ps phase step in
    the loop). The first REF phase after the preset carries a start-up transient of gm's
    integral output (tt: -0.104 fC through the ammeter at VP = -0.9 mV, where the later REF
    phases give about 13.5 fC/V; vint fell 15.7 uV), so lf_a_10mv, whose fit includes it,
    read 0.00323 / 0.00246 / 0.00382 at tt / ss / ff where n = 1..5 give 0.00229 / 0.00140 /
    0.00375 (this run on the leaves of commit a1f2db0). The transistor loop after a 200 ps
    step integrates at 0.00222 / 0.00137 / 0.00367 (a of vint's step over each reference
    cycle against vprop - vdd/2 in its REF phase, cycles 4 to 13, past the loop run's own
    start transient; make check's loop runs at commit 6ec904a, read offline), with c of
    -2.7 / 0.0 / -8.0 uV. lf_a (what the model and fz_mhz take) is lf_a_upd; c is the step of
    vint a REF phase gives at VP = 0 (gm's integral offset in its switched operation, with
    the injection of its switches), which the model takes in place of the DC sweep's offset."""
    v = sr.vdd()
    i0 = icp if icp else 40e-6
    c12 = C12_NOM * sr.param("cscale")
    # as lf_leak: one reference pulse before REF 0 (rising at 0.2 ns, falling at `pre`), so
    # REF 0 follows a REF window and a SW phase (gm has sampled its offsets, spice/gm.spice);
    # preset is held into that SW phase, after the clocked leaves have settled from zero
    # (uic, below)
    pre = 2.2e-9
    t0s = [pre + T / 2 + k * T for k in range(7)]
    tend = t0s[6] + 1.3e-9
    s, n = supplies("")
    e = 10e-12
    up = [(0, 0)]
    for m, amp in ((0, AMP_STEPS[0]), (3, AMP_STEPS[1])):
        tp, wp = t0s[m] + 0.4e-9, amp * c12 / i0
        up += [(tp, 0), (tp + e, v), (tp + wp, v), (tp + wp + e, 0)]
    extra = pwl("Vup", "up", "0", up) + pwl("Vupb", "upb", "0", [(x, v - y) for x, y in up])
    extra += "Vdn dn 0 0\nVdnb dnb 0 {v}\n".format(v=v)
    tpre = pre + 1.0e-9
    extra += pwl("Vpre", "preset", "0", [(0, v), (tpre, v), (tpre + 0.01e-9, 0)])
    body = s + phases(t0s, tend, pre) + loop_filter_deck(n, code, extra, gm_meters=True)
    # started (uic) from the analog leaves' operating point, gm in hold (analog_ic): the
    # operating point of the whole deck with gm's sampled nodes is not found (hold = 0)
    ic = analog_ic(None, code)
    if ic:
        body = re.sub(r"^\.nodeset .*$", "", body, flags=re.M) + ic
    body += ".tran 2p %g 0 5p%s\n" % (tend, " uic" if ic else "")   # 5 ps largest step
    vec = ["v(vprop)", "v(vint)", "v(vx)", "v(%s)" % n["vref"], "i(Vq)", "i(Vqg)", "i(Vqi)",
           "v(phr)", "v(phs)"]
    _, d = run_tran("lf_transfer_amp", body, stop=tend, vectors=vec, guess=not ic)
    if keep is not None:
        keep.update(d)
        keep["t0s"] = t0s
    t = d["time"]
    vp = d["v(vprop)"] - d["v(%s)" % n["vref"]]
    vi = d["v(vint)"]
    at = lambda y, x: float(np.interp(x, t, y))
    VP = np.array([at(vp, t0 + 1.2e-9) for t0 in t0s])           # held in REF n
    VI = np.array([at(vi, t0 - 1.0e-9) for t0 in t0s])           # before REF n
    dvi = VI[1:] - VI[:-1]                                       # during REF n, n = 0..5
    figs = {}
    for (m, amp), tag in zip(((0, AMP_STEPS[0]), (3, AMP_STEPS[1])), ("10mv", "40mv")):
        step = VP[m + 1] - VP[m]
        if abs(step) < 0.3 * amp:
            continue          # the pulse did not reach the filter: no figures for this step
        figs["lf_step_%s_mv" % tag] = step * 1e3
        k1, b = _fit_k1(VP, [m + 1, m + 2])
        figs["lf_k1_" + tag] = k1
        A2 = np.vstack([VP[m:m + 3], np.ones(3)]).T
        a, _ = np.linalg.lstsq(A2, dvi[m:m + 3], rcond=None)[0]
        figs["lf_a_" + tag] = float(a)
        if m == 0:
            # the filter's charge transfer (second review, case 4) from the 10 mV pulse:
            # the step of VP beyond k1 VP[0] + b over Q / ((C1 + C2) x cscale), Q the charge
            # into vx through the ammeter over the pulse
            tp = t0s[0] + 0.4e-9
            sel = (t > tp - 50e-12) & (t < tp + amp * c12 / i0 + 300e-12)
            q = float(np.trapezoid(d["i(Vq)"][sel], t[sel]))
            if q > 0:
                figs["lf_q_ratio"] = float((VP[1] - (k1 * VP[0] + b)) / (q / c12))
                figs["lf_q_fc"] = q * 1e15
    # a and c over every REF phase after the first (see the docstring): only when both
    # pulses reached the filter, so that VP spans the loop's amplitudes
    if "lf_step_10mv_mv" in figs and "lf_step_40mv_mv" in figs:
        A3 = np.vstack([VP[1:6], np.ones(5)]).T
        a, c = np.linalg.lstsq(A3, dvi[1:6], rcond=None)[0]
        figs["lf_a_upd"] = float(a)
        figs["lf_c_upd_uv"] = float(c) * 1e6
    # the readings the rest of the benches take (R_eff from k1 at the loop's small-signal
    # amplitude, design review DR12; a over the REF phases after the first)
    if "lf_k1_10mv" in figs:
        figs["lf_k1"] = figs["lf_k1_10mv"]
    if "lf_a_upd" in figs:
        figs["lf_a"] = figs["lf_a_upd"]
    return figs


def pump_timing(rc=None):
    """Edges at lock, from one short run of nonovl and pfd where they exist, each after ref
    rises: the delay of phr's rise and of its fall (the REF window's end, design review
    R3-7), of the last fall of phs before it (negative: the SW phase ends about 1.5 ns after
    the REF window, DR15) and of pfd's refd."""
    v = sr.vdd()
    res = dict(phr_rise=30e-12 + 5e-12, phr_fall=30e-12 + 1.9e-9, phs_fall=5e-12, refd=None)
    if not have("nonovl") and not have("pfd"):
        return res
    t0s = [1.0e-9, 1.0e-9 + T]
    tend = 1.0e-9 + 1.65 * T   # past the second REF window's end (about 2.2 ns at ss)
    # no analog leaf here: started from zero with the supply ramped (uic), as bench/blk_pfd.py
    # runs these leaves; the operating point of nonovl and pfd failed at ff, 0.665 V, -40 C
    body = "Vdd vdd 0 PWL(0 0 200p {v})\n".format(v=v) + phases(t0s, tend)
    vec = []
    if have("pfd"):
        body += "Vrstb rstb 0 0\nVfb fb 0 0\nXpfd vdd 0 ref fb rstb up upb dn dnb refd pfd\n"
        body += "Cl_up up 0 1f\nCl_dn dn 0 1f\nCl_upb upb 0 1f\nCl_dnb dnb 0 1f\n"
        vec.append("v(refd)")
    if have("nonovl"):
        vec += ["v(phr)", "v(phs)"]
    body = re.sub(r"^\.nodeset .*$", "", body, flags=re.M)   # uic: no operating point
    body += ".tran 1p %g 0 5p uic\n" % tend   # 5 ps largest step, as above
    _, d = run_tran("lf_timing", body, stop=tend, vectors=vec, rc=rc)
    t, tr = d["time"], t0s[1] + 5e-12
    if have("nonovl"):
        r = sr.crossings(t, d["v(phr)"], v / 2, True)
        rf = sr.crossings(t, d["v(phr)"], v / 2, False)
        f = sr.crossings(t, d["v(phs)"], v / 2, False)
        r = r[r > t0s[1] - 0.2e-9]
        rf = rf[rf > (r[0] if r.size else tend)]
        f = f[(f > t0s[1] - T / 2) & (f < (r[0] if r.size else 0))]
        if r.size and f.size and rf.size:
            res["phr_rise"], res["phs_fall"] = r[0] - tr, f[-1] - tr
            res["phr_fall"] = rf[0] - tr
        else:
            res["phr_rise"] = None
    if have("pfd"):
        r = sr.crossings(t, d["v(refd)"], v / 2, True)
        r = r[r > t0s[1]]
        res["refd"] = (r[0] - tr) if r.size else None
    return res


def lf_leak(code=10, rc=None, tm=None):
    """Share of a pump pulse at its earliest lock timing that reaches vprop before the SW
    phase (DR6). Cycle 0 has no pulse (baseline of switch injection); cycle 1 has the pulse.
    With pfd: fb rises SPE_3SIGMA before refd (fb early, the earliest DN pulse at lock).
    Without pfd: an ideal 100 ps UP pulse starting as the REF phase starts. The window runs
    from before SW1 opens to the end of the REF phase; one reference pulse from 0.2 to 2.2 ns
    comes first, so the idle cycle 0 (ref rising at 4.2 ns) follows a REF window and a SW
    phase as cycle 1 does (nonovl answers rising edges only, design review R3-7). The run
    starts (uic) from the analog leaves' operating point (analog_ic), the clocked leaves from
    zero, settled by the first fall of ref: the operating point of the whole deck, pfd in,
    failed at some points of the rating at -40 C, differently at each.
    rc: (rscale, cscale) apart from the corner's (design review L3). tm: pump_timing() of the
    corner, to place fb without a timing run of its own; the run's own refd and phs edges are
    then checked against it (within 15 ps and 20 ps: the timing run's refd, loaded by 1 fF
    stand-ins, is about 6 ps earlier than here, where the pump loads the PFD) and a miss is
    run again with the timing of its own R and C."""
    v = sr.vdd()
    given = tm is not None
    if not given:
        tm = pump_timing(rc)
    if tm["phr_rise"] is None or (have("pfd") and tm["refd"] is None):
        return {}
    pre = 2.2e-9
    t0s = [pre + T / 2 + k * T for k in range(3)]
    tend = t0s[1] + tm["phr_fall"] + 0.05e-9   # ends as the REF phase of the pulse ends
    s, n = supplies("")
    e = 10e-12
    # preset held until 1 ns into the SW phase that precedes cycle 0, after the clocked
    # leaves have settled from zero (a start-up pulse of the PFD moved vx by about 5 mV)
    tpre = pre + 1.0e-9
    extra = pwl("Vpre", "preset", "0", [(0, v), (tpre, v), (tpre + 0.01e-9, 0)])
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
    body = s + phases(t0s, tend, pre) + loop_filter_deck(n, code, extra)
    ic = analog_ic(rc, code)
    if ic:
        body = re.sub(r"^\.nodeset .*$", "", body, flags=re.M) + ic
    body += ".tran 1p %g 0 5p%s\n" % (tend, " uic" if ic else "")   # 5 ps largest step, as above
    vec = ["v(vprop)", "i(Vq)"] + (["v(refd)"] if have("pfd") else []) + \
        (["v(phs)"] if have("nonovl") else [])
    _, d = run_tran("lf_leak", body, stop=tend, vectors=vec, rc=rc, guess=not ic)
    t, vp, iq = d["time"], d["v(vprop)"], d["i(Vq)"]
    if given:
        tr = t0s[1] + 5e-12
        ok = True
        if have("pfd"):
            r = sr.crossings(t, d["v(refd)"], v / 2, True)
            r = r[r > t0s[1]]
            ok = ok and r.size > 0 and abs(r[0] - tr - tm["refd"]) < 15e-12
        if have("nonovl"):
            f = sr.crossings(t, d["v(phs)"], v / 2, False)
            f = f[(f > t0s[1] - T / 2) & (f < t0s[1] + tm["phr_rise"])]
            ok = ok and f.size > 0 and abs(f[-1] - tr - tm["phs_fall"]) < 20e-12
        if not ok:
            note("lf_leak%s: edges moved from the corner's timing; run again with its own" % rc_tag(rc))
            return lf_leak(code, rc)
    at = lambda x: float(np.interp(x, t, vp))
    # vprop from before the pulse (and before SW1 opens) to the end of the REF phase
    t_end = t0s[1] + tm["phr_fall"] - 20e-12
    t_a = min(tstart, t0s[1] + tm["phs_fall"] - 20e-12)
    dv1 = at(t_end) - at(t_a)
    dv0 = at(t_end - T) - at(t_a - T)
    sel = (t > t_a) & (t < t_end)
    q = float(np.trapezoid(iq[sel], t[sel]))
    sel0 = (t > t_a - T) & (t < t_end - T)
    q -= float(np.trapezoid(iq[sel0], t[sel0]))   # switching charge of the idle cycle
    if abs(q) < 0.2e-15 or t_a - T < tpre:
        return {}  # no pulse reached vx, or the idle window overlaps the preset
    c12 = C12_NOM * cscale(rc)
    return {"lf_leak_pct": 100 * abs(dv1 - dv0) / (abs(q) / c12), "lf_leak_q_fc": q * 1e15}


Q_CODES = (0, 9, 15)                     # codes of the charge-against-width run (L2)
Q_WIDTHS = (3.5e-9, 2.0e-9, 0.5e-9)   # pulse widths, longest first as in pull-in
Q_START = 0.25e-9                        # pulse start after the start of its 4 ns cycle


def q_width(icp):
    """Charge of UP-only and DN-only pulses against width (design review L2).

    One pump per code of Q_CODES, each with its own bias (or stand-in) and vx held at vdd/2
    through an ammeter. Cycle 0 is idle (the baseline); then one UP-only pulse a cycle for
    each width of Q_WIDTHS, longest first, back to back as in pull-in (the off current of DN
    flows into the dump node for most of each cycle), then the same DN-only. Q is the charge
    into vx over the pulse's cycle less the idle cycle's. icp: {code: DC current in A} (UP
    at vx = vdd/2, from pump_dc). Returns (figures, the q_width dict for the loop model)."""
    v = sr.vdd()
    e = 20e-12
    n_w = len(Q_WIDTHS)
    t0s = [0.5e-9 + k * T for k in range(1 + 2 * n_w)]
    tend = t0s[-1] + T
    up, dn = [(0, 0)], [(0, 0)]
    for k, w in enumerate(Q_WIDTHS * 2):
        a = t0s[1 + k] + Q_START
        pts = [(a - e / 2, 0), (a + e / 2, v), (a + w - e / 2, v), (a + w + e / 2, 0)]
        (up if k < n_w else dn).extend(pts)
    body = "Vdd vdd 0 {v}\nVen en 0 {v}\n".format(v=v)
    body += pwl("Vup", "up", "0", up) + pwl("Vupb", "upb", "0", [(x, v - y) for x, y in up])
    body += pwl("Vdn", "dn", "0", dn) + pwl("Vdnb", "dnb", "0", [(x, v - y) for x, y in dn])
    for nd in ("up", "upb", "dn", "dnb"):
        body += "Cw_%s %s 0 {1f*wire}\n" % (nd, nd)
    vec = []
    for code in Q_CODES:
        tag = "q%d" % code
        s_, n = supplies(tag)
        body += s_ + ibgm_load(tag, n)
        bits = code_bits(code)
        cb = []
        for i in range(4):
            body += "Vc%d%s c%d%s 0 %g\n" % (i, tag, i, tag, v * bits[i])
            cb.append("c%d%s" % (i, tag))
        body += "X%s vdd 0 up upb dn dnb %s en %s %s vx%s cp\n" % (tag, " ".join(cb), n["ibcp"],
                                                                 n["vref"], tag)
        body += "Vq%s vx%s 0 {vdd/2}\nCw_vx%s vx%s 0 {1f*wire}\n" % (tag, tag, tag, tag)
        vec.append("i(Vq%s)" % tag)
    body += ".tran 2p %g 0 %g\n" % (tend, Q_TMAX)
    _, d = run_tran("cp_qwidth", body, stop=tend, vectors=vec)
    t = d["time"]

    def charge(i, a):
        sel = (t >= a) & (t <= a + T)
        return float(np.trapezoid(i[sel], t[sel]))

    wd = dict(width=[], code=[], q_up=[], q_dn=[])
    errs = []
    for code, name in zip(Q_CODES, vec):
        i = d[name] if name in d else d[name.lower()]
        base = charge(i, t0s[0])
        for k, w in enumerate(Q_WIDTHS):
            qu = charge(i, t0s[1 + k]) - base             # UP leaves the pump into vx
            qd = -(charge(i, t0s[1 + n_w + k]) - base)     # DN draws out of vx
            wd["width"].append(w)
            wd["code"].append(code)
            wd["q_up"].append(qu)
            wd["q_dn"].append(qd)
            if code in icp:
                errs += [abs(qu / (icp[code] * w) - 1), abs(qd / (icp[code] * w) - 1)]
    figs = {}
    if len(errs) == 2 * len(Q_CODES) * n_w:
        figs["cp_q_err_pct"] = 100 * max(errs)
    return figs, wd


def run_all():
    """Every figure above. A sub-run whose simulation fails after the whole retry ladder costs
    only its own figures, and those that need them (sr.subrun, design review R3-6)."""
    figs = {}
    figs.update(sr.subrun("pump code and match", "icp_ua_c0..c15, icp_match_pct, cp_power_uw "
                          "(and cp_q_err_pct and the model's figures, which need the current "
                          "per code)", pump_dc, default={}))
    icp = {k: figs["icp_ua_c%d" % k] * 1e-6 for k in Q_CODES if "icp_ua_c%d" % k in figs}
    if len(icp) == len(Q_CODES):
        qf, wd = sr.subrun("pump charge against width", "cp_q_err_pct and the model's pump "
                           "charge", q_width, icp, default=({}, None))
        figs.update(qf)
        if wd is not None:
            figs["q_width"] = wd
    tm = sr.subrun("pump timing", "lf_leak_pct, lf_leak_pct_rc", pump_timing)
    if tm is not None:
        figs.update(sr.subrun("filter leak", "lf_leak_pct", lf_leak, tm=tm, default={}))
        # R and C apart inside their +-20 % (design review L3): the leak again at each point
        rc_leak = [sr.subrun("filter leak, rscale %g cscale %g" % rc, "lf_leak_pct_rc", lf_leak,
                             rc=rc, tm=tm, default={}).get("lf_leak_pct") for rc in RC_APART]
        if None not in rc_leak:
            figs["lf_leak_pct_rc"] = max(rc_leak)
    figs.update(sr.subrun("filter transfer", "lf_k1*, lf_a*, lf_q_ratio (and the model's "
                          "figures, which need them)", lf_transfer_amp,
                          icp=figs.get("icp_ua_c10", 0) * 1e-6 or None, default={}))
    return figs


if __name__ == "__main__":
    leaves = [x for x in ("bias", "gm", "nonovl", "pfd", "cp", "dtlf")
              if os.path.exists(os.path.join(sr.ROOT, "spice", x + ".spice"))]
    if "--ideal" in sys.argv:   # design runs without other engineers' leaves
        leaves = ["cp", "dtlf"]
    sr.alone(run_all, "cp", notes, leaves=leaves)
