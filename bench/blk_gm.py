"""Bench of the bias and gm leaves: the loop filter's transconductor and its bias.

gm's ibgm comes from bias's ibgm; gm's inn is bias's vref and inp = vref + x. Each gm output is
held by a voltage source at its working point (vx at a buffered copy of vref, vint at vdd/2
unless a run says otherwise): the source's current is the charge the node would get. bias's
ibcp is loaded by a stand-in of the pump's input: one diode-connected nmos_lvt, l = 40n,
nfin = 24, the size of the cp leaf's diode legs together (its leg switches left out; said so
here). phr and phs are ideal stand-ins of nonovl's phases at 250 MHz: a SW phase from 0.04 ns of
each cycle for SW_W and a REF phase ending at 3.97 ns that lasts REF_W, the widths nonovl
gave in this run (set_phases, from bench/blk_pfd.py's figures: the blocks and spread benches
set them; else 1.90 and 1.47 ns, nonovl's at tt), so Gm,NEG's charge per REF window here is
the loop's (design review DR12, R3-7).

gm cancels each output's offset by correlated double sampling: in the SW phase (and in hold) it
samples each output's null onto hold capacitors. Every run starts from an operating point solved
with hold = 1, where both offset loops are closed; the clocked runs then go on through SW and REF
phases, the static runs ("quasi-static") hold phr = 1 (outputs on, the sampled corrections held)
and move the input in steps or slow ramps, with no clock edge.

Every deck starts from its own operating point, with first guesses (.nodeset) from smaller
decks of the same frames in this run (gm_op, gm_op_sN: see the comment above _op_cache).

Runs (every figure below is measured in this run):
  window  clocked: x = 0, -20 mV, +20 mV, then -0.1, +0.1, -0.3, +0.3 V, two cycles each, the
          second measured: the charge each output delivers over that whole cycle (edges, kicks
          and the gaps included) over the REF window (phr's high time at vdd/2) gives gmneg_us,
          gmint_us, the windowed I-V iv_win (charge per REF phase / window, at those inputs),
          the zero-input charges (ineg_os_dyn_ua, iint_os_dyn_ua) and spe_ps; gm's supply
          current averaged over the clocked cycles gives gm_power_uw.
  dc      quasi-static, three copies of bias + gm at the corner's supply and at both ends of
          the rating (0.665 and 0.735 V, same process and temperature): x ramped -0.3 -> +0.3 V
          in 30 ns and back, the two ramps averaged (their displacement currents cancel): the
          I-V 'iv' for the loop model (design review DR16), gmneg_dc_us, gmint_dc_us,
          gm_lin_pct (+-50 mV), the static offsets; the levels, ibcp and bias power at the
          operating point; gm_rep_ratio = ibcp / (Gm,NEG x (vhi - vlo)) at the three supplies
          (design review DR4).
  range   quasi-static, one bias and nine gm copies with vint held at 0.15, 0.20, ..., 0.55 V
          (and vx at vref -0.1, -0.05, 0, +0.05, +0.1 V on the first five): each copy's offset
          loop converges at its own levels, then x = -20 mV and +20 mV: Gm,INT against vint and
          Gm,NEG against vx (design review L9): gmint_min_rel and gmint_max_rel over vint =
          0.15 to 0.55 V (the whole span the band search can leave), gmneg_min_rel and
          gmneg_max_rel over vx = vref -+ 0.1 V, each over its value at vdd/2 (vref for vx).
  vint    clocked, one bias and five gm copies with vint held at 0.15, 0.25, ..., 0.55 V, x = 0:
          the nominal circuit's static phase error against vint (spe_vint_max_ps).
  seeds   (seeds_run: the spread bench's, bench/spread.py, not measure()'s; the blocks
          bench no longer runs it) 16 fixed seeds (random.Random(seed), seed = 1..16), every
          device of bias and of gm given a delvtrand drawn with sigma 10 mV (the kit has no
          mismatch model), the bias drawn first as in earlier versions of this bench. The gm copies run clocked at the
          corner's supply and at both ends, in decks of 8 copies, each deck fed by its own
          nominal bias (its ibgm copied into each copy by ideal current-controlled sources,
          its vref common to the deck's copies): zero-input
          charges in the second REF phase, then a quasi-static +20 mV step for each seed's Gm.
          The mismatched biases run alone (one DC point, gm's diode as ibgm's load): each
          seed's ibcp / (vhi - vlo) gives the replica's spread (ibcp_sigma_pct), and over the
          same seed's Gm,NEG from the gm run the spread of gm_rep_ratio (gm_rep_sigma_pct; the
          gm copies there run on the nominal bias, so a core offset, common to both on a real
          die, is counted in ibcp only).

The static phase error is the formula of the second review of the plan, case 3:
spe = Q_NEG(x0) / Icp, where x0 is the input at which outint's charge per cycle is zero (vint
stops there) and Q_NEG(x0) = Q_NEG(0) + Gm,NEG T_REF x0 the charge outneg takes per cycle; it
equals (T/2) I_neg(x0) / Icp. Icp = 39 uA (the plan's pump current, taken as given, not
simulated here); the blocks and spread benches rescale it to the pump current the loop uses
(spread.py also to each die's own). For the seeds, each seed's Gm ratio comes from its
quasi-static step times the nominal ratio of windowed to quasi-static Gm of the window and dc
runs at the corner's supply (taken as the same for every seed; not checked seed by seed).
"""
import os
import random
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

ICP = 39e-6        # A, pump current at the nominal code (formula input, not simulated)
SIGMA_VT = 0.010   # V, threshold mismatch per device
SEEDS = range(1, 17)
STEP = 0.020       # V, input step of the Gm runs
PER = 4e-9         # s, reference period
VDD_ENDS = (0.665, 0.735)   # V, the rating's supply ends
VINT_RANGE = [0.15 + 0.05 * k for k in range(9)]   # V, vint held at these in the range run
VX_OFFS = (-0.1, -0.05, 0.0, 0.05, 0.1)              # V, vx - vref in the range run
IV_X = (-0.3, -0.1, -STEP, 0.0, STEP, 0.1, 0.3)      # V, inputs of the windowed I-V
# Integration: trap (house rule) with ngspice's xmu = 0.45, a slight damping of the trapezoidal
# rule: undamped, the window switches' logic nodes ring step to step after each clock edge and
# the ringing biased the sampled output currents by about 0.5 uA in a design run.
# Solver: Sparse 1.3, not the KLU the run helper sets elsewhere: with KLU gm_dc took 22389
# Newton iterations and 104 rejected time points against Sparse's 969 and none (96 s against
# 6 s of CPU, a design run at tt at commit a1f2db0); the windows' ideal-switch conductances
# (ron 100, roff 1e15) leave a matrix that KLU's pivoting handles worse.
TRAN_OPT = ".option method=trap xmu=0.45 sparse"
SEED_TRAN = ".tran 20p %g 0 80p"
# The seeds' gm copies of one supply run in decks of 8, each on its own nominal frame (bias,
# loads, sources as before). Measured in design runs (ngspice 45, Sparse 1.3): with 16 copies
# in one deck direct Newton needed 359 iterations at ff and did not converge in 400 at
# 0.665 V of the point 0.68 V, 90 C, R x 1.1, C x 0.9 (dynamic gmin stepping: 56 s), though
# every copy's own operating point was its first guess; each half of those decks converged
# in 5 to 9. The two halves' transients also took 16 to 19 s of CPU against 21 s for the
# whole deck (its 0.68 V deck; 282 time points either way, about 3.1 against 3.2 iterations
# a point). With 8 copies on a frame's vref instead of 16 the seeds' figures moved by 0.26 %
# at most (gmint_sigma_pct; spe_max_ps 0.2 %) at tt, ss, ff and that point.
SEED_GROUP = 8


# the phases' widths at vdd/2 (s): nonovl's of this run where a bench set them (set_phases)
REF_W = 1.90e-9
SW_W = 1.47e-9


def set_phases(phr_ns, phs_ns):
    """The ideal phases' widths from nonovl's measured phr_ns and phs_ns (bench/blk_pfd.py);
    a missing one leaves its default."""
    global REF_W, SW_W
    if phr_ns:
        REF_W = phr_ns * 1e-9
    if phs_ns:
        SW_W = phs_ns * 1e-9


def _clocks(vd, t_hold=0.5e-9):
    """hold high to t_hold (the operating point is solved with both offset loops closed), then
    the ideal phases: SW from 0.04 ns for SW_W, REF from 3.97 ns - REF_W to 3.97 ns of each 4 ns
    cycle (at vdd/2, 20 ps edges)."""
    t = ("vhold hold 0 PWL(0 {vd} {th} {vd} {th2} 0)\n"
         "vphr phr 0 PULSE(0 {vd} {tr} 20p 20p {wr} 4n)\n"
         "vphs phs 0 PULSE(0 {vd} 30p 20p 20p {ws} 4n)\n").format(
             vd=vd, th=t_hold, th2=t_hold + 20e-12, tr=3.96e-9 - REF_W, wr=REF_W - 20e-12,
             ws=SW_W - 20e-12)
    return t


def _static_clocks(vd, t_on=0.5e-9):
    """hold to t_on, then the REF state for good: phr = 1, phs = 0 (the sampled corrections held)."""
    return ("vhold hold 0 PWL(0 {vd} {t} {vd} {t2} 0)\nvphr phr 0 PWL(0 0 {t} 0 {t2} {vd})\n"
            "vphs phs 0 0\n").format(vd=vd, t=t_on, t2=t_on + 20e-12)


def _cp_load(node, tag=""):
    """The pump input's stand-in on ibcp (cp's diode legs as one device), with an ammeter."""
    return "vcp{t} {n} cpd{t} 0\nNcp{t} cpd{t} cpd{t} 0 0 nmos_lvt l=40n nfin=24\n".format(t=tag, n=node)


def _pwl(points):
    return "PWL(" + " ".join("%.6g %.6g" % p for p in points) + ")"


# ---- first guesses for the operating points (.nodeset)
# Every deck of this bench starts from an operating point in hold (hold = 1, phr = phs = 0,
# x = 0). From ngspice's own start direct Newton failed in all of them and dynamic gmin
# stepping found the point: at ff (commit accd450, run alone) 3887 of gm_seeds_c's 4806
# iterations (69 of 94 s of CPU), 602 of 602 in bias_seeds, 620 of 856 in gm_range. So each
# deck gets .nodeset first guesses from smaller decks of this run, at this point of the
# rating, built of the same frames (the same sources, bias, loads and net names): gm_op, the
# nominal bias with one nominal gm copy at each supply of the seed decks, then gm_op_sN, seed
# N's mismatched gm copies at those supplies and its mismatched bias, started from gm_op's
# point. Measured in design runs at ff: from the nominal point Newton converged in 7 to 9
# iterations for 15 of the 16 seeds' gm copies, not for seed 5 (any copy that does not
# converge sends a whole deck to gmin stepping, hence one deck a seed); from each seed's own
# point the 16-copy deck converged in 5 iterations with the guesses written to 10 digits and
# fell to gmin stepping with 6 digits. A .nodeset only sets where Newton starts: the
# operating point is each deck's own, solved to ngspice's tolerances as before. A guessed deck
# whose operating point still fails goes down spicerun's ladder and is then run again without
# the guesses (_run_guessed).
_op_cache = {}


def _op_key(*extra):
    return (os.environ["SIGNOFF_DIR"], sr.at.lines(), sr.vdd()) + extra


def _print_all(name, body):
    """{net: volts} of an operating point (print all), {} if it fails."""
    try:
        m, _ = sr.run(name, body + "\n.option sparse\n.op", extra_ctl="print all")   # as TRAN_OPT
    except sr.SimError:
        return {}
    return {k: x for k, x in m.items() if x is not None}


def _strip(vals, prefix):
    """The nets of one instance (prefix 'xbc.'), named inside it."""
    return {k[len(prefix):]: x for k, x in vals.items() if k.startswith(prefix)}


def _supplies_all(vd):
    return [("c", vd)] + [(s, v) for s, v in (("l", VDD_ENDS[0]), ("h", VDD_ENDS[1])) if abs(v - vd) > 1e-6]


def _nominal_op():
    """{supply: {net: V}}: the nominal bias (the seed decks' frame) and one nominal gm copy at
    vint = v/2 at each supply of the seed decks (tags c, l, h as there; copies g<tag>0), at
    t = 0 of the clocks (hold). A supply whose point failed is left out."""
    vd = sr.vdd()
    key = _op_key("nominal")
    if key not in _op_cache:
        src, _, _ = _seed_clocks(vd)
        body = list(src)
        for tag, v in _supplies_all(vd):
            body += [_seed_frame(tag, v, vd), _seed_gm(tag, v, "g%s0" % tag, "gm")]
        vals = _print_all("gm_op", "\n".join(body))
        out = {}
        for tag, v in _supplies_all(vd):
            d = dict(bias=_strip(vals, "xb%s." % tag), gm=_strip(vals, "xg%s0." % tag))
            d.update((n, vals.get(n + tag)) for n in ("vref", "vlo", "vmid", "vhi", "ibgm", "ibcp", "cpd"))
            if d["bias"] and d["gm"] and all(d[n] is not None for n in d):
                out[v] = d
        _op_cache[key] = out
    return _op_cache[key]


def _nom_at(v):
    """The nominal point at supply v (None if not solved)."""
    for vv, d in _nominal_op().items():
        if abs(vv - v) < 1e-6:
            return d
    return None


def _frame_guess(v, bias, tag="", ibgm_nets=()):
    """(prefix, {net: V}) pairs of one bias at supply v: its instance (bias, e.g. 'xbc') and
    its top nets named with tag; ibgm_nets: the other nets at ibgm's level (a diode load or a
    gm copy's ibgm port)."""
    d = _nom_at(v)
    if d is None:
        return []
    top = {n + tag: d[n] for n in ("vref", "vlo", "vmid", "vhi", "ibgm", "ibcp", "cpd")}
    top.update((n, d["ibgm"]) for n in ibgm_nets)
    return [(bias + ".", d["bias"]), ("", top)]


def _gm_guess(v, inst):
    """(prefix, {net: V}) of one gm instance at supply v from the nominal copy at vint = v/2."""
    d = _nom_at(v)
    return [] if d is None else [(inst + ".", d["gm"])]


def _seed_ops(path):
    """{seed: {net: V}}: each seed's gm copies on the seed decks' frames at every supply, and its
    mismatched bias as bias_seeds runs it, one deck a seed (nets named as in those decks),
    started from the nominal points; {} for a seed whose deck failed."""
    vd = sr.vdd()
    key = _op_key("seeds", path)
    if key in _op_cache:
        return _op_cache[key]
    out = {}
    src, _, _ = _seed_clocks(vd)
    for s in SEEDS:
        body = [".include %s" % path] + src
        guess = []
        for tag, v in _supplies_all(vd):
            n = "g%s%d" % (tag, s)
            body += [_seed_frame(tag, v, vd), _seed_gm(tag, v, n, "gm_s%d" % s)]
            guess += _frame_guess(v, "xb" + tag, tag, ("ibgml" + tag, "ig" + n)) + _gm_guess(v, "x" + n)
        body += ["vdd vdd 0 %g\nvpd pd 0 0" % vd, _bias_seed(s)]
        d = _nom_at(vd)
        if d is not None:
            guess.append(("", {"%s%d" % (a, s): d[b] for a, b in (
                ("vr", "vref"), ("vl", "vlo"), ("vm", "vmid"), ("vh", "vhi"), ("ig", "ibgm"),
                ("ic", "ibcp"), ("cpd", "cpd"))}))
            guess.append(("xb%d." % s, d["bias"]))
        out[s] = _print_all("gm_op_s%d" % s, _nodeset(guess) + "\n".join(body))
    _op_cache[key] = out
    return out


def _nodeset(pairs):
    """.nodeset lines of (instance prefix, {net: V}) pairs."""
    items = ["v(%s%s)=%.10g" % (p, k, x) for p, vals in pairs for k, x in sorted(vals.items())]
    return "".join(".nodeset %s\n" % " ".join(items[i:i + 8]) for i in range(0, len(items), 8))


def _run_guessed(name, body, guess, **kw):
    """sr.run with the first guesses. Where the operating point fails, the retry ladder's
    operating-point rungs run the deck without them too (bench/spicerun.py, OP_RETRY), so a
    second ladder without them (as before design review R3-6) would only repeat those rungs."""
    return sr.run(name, guess + body, **kw)


def window_run():
    """Gm,NEG and Gm,INT from the charge per cycle, the windowed I-V, zero-input charges."""
    vd = sr.vdd()
    n_cyc = 2 * len(IV_X) + 1
    # x per cycle: cycle 0 at 0 (the loops settle from the operating point), then IV_X in the
    # order 0, -S, +S, -0.1, +0.1, -0.3, +0.3, two cycles each; x changes mid-SW (input tied)
    order = [0.0, -STEP, STEP, -0.1, 0.1, -0.3, 0.3]
    xs = [0.0] + [x for x in order for _ in range(2)]
    pts = [(0.0, 0.0)]
    for k in range(1, n_cyc):
        t = k * PER + 1.0e-9
        pts += [(t, xs[k - 1]), (t + 20e-12, xs[k])]
    stop = n_cyc * PER + 0.5e-9
    body = ("vdd vdd 0 {vd}\nvddg vddg 0 {vd}\nvpd pd 0 0\n".format(vd=vd) + _clocks(vd) +
            "vneg neg 0 {h}\nvint int 0 {h}\n".format(h=vd / 2) + _cp_load("ibcp") +
            "vxs xs 0 %s\nEinp inp vref xs 0 1\n" % _pwl(pts) +
            "Xb vdd 0 pd vref vlo vmid vhi ibgm ibcp bias\n"
            "X1 vddg 0 inp vref phr phs hold ibgm neg int gm\n" + TRAN_OPT +
            "\n.tran 10p %g 0 20p\n" % stop)
    meas = []
    for k in range(n_cyc):
        meas.append(".meas tran qneg%d integ i(vneg) from=%g to=%g" % (k, k * PER + 1e-9, k * PER + 5e-9))
        meas.append(".meas tran qint%d integ i(vint) from=%g to=%g" % (k, k * PER + 1e-9, k * PER + 5e-9))
    meas.append(".meas tran idd avg i(vddg) from=%g to=%g" % (PER + 1e-9, stop - 0.5e-9))
    # the REF window measured on phr itself (its third high phase)
    meas.append(".meas tran tw trig v(phr) val=%g rise=3 targ v(phr) val=%g fall=3" % (vd / 2, vd / 2))
    guess = _frame_guess(vd, "xb") + _gm_guess(vd, "x1")
    m, _ = _run_guessed("gm_window", body + "\n".join(meas), _nodeset(guess), stop=stop)
    need = ["qneg%d" % k for k in range(n_cyc)] + ["qint%d" % k for k in range(n_cyc)] + ["tw", "idd"]
    if any(m.get(k) is None for k in need):
        return {}
    tw = m["tw"]
    # ngspice's i(v) flows into the source's + terminal: gm sinking from neg makes i(vneg) < 0,
    # gm sourcing into int makes i(vint) > 0
    qn, qi = {}, {}
    for j, x in enumerate(order):
        k = 2 + 2 * j          # the second cycle at this input
        qn[x], qi[x] = -m["qneg%d" % k], m["qint%d" % k]
    gn = (qn[STEP] - qn[-STEP]) / (2 * STEP * tw)
    gi = (qi[STEP] - qi[-STEP]) / (2 * STEP * tw)
    f = dict(gmneg_us=gn * 1e6, gmint_us=gi * 1e6,
             ineg_os_dyn_ua=qn[0.0] / tw * 1e6, iint_os_dyn_ua=qi[0.0] / tw * 1e6,
             ref_window_ns=tw * 1e9, gm_power_uw=-m["idd"] * vd * 1e6)
    # static phase error of the nominal circuit, windowed charges
    x0 = -qi[0.0] / (gi * tw)
    f["spe_ps"] = (qn[0.0] + gn * tw * x0) / ICP * 1e12
    f["iv_win"] = dict(vin=list(IV_X), ineg=[qn[x] / tw for x in IV_X], iint=[qi[x] / tw for x in IV_X],
                       note="charge per REF phase over the window width (A), second cycle at each input")
    return f


def _lin_pct(x, y, span=0.05):
    sel = np.abs(x) <= span + 1e-9
    a, b = np.polyfit(x[sel], y[sel], 1)
    dev = np.max(np.abs(y[sel] - (a * x[sel] + b)))
    return 100 * dev / abs(a * span)


def dc_run():
    """Quasi-static I-V, Gm, linearity, static offsets, levels, powers, gm_rep_ratio at three supplies."""
    vd = sr.vdd()
    supplies = [("c", vd), ("l", VDD_ENDS[0]), ("h", VDD_ENDS[1])]
    t0, tr = 1.5e-9, 30e-9
    pts = [(0, 0), (t0 - 0.5e-9, 0), (t0, -0.3), (t0 + tr, 0.3), (t0 + 2 * tr, -0.3)]
    stop = t0 + 2 * tr
    body = [_static_clocks(vd, 0.5e-9), "vxs xs 0 %s" % _pwl(pts)]
    vec = ["v(xs)"]
    guess = []
    for s, v in supplies:
        guess += _frame_guess(v, "xb" + s, s, ("ibgmg" + s,)) + _gm_guess(v, "x" + s)
        # each copy's logic levels follow its own supply
        body.append(("vdd{s} vdd{s} 0 {v}\nvddg{s} vddg{s} 0 {v}\nvpd{s} pd{s} 0 0\n"
                     "Ehold{s} hold{s} 0 hold 0 {r}\nEphr{s} phr{s} 0 phr 0 {r}\nEphs{s} phs{s} 0 phs 0 {r}\n"
                     "Evx{s} vx{s} 0 vref{s} 0 1\nvneg{s} neg{s} vx{s} 0\nvint{s} int{s} 0 {h}").format(s=s, v=v, h=v / 2, r=v / vd))
        body.append(_cp_load("ibcp" + s, s))
        body.append("Einp{s} inp{s} vref{s} xs 0 1".format(s=s))
        body.append("Xb{s} vdd{s} 0 pd{s} vref{s} vlo{s} vmid{s} vhi{s} ibgm{s} ibcp{s} bias".format(s=s))
        body.append("vib{s} ibgm{s} ibgmg{s} 0".format(s=s))
        body.append("X{s} vddg{s} 0 inp{s} vref{s} phr{s} phs{s} hold{s} ibgmg{s} neg{s} int{s} gm".format(s=s))
        vec += ["i(vneg%s)" % s, "i(vint%s)" % s, "i(vdd%s)" % s, "i(vcp%s)" % s,
                "v(vref%s)" % s, "v(vlo%s)" % s, "v(vmid%s)" % s, "v(vhi%s)" % s, "i(vib%s)" % s]
    body.append(TRAN_OPT)
    body.append(".tran 20p %g 0 200p" % stop)
    _, d = _run_guessed("gm_dc", "\n".join(body), _nodeset(guess), stop=stop, vectors=vec)
    t = d["time"]
    op = np.argmin(np.abs(t - 0.4e-9))         # the operating point (hold)
    up = (t >= t0) & (t <= t0 + tr)
    dn = (t >= t0 + tr) & (t <= t0 + 2 * tr)
    grid = np.round(np.arange(-0.3, 0.3 + 1e-9, 0.005), 4)
    f = {}
    for s, v in supplies:
        def avg(vec):
            a = np.interp(grid, d["v(xs)"][up], vec[up])
            o = np.argsort(d["v(xs)"][dn])
            b = np.interp(grid, d["v(xs)"][dn][o], vec[dn][o])
            return 0.5 * (a + b)
        ineg = avg(-d["i(vneg%s)" % s])        # sunk from vx
        iint = avg(d["i(vint%s)" % s])         # sourced into vint
        sel = np.abs(grid) <= STEP + 1e-9
        gneg = np.polyfit(grid[sel], ineg[sel], 1)[0]
        gint = np.polyfit(grid[sel], iint[sel], 1)[0]
        vlo, vhi = d["v(vlo%s)" % s][op], d["v(vhi%s)" % s][op]
        ibcp = d["i(vcp%s)" % s][op]
        rep = ibcp / (gneg * (vhi - vlo))
        if s == "c":
            z = np.argmin(np.abs(grid))
            f["gmneg_dc_us"] = gneg * 1e6
            f["gmint_dc_us"] = gint * 1e6
            f["gm_lin_pct"] = max(_lin_pct(grid, ineg), _lin_pct(grid, iint))
            w = np.abs(grid - 0.1) < 1e-6
            wm = np.abs(grid + 0.1) < 1e-6
            f["gm_use_pct"] = 100 * min(abs(ineg[w][0] - ineg[wm][0]) / (abs(gneg) * 0.2),
                                        abs(iint[w][0] - iint[wm][0]) / (abs(gint) * 0.2))
            # the static offsets are a few nA of a held correction, resolved only to ngspice's
            # tolerance on the operating point that sets it: at ss (design runs of this deck) the
            # gmin-stepped point of commit accd450 gave 0.01375 uA and 0.197 mV, the first
            # guesses' point 0.01343 uA and 0.250 mV, and both gave 0.01410 uA and 0.291 mV
            # with reltol = 1e-5 (not used here): about +-5 % and +-0.1 mV of resolution at ss
            f["ineg_os_ua"] = ineg[z] * 1e6
            f["vint_os_mv"] = -iint[z] / gint * 1e3
            f["vref_v"] = d["v(vref%s)" % s][op]
            f["vlo_v"], f["vmid_v"], f["vhi_v"] = vlo, d["v(vmid%s)" % s][op], vhi
            f["ibcp_ua"] = ibcp * 1e6
            f["bias_power_uw"] = -d["i(vdd%s)" % s][op] * v * 1e6
            f["ibgm_ua"] = d["i(vib%s)" % s][op] * 1e6
            f["gm_rep_ratio"] = rep
            f["icp_reff_unit_v"] = ibcp * 2 / gneg
            f["iv"] = dict(vin=[float(x) for x in grid], ineg=[float(y) for y in ineg],
                           iint=[float(y) for y in iint],
                           note="quasi-static (phr = 1, sampled corrections held), vx at vref, vint at vdd/2")
        else:
            f["gm_rep_ratio_%s" % ("lo" if s == "l" else "hi")] = rep
            f["gmneg_dc_%s_us" % ("lo" if s == "l" else "hi")] = gneg * 1e6
    return f


def range_run():
    """Gm,INT against vint (0.15..0.55 V) and Gm,NEG against vx (vref -+ 0.1 V), quasi-static."""
    vd = sr.vdd()
    n = len(VINT_RANGE)
    t1, t2, stop = 1.5e-9, 3.0e-9, 4.5e-9
    pts = [(0, 0), (t1, 0), (t1 + 20e-12, -STEP), (t2, -STEP), (t2 + 20e-12, STEP)]
    body = ["vdd vdd 0 %g\nvddr vddr 0 %g\nvpd pd 0 0" % (vd, vd), _static_clocks(vd),
            "vxs xs 0 %s" % _pwl(pts), "Einp inp vref xs 0 1", _cp_load("ibcp"),
            "Xb vddr 0 pd vref vlo vmid vhi ibgm ibcp bias",
            # the bias's own ibgm ends in gm copy 0; the others get ideal copies of that current
            "vib ibgm ibgm0 0", "Evx vx 0 vref 0 1"]
    body += ["F%d vdd ibgm%d vib 1" % (k, k) for k in range(1, n)]
    vec = []
    for k, vi in enumerate(VINT_RANGE):
        off = VX_OFFS[k] if k < len(VX_OFFS) else 0.0
        body.append("vn{k} n{k} vx {o}\nvi{k} i{k} 0 {v}".format(k=k, o=off, v=vi))
        body.append("X{k} vdd 0 inp vref phr phs hold ibgm{k} n{k} i{k} gm".format(k=k))
        vec += ["i(vn%d)" % k, "i(vi%d)" % k]
    body.append(TRAN_OPT)
    body.append(".tran 20p %g 0 100p" % stop)
    # first guesses: every copy from the nominal one at vint = vdd/2, vx = vref
    guess = _frame_guess(vd, "xb", "", ["ibgm%d" % k for k in range(n)])
    for k in range(n):
        guess += _gm_guess(vd, "x%d" % k)
    _, d = _run_guessed("gm_range", "\n".join(body), _nodeset(guess), stop=stop, vectors=vec)
    t = d["time"]
    a, b = np.argmin(np.abs(t - (t2 - 0.05e-9))), np.argmin(np.abs(t - (stop - 0.05e-9)))
    gint = np.array([(d["i(vi%d)" % k][b] - d["i(vi%d)" % k][a]) / (2 * STEP) for k in range(n)])
    gneg = np.array([-(d["i(vn%d)" % k][b] - d["i(vn%d)" % k][a]) / (2 * STEP) for k in range(len(VX_OFFS))])
    mid_i = np.interp(vd / 2, VINT_RANGE, gint)
    mid_n = gneg[VX_OFFS.index(0.0)]
    ri, rn = gint / mid_i, gneg / mid_n
    return dict(gmint_min_rel=float(ri.min()), gmint_max_rel=float(ri.max()),
                gmneg_min_rel=float(rn.min()), gmneg_max_rel=float(rn.max()),
                gmint_range_pct=100 * float(np.max(np.abs(ri - 1))),
                gmneg_range_pct=100 * float(np.max(np.abs(rn - 1))),
                gmint_vs_vint=dict(vint=VINT_RANGE, rel=[float(x) for x in ri]),
                gmneg_vs_vx=dict(vx_minus_vref=list(VX_OFFS), rel=[float(x) for x in rn]))


def _subckt(text, name):
    m = re.search(r"^\.subckt\s+%s\b.*?^\.ends\b[^\n]*" % name, text, re.M | re.S | re.I)
    if not m:
        raise sr.SimError("leaf %s not in the netlist" % name)
    return m.group(0)


def _variant(block, name, suffix, rng):
    """The leaf with its subckt renamed and a delvtrand on every device (N lines)."""
    out = []
    for line in block.splitlines():
        if re.match(r"^\.subckt\s", line, re.I):
            line = re.sub(r"^(\.subckt\s+)%s\b" % name, r"\g<1>%s_%s" % (name, suffix), line, flags=re.I)
        elif re.match(r"^\.ends", line, re.I):
            line = ".ends %s_%s" % (name, suffix)
        elif re.match(r"^N", line):
            code = line.split("$")[0].rstrip()
            line = "%s delvtrand=%.6f" % (code, rng.gauss(0.0, SIGMA_VT))
        out.append(line)
    return "\n".join(out)


def _seed_variants():
    """Text of the 16 seeds' bias and gm variants (bias drawn first from each seed's generator)."""
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    bias_t, gm_t = _subckt(text, "bias"), _subckt(text, "gm")
    var = []
    for s in SEEDS:
        rng = random.Random(s)
        var.append(_variant(bias_t, "bias", "s%d" % s, rng))
        var.append(_variant(gm_t, "gm", "s%d" % s, rng))
    path = os.path.join(os.environ["SIGNOFF_DIR"], "gm_seed_variants.spice")
    open(path, "w").write("* bias and gm with delvtrand, sigma 10 mV, seeds 1..16\n" + "\n\n".join(var) + "\n")
    return path


def _bias_seed(s):
    """Seed s's mismatched bias alone on the supply vdd and pd (no clock in bias: one DC point),
    gm's ibgm diode NMB standing in as ibgm's load, the pump's stand-in on ibcp."""
    return "\n".join(["Xb%d vdd 0 pd vr%d vl%d vm%d vh%d ig%d ic%d bias_s%d" % ((s,) * 8),
                      "Nl%d ig%d ig%d 0 0 nmos_lvt l=100n nfin=5" % (s, s, s),
                      _cp_load("ic%d" % s, str(s)).strip()])


def _seed_nets(vals, prefixes, nets=()):
    """The nets of vals under the instance prefixes, and the nets named."""
    return {k: x for k, x in vals.items() if k.startswith(prefixes) or k in nets}


def _seed_clocks(vd):
    """Clocked through two SW and REF phases and a third SW phase, then the REF state held (the
    sampled corrections held): x = 0, then +STEP. Returns (sources, t_step, stop)."""
    t_stat = 2 * PER + 3.96e-9 - REF_W
    t_step, stop = t_stat + 1.0e-9, t_stat + 2.5e-9
    e = 20e-12
    phr, phs = [(0, 0)], [(0, 0)]
    for k in range(2):
        a0 = k * PER + 3.96e-9 - REF_W
        phr += [(a0, 0), (a0 + e, vd), (a0 + REF_W, vd), (a0 + REF_W + e, 0)]
    phr += [(t_stat, 0), (t_stat + e, vd)]
    for k in range(3):
        a0 = k * PER + 0.03e-9
        phs += [(a0, 0), (a0 + e, vd), (a0 + SW_W, vd), (a0 + SW_W + e, 0)]
    src = ["vhold hold 0 PWL(0 {vd} 0.5n {vd} 0.52n 0)".format(vd=vd),
           "vphr phr 0 %s" % _pwl(phr), "vphs phs 0 %s" % _pwl(phs),
           "vxs xs 0 PWL(0 0 {a} 0 {b} {s})".format(a=t_step, b=t_step + e, s=STEP)]
    return src, t_step, stop


def _seed_frame(tag, v, vd):
    """One supply's nominal bias, its ibgm load (gm's diode NMB) and the common nodes of the
    seeds' gm copies: logic levels scaled to this supply, vx a buffered copy of vref."""
    r = v / vd
    return ("vdd{t} vdd{t} 0 {v}\nvpd{t} pd{t} 0 0\n"
            "Eh{t} hold{t} 0 hold 0 {r}\nEr{t} phr{t} 0 phr 0 {r}\nEs{t} phs{t} 0 phs 0 {r}\n"
            "{cp}Xb{t} vdd{t} 0 pd{t} vref{t} vlo{t} vmid{t} vhi{t} ibgm{t} ibcp{t} bias\n"
            "vib{t} ibgm{t} ibgml{t} 0\nNl{t} ibgml{t} ibgml{t} 0 0 nmos_lvt l=100n nfin=5\n"
            "Evx{t} vx{t} 0 vref{t} 0 1\nEp{t} inp{t} vref{t} xs 0 1\n").format(
                t=tag, v=v, r=r, cp=_cp_load("ibcp" + tag, tag))


def _seed_gm(tag, v, name, cell, vint=None):
    """A gm copy of this supply, ibgm an ideal copy of the bias's, outputs held at vx and at vint
    (default vdd/2)."""
    return ("F{n} vdd{t} ig{n} vib{t} 1\nvn{n} n{n} vx{t} 0\nvi{n} i{n} 0 {h}\n"
            "X{n} vdd{t} 0 inp{t} vref{t} phr{t} phs{t} hold{t} ig{n} n{n} i{n} {c}\n").format(
                n=name, t=tag, h=v / 2 if vint is None else vint, c=cell)


def seeds_run(ratio_win):
    """Static phase error and Gm spread over the 16 seeds at three supplies; the replica's spread.

    ratio_win: nominal (windowed / quasi-static) Gm,NEG over the same for Gm,INT at this corner's
    supply, from the window and dc runs of this bench run."""
    vd = sr.vdd()
    path = _seed_variants()
    supplies = [("c", vd)] + [(s, v) for s, v in (("l", VDD_ENDS[0]), ("h", VDD_ENDS[1])) if abs(v - vd) > 1e-6]
    src, t_step, stop = _seed_clocks(vd)
    f = {}
    gn_seeds = None
    ops = _seed_ops(path)
    seeds = list(SEEDS)
    for tag, v in supplies:
        m = {}
        for g0 in range(0, len(seeds), SEED_GROUP):
            group = seeds[g0:g0 + SEED_GROUP]
            body = [".include %s" % path] + src + [_seed_frame(tag, v, vd)]
            guess = _frame_guess(v, "xb" + tag, tag, ("ibgml" + tag,))
            guess += [("", _seed_nets(ops.get(s, {}), ("xg%s%d." % (tag, s),), ("igg%s%d" % (tag, s),)))
                      for s in group]
            cur = []
            for s in group:
                body.append(_seed_gm(tag, v, "g%s%d" % (tag, s), "gm_s%d" % s))
                cur += ["i(vng%s%d)" % (tag, s), "i(vig%s%d)" % (tag, s)]
            body.append(TRAN_OPT)
            body.append(SEED_TRAN % stop)
            for name in cur:
                key = re.sub(r"[()]", "_", name)
                body.append(".meas tran q2{k} integ {n} from=5n to=9n".format(k=key, n=name))
                body.append(".meas tran q1{k} integ {n} from=1n to=5n".format(k=key, n=name))
                body.append(".meas tran s0{k} find {n} at={t}".format(k=key, n=name, t=t_step - 0.05e-9))
                body.append(".meas tran s1{k} find {n} at={t}".format(k=key, n=name, t=stop - 0.05e-9))
            mg, _ = _run_guessed("gm_seeds_%s_%d" % (tag, group[0]), "\n".join(body), _nodeset(guess),
                                 stop=stop)
            m.update(mg)

        def get(kind, name):
            return m.get((kind + re.sub(r"[()]", "_", name)).lower())

        spe, gn_all, gi_all, conv = [], [], [], []
        for s in SEEDS:
            nn, ii = "i(vng%s%d)" % (tag, s), "i(vig%s%d)" % (tag, s)
            vals = [get(k, x) for k in ("q2", "q1", "s0", "s1") for x in (nn, ii)]
            if any(x is None for x in vals):
                continue
            qn, qi = -get("q2", nn), get("q2", ii)
            gn = -(get("s1", nn) - get("s0", nn)) / STEP
            gi = (get("s1", ii) - get("s0", ii)) / STEP
            if gi <= 0 or gn <= 0:
                continue   # a seed whose output does not respond gives no figure
            # x0 where outint's charge is zero; outneg's charge there (T_REF cancels out)
            spe.append((qn - ratio_win * gn / gi * qi) / ICP * 1e12)
            gn_all.append(gn)
            gi_all.append(gi)
            conv.append(abs(qi - get("q1", ii)))
        if len(spe) < len(SEEDS):
            continue       # every seed must give a figure, else none is printed
        a = np.abs(np.array(spe))
        key = {"c": "", "l": "_lo", "h": "_hi"}[tag]
        f["spe_max%s_ps" % key] = float(a.max())
        if tag == "c":
            # each seed's own, signed (the spread bench gives a die's model its offset)
            f["spe_seeds_ps"] = [float(x) for x in spe]
            f["spe_sigma_ps"] = float(np.std(spe))
            f["gmneg_sigma_pct"] = float(100 * np.std(gn_all) / np.mean(gn_all))
            f["gmint_sigma_pct"] = float(100 * np.std(gi_all) / np.mean(gi_all))
            # settling of the offset loops from the operating point: change of outint's
            # zero-input charge from the first to the second REF phase, worst seed (aC)
            f["seed_qint_step_ac"] = float(max(conv) * 1e18)
            gn_seeds = np.array(gn_all)
    # an end of the rating that is the corner's own supply is that same run
    for tag, v in (("l", VDD_ENDS[0]), ("h", VDD_ENDS[1])):
        key = "spe_max_%s_ps" % ("lo" if tag == "l" else "hi")
        if abs(v - vd) <= 1e-6 and "spe_max_ps" in f:
            f[key] = f["spe_max_ps"]

    # the replica: each seed's mismatched bias alone (no clock in bias: one DC point), gm's
    # ibgm diode NMB standing in as ibgm's load
    body = [".include %s" % path, "vdd vdd 0 %g\nvpd pd 0 0" % vd]
    vec = []
    guess = []
    for s in SEEDS:
        body.append(_bias_seed(s))
        vec += ["v(vh%d)" % s, "v(vl%d)" % s, "i(vcp%d)" % s]
        guess.append(("", _seed_nets(ops.get(s, {}), ("xb%d." % s,),
                                     ["%s%d" % (n, s) for n in ("vr", "vl", "vm", "vh", "ig", "ic", "cpd")])))
    body.append(".dc vpd 0 0 1")
    _, d = _run_guessed("bias_seeds", "\n".join(body), _nodeset(guess), vectors=vec)
    rep = []
    for s in SEEDS:
        vh, vl, ic = d["v(vh%d)" % s][0], d["v(vl%d)" % s][0], d["i(vcp%d)" % s][0]
        if vh <= vl or ic <= 0:
            return f
        rep.append(ic / (vh - vl))
    rep = np.array(rep)
    f["ibcp_sigma_pct"] = float(100 * np.std(rep) / np.mean(rep))
    if gn_seeds is not None:
        r = rep / gn_seeds
        f["gm_rep_sigma_pct"] = float(100 * np.std(r) / np.mean(r))
    return f


def vint_run(f):
    """Static phase error of the nominal circuit at vint = 0.15 .. 0.55 V: one bias and five gm
    copies, clocked as the seeds, x = 0, the second REF phase's charges; Gm,INT at each vint from
    the range run's quasi-static figures scaled to the window run's (f: this run's figures)."""
    vd = sr.vdd()
    levels = VINT_RANGE[::2]
    src, _, stop = _seed_clocks(vd)
    stop = 2 * PER + 2.0e-9          # the clocked part only
    body = src + [_seed_frame("c", vd, vd)]
    vec = []
    for k, vi in enumerate(levels):
        name = "v%d" % k
        body.append(_seed_gm("c", vd, name, "gm", vi))
        vec += ["i(vn%s)" % name, "i(vi%s)" % name]
    body.append(TRAN_OPT)
    body.append(SEED_TRAN % stop)
    for name in vec:
        key = re.sub(r"[()]", "_", name)
        body.append(".meas tran q{k} integ {n} from=5n to=9n".format(k=key, n=name))
    guess = _frame_guess(vd, "xbc", "c", ["ibgmlc"] + ["igv%d" % k for k in range(len(levels))])
    for k in range(len(levels)):
        guess += _gm_guess(vd, "xv%d" % k)
    m, _ = _run_guessed("gm_vint", "\n".join(body), _nodeset(guess), stop=stop)
    rel = dict(zip(f["gmint_vs_vint"]["vint"], f["gmint_vs_vint"]["rel"]))
    spe = []
    for k, vi in enumerate(levels):
        qn, qi = m.get("qi_vnv%d_" % k), m.get("qi_viv%d_" % k)
        if qn is None or qi is None:
            return {}
        gi = f["gmint_us"] * rel[vi]
        spe.append((-qn - f["gmneg_us"] / gi * qi) / ICP * 1e12)
    return dict(spe_vint_max_ps=float(np.max(np.abs(spe))),
                spe_vs_vint=dict(vint=levels, spe_ps=[float(x) for x in spe]))


def measure():
    """Every figure above. A run whose simulation fails after the whole retry ladder costs
    only its own figures, and those that need them (sr.subrun, design review R3-6)."""
    f = {}
    f.update(sr.subrun("gm window", "gmneg_us, gmint_us, spe_ps, the windowed I-V (and the "
                       "figures that need them)", window_run, default={}))
    f.update(sr.subrun("gm dc", "gmneg_dc_us, gmint_dc_us, gm_lin_pct, gm_rep_ratio*, the "
                       "I-V and the levels (and the seeds' figures, which need them)", dc_run,
                       default={}))
    f.update(sr.subrun("gm range", "gmint_min_rel, gmint_max_rel, gmneg_min_rel, gmneg_max_rel "
                       "(and spe_vint_max_ps, which needs them)", range_run, default={}))
    if f.get("gmint_us") and f.get("gmneg_us") and "gmint_vs_vint" in f:
        f.update(sr.subrun("gm vint", "spe_vint_max_ps", vint_run, f, default={}))
    # the mismatch seeds (seeds_run) are the spread bench's (bench/spread.py, design review R3-1)
    return f


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    sr.corner_env(corner, "/tmp/run_gm/" + corner, leaves=["bias", "gm"])
    t0 = time.process_time()
    figs = measure()
    for k, v in figs.items():
        if isinstance(v, (int, float)):
            print("%s = %.6g" % (k, v))
        else:
            print("# %s: %s" % (k, v))
    # ngspice runs as child processes: their CPU is counted in the children's times
    ch = os.times()
    print("cpu_s = %.1f" % (time.process_time() - t0 + ch.children_user + ch.children_system))
