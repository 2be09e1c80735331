"""Bench of the bias and gm leaves: the loop filter's transconductor and its bias.

gm's ibgm comes from bias's ibgm; gm's inn is bias's vref and inp = vref + a step.  Each gm
output is loaded by a voltage source at vdd/2, its working point (the DC figures need no
capacitor; the source's current is the charge the node would get).  bias's ibcp is loaded
by a stand-in of the pump's input: a diode-connected nmos_lvt, nfin = 4 (the cp leaf's diode
is not yet fixed; this stand-in is said so here).

Runs (every figure below is measured in this run):
  window  transient, 250 MHz phr, inp = vref - 20 mV, vref, vref + 20 mV, three cycles each;
          the charge each output delivers in its node over one settled cycle (both steering
          edges included) over the REF window (phr's high time at vdd/2) and the step gives
          gmneg_us, gmint_us; the charge at zero input gives the dynamic offsets.
  dc      inp swept over +-100 mV (phr = 1): gm_lin_pct, the DC offsets, levels, currents,
          powers and gm_rep_ratio; then each output's Gm at the ends of its output range.
  seeds   16 copies of bias + gm, each device with delvtrand drawn with sigma 10 mV from
          random.Random(seed), seed = 1..16 (the kit has no mismatch model); spe_max_ps.

The static phase error is the formula of the brief (second review of the plan, case 3):
spe = (T/2) x I_neg(x0) / Icp, where x0 is the input at which outint's current is zero (vint
stops there) and I_neg(x0) = I_neg,os + Gm,NEG x V_int,os; T/2 = 2 ns and Icp = 39 uA (the
pump's nominal code 9 to 10 current, taken as given, not simulated here).
"""
import os
import random
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

T_HALF = 2e-9      # s, half the reference period (REF phase)
ICP = 39e-6        # A, pump current at the nominal code (formula input, not simulated)
SIGMA_VT = 0.010   # V, threshold mismatch per device
SEEDS = range(1, 17)
STEP = 0.020       # V, input step of the window run


def _supplies(vd):
    return ("vdd vdd 0 {vd}\nvddg vddg 0 {vd}\nvpd pd 0 0\nvhold hold 0 0\n"
            "vneg neg 0 {h}\nvint int 0 {h}\n"
            "vcp ibcp cpd 0\nNcp cpd cpd 0 0 nmos_lvt l=20n nfin=4\n").format(vd=vd, h=vd / 2)


def window_run():
    """Gm,NEG and Gm,INT from the charge per REF window; dynamic offsets at zero input."""
    vd = sr.vdd()
    per = 4e-9
    # phr: high 2.0 ns + k 4 ns for 1.94 ns (the REF phase shortened by the non-overlap)
    body = _supplies(vd) + """
vphr phr 0 PULSE(0 {vd} 2n 20p 20p 1.94n 4n)
vxs xs 0 PWL(0 {m} 12.4n {m} 12.42n 0 24.4n 0 24.42n {p})
Einp inp vref xs 0 1
Xb vdd 0 pd vref vlo vmid vhi ibgm ibcp bias
X1 vddg 0 inp vref phr hold ibgm neg int gm
.option method=trap
.tran 20p 36.5n 0 20p
""".format(vd=vd, m=-STEP, p=STEP)
    meas = []
    for k, (t0, t1) in enumerate([(9.0e-9, 12.3e-9), (21.0e-9, 24.3e-9), (33.0e-9, 36.3e-9)]):
        meas.append(".meas tran qneg%d integ i(vneg) from=%g to=%g" % (k, t0, t1))
        meas.append(".meas tran qint%d integ i(vint) from=%g to=%g" % (k, t0, t1))
    # the REF window measured on phr itself (the third window of the first segment)
    meas.append(".meas tran tw trig v(phr) val=%g rise=3 targ v(phr) val=%g fall=3" % (vd / 2, vd / 2))
    m, _ = sr.run("gm_window", body + "\n".join(meas), stop=36.5e-9)
    need = ["qneg0", "qneg1", "qneg2", "qint0", "qint1", "qint2", "tw"]
    if any(m.get(k) is None for k in need):
        return {}
    tw = m["tw"]
    # ngspice's i(v) flows into the source's + terminal: gm sinking from neg makes i(vneg) < 0,
    # gm sourcing into int makes i(vint) > 0
    qn = [-m["qneg%d" % k] for k in range(3)]
    qi = [m["qint%d" % k] for k in range(3)]
    return dict(gmneg_us=(qn[2] - qn[0]) / (tw * 2 * STEP) * 1e6,
                gmint_us=(qi[2] - qi[0]) / (tw * 2 * STEP) * 1e6,
                ineg_os_dyn_ua=qn[1] / tw * 1e6,
                iint_os_dyn_ua=qi[1] / tw * 1e6,
                ref_window_ns=tw * 1e9)


def _lin_pct(x, y, span=0.05):
    sel = np.abs(x) <= span + 1e-9
    a, b = np.polyfit(x[sel], y[sel], 1)
    dev = np.max(np.abs(y[sel] - (a * x[sel] + b)))
    return 100 * dev / abs(a * span)


def dc_run():
    """Levels, currents, powers, linearity, DC offsets, the replica ratio, output range."""
    vd = sr.vdd()
    body = _supplies(vd) + """
vphr phr 0 {vd}
vxs xs 0 0
Einp inp vref xs 0 1
Xb vdd 0 pd vref vlo vmid vhi ibgmb ibcp bias
vib ibgmb ibgm 0
X1 vddg 0 inp vref phr hold ibgm neg int gm
.dc vxs -0.1 0.1 0.005
""".format(vd=vd)
    _, d = sr.run("gm_dc", body, vectors=["i(vneg)", "i(vint)", "i(vdd)", "i(vddg)", "i(vcp)",
                                           "v(vref)", "v(vlo)", "v(vmid)", "v(vhi)", "i(vib)"])
    x = d["time"]
    ineg = -d["i(vneg)"]           # sunk from the node
    iint = d["i(vint)"]            # sourced into the node
    z = np.argmin(np.abs(x))
    f = {}
    sel = np.abs(x) <= STEP + 1e-9
    gneg = np.polyfit(x[sel], ineg[sel], 1)[0]
    gint = np.polyfit(x[sel], iint[sel], 1)[0]
    f["gmneg_dc_us"] = gneg * 1e6
    f["gmint_dc_us"] = gint * 1e6
    f["gm_lin_pct"] = max(_lin_pct(x, ineg), _lin_pct(x, iint))
    f["gm_use_pct"] = 100 * min(abs(ineg[-1] - ineg[0]) / (abs(gneg) * 0.2),
                                abs(iint[-1] - iint[0]) / (abs(gint) * 0.2))
    f["ineg_os_ua"] = ineg[z] * 1e6
    f["vint_os_mv"] = -iint[z] / gint * 1e3
    f["vref_v"] = d["v(vref)"][z]
    f["vlo_v"] = d["v(vlo)"][z]
    f["vmid_v"] = d["v(vmid)"][z]
    f["vhi_v"] = d["v(vhi)"][z]
    f["ibcp_ua"] = d["i(vcp)"][z] * 1e6
    f["bias_power_uw"] = -d["i(vdd)"][z] * vd * 1e6
    f["gm_power_uw"] = -d["i(vddg)"][z] * vd * 1e6
    f["gm_rep_ratio"] = d["i(vcp)"][z] / (gneg * (f["vhi_v"] - f["vlo_v"]))
    f["icp_reff_unit_v"] = d["i(vcp)"][z] * 2 / gneg
    o = np.argsort(iint)
    x0 = np.interp(0.0, iint[o], x[o])
    f["spe_ps"] = T_HALF * np.interp(x0, x, ineg) / ICP * 1e12
    f["ibgm_ua"] = d["i(vib)"][z] * 1e6
    return f


def range_run():
    """Each output's Gm (+-20 mV) over its output range, both outputs held at vo."""
    vd = sr.vdd()
    body = """vdd vdd 0 {vd}\nvddg vddg 0 {vd}\nvpd pd 0 0\nvhold hold 0 0\nvphr phr 0 {vd}
vcp ibcp cpd 0\nNcp cpd cpd 0 0 nmos_lvt l=20n nfin=4
vo vo 0 {h}\nvneg vo neg 0\nvint vo int 0
vxs xs 0 0\nEinp inp vref xs 0 1
Xb vdd 0 pd vref vlo vmid vhi ibgm ibcp bias
X1 vddg 0 inp vref phr hold ibgm neg int gm
.dc vxs {m} {p} {s} vo 0.15 0.55 0.05
""".format(vd=vd, h=vd / 2, m=-STEP, p=STEP, s=2 * STEP)
    _, d = sr.run("gm_range", body, vectors=["i(vneg)", "i(vint)", "v(vo)", "v(xs)"])
    vo, xs = d["v(vo)"], d["v(xs)"]
    f = {}
    for out, vec, sign, lo, hi in (("neg", "i(vneg)", -1, 0.2, 0.5), ("int", "i(vint)", 1, 0.15, 0.55)):
        g = {}
        for v in np.unique(np.round(vo, 4)):
            sel = np.abs(vo - v) < 1e-4
            xp, ip = xs[sel], d[vec][sel] * sign   # vneg/vint now in series from vo: sign flips
            if len(xp) == 2:
                g[v] = (ip[np.argmax(xp)] - ip[np.argmin(xp)]) / (2 * STEP)
        span = [g[v] for v in g if lo - 1e-6 <= v <= hi + 1e-6]
        mid = np.interp(vd / 2, sorted(g), [g[v] for v in sorted(g)])
        f["gm%s_range_pct" % out] = 100 * max(abs(x / mid - 1) for x in span)
    return f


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


def seeds_run():
    """spe over 16 fixed seeds: one deck, 16 copies of bias + gm with their own draws."""
    vd = sr.vdd()
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    bias_t, gm_t = _subckt(text, "bias"), _subckt(text, "gm")
    var = []
    body = ["vdd vdd 0 %g\nvpd pd 0 0\nvhold hold 0 0\nvphr phr 0 %g\nvxs xs 0 0" % (vd, vd)]
    for s in SEEDS:
        rng = random.Random(s)
        var.append(_variant(bias_t, "bias", "s%d" % s, rng))
        var.append(_variant(gm_t, "gm", "s%d" % s, rng))
        body.append("Xb%d vdd 0 pd vr%d vl%d vm%d vh%d ig%d ic%d bias_s%d" % ((s,) * 8))
        body.append("Nc%d ic%d ic%d 0 0 nmos_lvt l=20n nfin=4" % (s, s, s))
        body.append("Ep%d p%d vr%d xs 0 1" % (s, s, s))
        body.append("vn%d n%d 0 %g\nvi%d t%d 0 %g" % (s, s, vd / 2, s, s, vd / 2))
        body.append("Xg%d vdd 0 p%d vr%d phr hold ig%d n%d t%d gm_s%d" % ((s,) * 7))
    path = os.path.join(os.environ["SIGNOFF_DIR"], "gm_seed_variants.spice")
    open(path, "w").write("* bias and gm with delvtrand, sigma 10 mV, seeds 1..16\n" + "\n\n".join(var) + "\n")
    body.insert(0, ".include %s" % path)
    body.append(".dc vxs -0.1 0.1 0.002")
    vec = ["i(vn%d)" % s for s in SEEDS] + ["i(vi%d)" % s for s in SEEDS]
    _, d = sr.run("gm_seeds", "\n".join(body), vectors=vec)
    x = d["time"]
    spe = []
    for s in SEEDS:
        ineg = -d["i(vn%d)" % s]
        iint = d["i(vi%d)" % s]
        if not (iint.min() < 0 < iint.max()):
            continue  # outint never crosses zero within +-100 mV: no figure for this seed
        o = np.argsort(iint)
        x0 = np.interp(0.0, iint[o], x[o])
        spe.append(T_HALF * np.interp(x0, x, ineg) / ICP * 1e12)
    f = {}
    if len(spe) == len(SEEDS):
        a = np.abs(np.array(spe))
        f["spe_max_ps"] = a.max()
        f["spe_sigma_ps"] = float(np.std(spe))
    return f


def measure():
    f = {}
    f.update(window_run())
    f.update(dc_run())
    f.update(range_run())
    f.update(seeds_run())
    return f


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    sr.corner_env(corner, "/tmp/run_gm/" + corner, leaves=["bias", "gm"])
    t0 = time.process_time()
    figs = measure()
    for k, v in figs.items():
        print("%s = %.6g" % (k, v))
    # ngspice runs as child processes: their CPU is counted in the children's times
    ch = os.times()
    print("cpu_s = %.1f" % (time.process_time() - t0 + ch.children_user + ch.children_system))
