"""The spread bench: the gain path over dies (design review R3-1).

    python3 bench/inskew_bench.py spread [--corner C] [--dir D]

The bandwidth trim counts the ring alone, so whatever mismatch does to Icp x R_eff goes
straight into the bandwidth. This bench measures that over SEEDS, 16 fixed mismatch seeds:
the kit has no mismatch models, so every device (every N line) of the bias, gm and cp leaves
gets a delvtrand drawn with sigma SIGMA_VT = 10 mV from random.Random(seed), in the order
bias, gm, cp (bias and gm draw exactly as bench/blk_gm.py's seeds do: seed k is the same die
in both). dtlf, nonovl, the PFD and the ring stay nominal.

Runs, all of this bench run (nothing is shared with another bench):
  nominal fit   the ring's tuning table, KVCO_P at the 4 GHz point and the control path's
                lag (bench/blk_vco.py, blk_vco_dyn.py); the phases, the PFD's delay and the
                lock window (bench/blk_pfd.py); gm's DC sweep (bench/blk_gm.py); the pump's
                UP current over codes 0..15 (bench/blk_cp.py's code sweep); the nominal die
                (decks/spread_icp.sp, decks/spread_lf.sp at LF_CODE, below); the model
                fitted to these (model/fit.py) and the logic run with it from reset at
                N = 12..18 (bench/blocks.py rtl_lock_runs, NOM_RUN_US long): the band and
                pump code at each N. The ring is nominal, so the trim's counts, and with them
                the code, are the same on every die: the code the logic picks at each N is
                this run's. Then KVCO_P of the bands picked, at vmid (as the blocks bench's
                kvcop_b).
  dies          for each seed, on a netlist written with that seed's bias, gm and cp
                (run_deck's netlist=...): decks/spread_icp.sp over the codes in use (its UP
                and DN currents at each, its bias's operating point), decks/spread_lf.sp at
                the code of N = 16 (k1 and a at the loop's small-signal amplitude, vint's step
                at VP = 0, the die's windowed Gm,NEG), with the die's bias as ideal copies of
                that operating point and ideal phases timed as this run's nonovl measured.
  gm seeds      bench/blk_gm.py's seeded gm runs, moved here from the blocks bench: each
                seed's gm on the nominal bias at the corner's supply and at both ends of the
                rating (the static phase error, Gm,NEG and Gm,INT) and each seed's bias alone
                (the replica's ibcp). Their ratio of windowed to quasi-static Gm is the
                nominal die's (its transfer) over gm's DC sweep.
Each die's model: the nominal fit copied, with the die's UP current as Icp(code) (codes not
measured scaled by the die's ratio to nominal at the nearest measured code), its DN current
as q_gain_dn x Icp (the mean ratio over the codes measured), its k1, a and vint's step at
VP = 0 in place of the nominal ones (gm's I-V keeps the nominal shape, scaled by the model to
the die's k1 and a; C12 and the ring stay nominal); its bandwidth and peaking at each N with
the band and code the logic picked. The nominal model takes its DN the same way.

Figures:
  bw_seed_min_mhz, bw_seed_max_mhz, peaking_seed_db   worst over the seeds and N = 12..18,
                      with the seed and N of each (bw_seed_min_seed, bw_seed_min_n, ...);
                      per seed bw_min_mhz_sK, bw_max_mhz_sK, peaking_db_sK; the nominal die
                      of the same runs bw_nom_min_mhz, bw_nom_max_mhz, peaking_nom_db
  icpreff_sigma_pct   rms spread (numpy std over mean) of Icp x R_eff over the seeds, Icp the
                      mean of UP and DN at the code the logic picks at N = 16, R_eff = T /
                      (C12 (1 - k1)); beside it icp_sigma_pct, reff_sigma_pct, dn_up_sigma_pct
                      (DN over UP), icpreff_seed_min_v, _max_v, and per seed icpreff_v_sK,
                      icp_ua_sK, dn_up_sK, k1_sK, a_sK
  gmneg_die_sigma_pct, gmint_die_sigma_pct   Gm,NEG (outneg's charge per REF phase against VP,
                      over the REF phase's width) and a (Gm,INT) of each die, its own bias
  ibcp_die_sigma_pct  the replica's ibcp / (vhi - vlo) of each die, the real pump's diode as
                      its load
  from the gm seeds   gmneg_sigma_pct, gmint_sigma_pct (gm on the nominal bias),
                      ibcp_sigma_pct, gm_rep_sigma_pct (bias alone), spe_sigma_ps, and the
                      static phase error spe_max_ps, spe_max_lo_ps, spe_max_hi_ps,
                      spe_max_ends_ps (design review DR5, L8) at the nominal pump current of
                      the code the logic picks at N = 16 (spe_code, spe_icp_ua): blk_gm states
                      them at 39 uA and they scale by 39 uA / Icp(code), as the blocks bench
                      scaled them before
  spe_die_max_ps      the static phase error of each die's own model (die_static: every
                      charge its transfer shows at VP = 0 and vint's stop, over its own UP or
                      DN current at the code of N = 16), the largest over the seeds
                      (spe_die_max_seed); per seed spe_die_ps_sK; spe_die_nom_ps the nominal die
  lock_us_seed_max    the logic from reset at N = 12..18 (14 us a run, as the blocks bench)
                      with a worst die's model (its currents, k1, a, vint's step and its
                      charge at VP = 0, so its own static phase error, design review R2-3):
                      the worse of two dies, the one whose bandwidth is least over N (the
                      slowest pull-in and settling) and the one whose spe_die is largest
                      (nearest the lock window's edge); lock_us_seed_bw and lock_us_seed_spe
                      give each, lock_seed_bw and lock_seed_spe the seeds. Unprinted when a run
                      did not hold lock at some N.
"""
import json
import os
import random
import re
import sys

import numpy as np

import spicerun as sr

SEEDS = range(1, 17)
SIGMA_VT = 0.010          # V, threshold mismatch per device (the specification's 10 mV)
ICP_PLAN = 39e-6          # bench/blk_gm.py states its static phase errors at this pump current
LF_CODE = 10              # the pump code of the nominal die's transfer deck (as bench/blk_cp.py's;
                          # it runs before the logic has picked a code); each seed's runs at the
                          # code of N = 16. The code sets only the pulse's width here: the pump's
                          # output devices and switches on vx are the same at every code
AMP = 20e-3               # V, the transfer decks' step of vprop (design review DR12: the loop's
                          # small-signal amplitude, between blk_cp.py's 10 and 40 mV steps)
LF_STOP = 17.75e-9        # s, the transfer decks' stop time
N_SPE = 16                # the static phase error is stated at the code of this N
NOM_RUN_US = 7.0          # us, the nominal lock runs: only their band and code are taken, set
                          # by the end of the trim (about 5.3 us after the write of N)
WORKERS = int(os.environ.get("INSKEW_WORKERS", "2"))


# ---- the dies' netlists

def _subckt(text, name):
    m = re.search(r"^\.subckt\s+%s\b.*?^\.ends\b[^\n]*" % name, text, re.M | re.S | re.I)
    if not m:
        raise sr.SimError("leaf %s not in the netlist" % name)
    return m.group(0)


def seed_netlist(seed):
    """This run's netlist with bias, gm and cp replaced by seed's dies (a delvtrand on every
    device, drawn in that order from random.Random(seed), as bench/blk_gm.py draws bias and
    gm); written once into $SIGNOFF_DIR/seeds/. Returns its path."""
    import blk_gm
    folder = os.path.join(os.environ["SIGNOFF_DIR"], "seeds")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "netlist_s%d.spice" % seed)
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    rng = random.Random(seed)
    for leaf in ("bias", "gm", "cp"):
        block = _subckt(text, leaf)
        var = blk_gm._variant(block, leaf, "s%d" % seed, rng)
        # the variant keeps the leaf's name: the decks instance bias, gm and cp
        var = re.sub(r"^(\.subckt\s+)%s_s%d\b" % (leaf, seed), r"\g<1>%s" % leaf, var, flags=re.M | re.I)
        var = re.sub(r"^\.ends\s+%s_s%d\b" % (leaf, seed), ".ends %s" % leaf, var, flags=re.M | re.I)
        text = text.replace(block, var)
    with open(path, "w") as f:
        f.write("* Inskew netlist of mismatch seed %d (written by bench/spread.py): bias, gm and "
                "cp with delvtrand, sigma %g V, on every device\n" % (seed, SIGMA_VT) + text)
    return path


# ---- one die's runs

BIAS_OUT = ("vref", "vlo", "vmid", "vhi")


def die_icp(tag, netlist=None, codes=range(16)):
    """({code: A}, {code: A}, bias) of one die (decks/spread_icp.sp): its pump's UP and DN
    currents at the codes (a sweep from the least to the greatest), into and out of vx at
    vdd/2; its bias's operating point at the first code: ibcp and ibgm (A), vref, vlo, vmid,
    vhi (V)."""
    lo, hi = min(codes), max(codes)
    vec = ["v(cd)", "i(Vmu)", "i(Vmd)", "i(Vib)", "i(Vig)"] + ["v(%s)" % x for x in BIAS_OUT]
    _, d = sr.run_deck("icp_" + tag, "spread_icp", params=dict(cfrom=lo, cto=hi), netlist=netlist,
                       vectors=vec)
    cd = d["v(cd)"]
    up, dn = {}, {}
    for k in codes:
        sel = np.abs(cd - k) < 0.01
        # UP enters Vmu at its + node; DN draws out of Vmd's + node
        if sel.any() and d["i(Vmu)"][sel][0] > 0 and -d["i(Vmd)"][sel][0] > 0:
            up[k] = float(d["i(Vmu)"][sel][0])
            dn[k] = float(-d["i(Vmd)"][sel][0])
    first = int(np.argmin(np.abs(cd - lo)))
    bias = dict(ibcp=float(d["i(Vib)"][first]), ibgm=float(d["i(Vig)"][first]))
    bias.update((x, float(d["v(%s)" % x][first])) for x in BIAS_OUT)
    return up, dn, bias


def _fit_k1(vp, idx):
    """k1 and b of VP[n+1] = k1 VP[n] + b over the transitions n in idx."""
    a = np.vstack([vp[idx], np.ones(len(idx))]).T
    k1, b = np.linalg.lstsq(a, vp[np.array(idx) + 1], rcond=None)[0]
    return float(k1), float(b)


def die_lf(tag, phases, bias, code, icp, netlist=None):
    """The die's per-update transfer (decks/spread_lf.sp) with its pump at code: one UP pulse
    sized for AMP on (C1 + C2) x cscale at the die's own Icp(code) icp, then three free updates;
    bias: the die's bias at its operating point (die_icp). Returns lf_k1, lf_b (VP[n+1] =
    k1 VP[n] + b over REF 1 -> 2 -> 3 -> 4), lf_a, lf_c_uv (VI[n+1] - VI[n] = a VP[n] + c over
    REF 1..3), lf_step_mv (the step the pulse gave), lf_q_ratio (that step over the pump's
    measured charge on the nominal C12), gmneg_us (outneg's charge per REF phase against VP
    over REF 1..3, over the REF phase's width); {} when the pulse did not reach the filter."""
    from model import fit as F
    c1, c2, _ = F.dtlf_caps()
    c12 = (c1 + c2) * sr.param("cscale")
    bits = [(code >> i) & 1 for i in range(4)]
    params = dict(bit0=bits[0], bit1=bits[1], bit2=bits[2], bit3=bits[3], w1=AMP * c12 / icp,
                  tdel=phases["tdel"], tref=phases["tref"], tgap=phases["tgap"], tsw=phases["tsw"],
                  ibgm_a=bias["ibgm"], ibcp_a=bias["ibcp"])
    params.update(("%s_v" % x, bias[x]) for x in BIAS_OUT)
    m, _ = sr.run_deck("lf_" + tag, "spread_lf", params=params, netlist=netlist, stop=LF_STOP,
                       family="spread_lf")
    need = ["vp%d" % k for k in range(5)] + ["vi%d" % k for k in range(5)] + \
        ["qn%d" % k for k in range(4)] + ["qp0"]
    if any(m.get(k) is None for k in need):
        return {}
    vp = np.array([m["vp%d" % k] for k in range(5)])
    vi = np.array([m["vi%d" % k] for k in range(5)])
    qn = np.array([m["qn%d" % k] for k in range(4)])
    dvi = vi[1:] - vi[:-1]                 # the step of vint during REF n, n = 0..3
    if abs(vp[1] - vp[0]) < 0.3 * AMP or m["qp0"] <= 0:
        return {}
    k1, b = _fit_k1(vp, [1, 2, 3])
    sel = slice(1, 4)
    lin = np.vstack([vp[sel], np.ones(3)]).T
    a, c = np.linalg.lstsq(lin, dvi[sel], rcond=None)[0]
    g = np.linalg.lstsq(lin, qn[sel], rcond=None)[0][0]
    return dict(lf_k1=k1, lf_b_uv=b * 1e6, lf_a=float(a), lf_c_uv=float(c) * 1e6,
                lf_step_mv=float(vp[1] - vp[0]) * 1e3,
                lf_q_ratio=float((vp[1] - (k1 * vp[0] + b)) / (m["qp0"] / c12)),
                gmneg_us=float(g) / phases["tref"] * 1e6)


def die_runs(seeds, phases, codes, lf_code):
    """Worker: for each seed (0: the nominal die, on this run's netlist) its pump current at
    the codes (die_icp: a sweep of at least two codes) and its filter transfer at lf_code, one
    of them (die_lf, its pulse sized on the die's own current there). Returns {seed: dict}."""
    out = {}
    lo, hi = min(codes), max(codes)
    if lo == hi:
        lo, hi = (lo, lo + 1) if lo < 15 else (lo - 1, lo)
    for s in seeds:
        net = None if s == 0 else seed_netlist(s)
        icp, idn, bias = die_icp("s%d" % s, net, range(lo, hi + 1))
        lf = None
        if phases is not None and lf_code in icp:
            lf = die_lf("s%d" % s, phases, bias, lf_code, icp[lf_code], net)
        out[s] = dict(icp=icp, idn=idn, bias=bias, lf=lf)
    out["retries"] = list(sr.retries)
    return out


# ---- the nominal runs the fit needs

def ring_part():
    """Worker 1: the ring's tuning table, KVCO_P at the point nearest 4 GHz and the control
    path's lag there (bench/blk_vco.py, blk_vco_dyn.py; as the blocks bench's ring runs, less
    the range, power, start-up, drift and divider runs). KVCO_P of the bands the logic picks
    is measured after its runs (kvcop_part)."""
    import blk_vco
    import blk_vco_dyn
    data = {}
    table = blk_vco.tuning()
    data["table"] = table
    sp = blk_vco.settle_point(table, 4.0)
    if sp is not None:
        band, v = sp
        data["settle4_band"], data["settle4_vint"] = band, v
        kp = blk_vco.kvcop_runs("vp4g", [(band, v, 4.0)])[0]
        if kp is not None:
            data["kvcop_ghz_v"] = kp
        data.update(blk_vco_dyn.control_lag(band, v))
    data["retries"] = list(sr.retries)
    return data


def kvcop_part(pts):
    """Worker: KVCO_P (GHz/V) at each (band, vint, f_guess GHz) of pts (bench/blk_vco.py):
    {band: GHz/V}, None where not measured."""
    import blk_vco
    out = {b: k for (b, _, _), k in zip(pts, blk_vco.kvcop_runs("kvcop_b", pts))}
    out["retries"] = list(sr.retries)
    return out


def filter_part():
    """Worker 2: the phases, the PFD's delay and the lock window (bench/blk_pfd.py); gm's DC
    sweep (bench/blk_gm.py); the nominal pump's current over every code (bench/blk_cp.py's
    code sweep); vint's preset (bench/blk_preset.py); the nominal die's pump current and bias
    (decks/spread_icp.sp) and its transfer (decks/spread_lf.sp) at LF_CODE; then the gm seeds
    (blk_gm.seeds_run, moved here from the blocks bench)."""
    import blk_cp
    import blk_gm
    import blk_pfd
    data = {}
    blk_pfd.run_nonovl(data)
    # gm's ideal phases in its seeds take the widths nonovl just gave (bench/blk_gm.py)
    blk_gm.set_phases(data.get("phr_ns"), data.get("phs_ns"))
    delay = blk_pfd.run_delay(data)
    if delay is not None:
        blk_pfd.run_lock(data, delay)
    dc = blk_gm.dc_run()
    data["gm"] = {k: v for k, v in dc.items() if isinstance(v, (int, float))}
    if dc.get("iv"):
        data["iv"] = dc["iv"]
    data["icp_fit"] = {k: v for k, v in blk_cp.pump_dc(match=False).items()
                       if k.startswith("icp_ua_c")}
    # vint's preset (time constant and levels, design review R3-4): the fit needs it, and the
    # logic's trim at every N counts with it (bench/blk_preset.py)
    import blk_preset
    data["preset"] = blk_preset.measure()
    phases = None
    if all(data.get(k) for k in ("nonovl_delay_ps", "phr_ns", "nonovl_gap_ps", "phs_ns")):
        phases = dict(tdel=data["nonovl_delay_ps"] * 1e-12, tref=data["phr_ns"] * 1e-9,
                      tgap=data["nonovl_gap_ps"] * 1e-12, tsw=data["phs_ns"] * 1e-9)
        data["phases"] = phases
    nom = die_runs([0], phases, [LF_CODE], LF_CODE)[0]
    data["icp_nom"], data["idn_nom"] = nom["icp"], nom["idn"]
    data["bias_nom"], data["lf_nom"] = nom["bias"], nom["lf"]
    g, lf = data["gm"], nom["lf"]
    if g.get("gmneg_dc_us") and g.get("gmint_dc_us") and lf and phases:
        # the seeds' Gm from their quasi-static step, times the nominal ratio of windowed to
        # quasi-static Gm (bench/blk_gm.py, seeds_run): the windowed Gm here are the nominal
        # die's over its REF phases (Gm,NEG from outneg's charge, Gm,INT = a C3 / T_REF), in
        # place of blk_gm's window run (within 0.6 % and 0.3 % of it at tt in a design run)
        from model import fit as F
        gi = lf["lf_a"] * F.dtlf_caps()[2] * sr.param("cscale") / phases["tref"] * 1e6
        ratio = (lf["gmneg_us"] / g["gmneg_dc_us"]) / (gi / g["gmint_dc_us"])
        data["gm_seeds"] = blk_gm.seeds_run(ratio)
    data["retries"] = list(sr.retries)
    return data


def fit_data(ring, filt):
    """The figures and curves model/fit.py reads, from the two workers' runs."""
    data = dict(vdd=sr.vdd(), cscale=sr.param("cscale"), corner=os.environ["SIGNOFF_CORNER"])
    data.update({k: v for k, v in ring.items() if k != "retries"})
    for k in ("phr_ns", "phs_ns", "nonovl_delay_ps", "nonovl_gap_ps", "pfd_delay_ps",
              "lockwin_window_ps"):
        if filt.get(k) is not None:
            data[k] = filt[k]
    if filt.get("iv"):
        data["iv"] = filt["iv"]
    data.update(filt["gm"])
    data.update(filt["icp_fit"])
    data.update(filt["preset"])
    lf = filt.get("lf_nom") or {}
    if lf:
        data.update(lf_k1=lf["lf_k1"], lf_a=lf["lf_a"], lf_c_upd_uv=lf["lf_c_uv"],
                    lf_q_ratio=lf["lf_q_ratio"])
    return data


# ---- a die's model

def dn_ratio(icp, idn):
    """The pump's DN current over its UP current, averaged over the codes measured (the model
    takes UP as Icp(code) and DN as q_gain_dn x Icp(code), q_gain_up = 1)."""
    return float(np.mean([idn[c] / icp[c] for c in icp if c in idn]))


def with_dn(p, q_dn):
    """p (model.fit.Params) with the pump's DN current q_dn x Icp(code)."""
    from model import fit as F
    d = json.loads(json.dumps(p.d))
    d["q_gain_up"], d["q_gain_dn"] = 1.0, q_dn
    return F.Params(d)


def die_params(p, icp, idn, lf):
    """The nominal fit p (model.fit.Params) with a die's pump currents, k1, a and vint's step
    at VP = 0 in its place. icp, idn: {code: A} of UP and DN at the codes measured; the other
    codes take the nominal current times the die's ratio to nominal at the nearest measured
    code; DN as the mean ratio of DN to UP over the codes measured (dn_ratio)."""
    from model import fit as F
    d = json.loads(json.dumps(p.d))
    d["q_gain_up"], d["q_gain_dn"] = 1.0, dn_ratio(icp, idn)
    meas = sorted(icp)
    new = {}
    for c in range(16):
        if c in icp:
            new[str(c)] = icp[c]
        else:
            k = min(meas, key=lambda m: abs(m - c))
            new[str(c)] = p.icp(c) * icp[k] / p.icp(k)
    d["icp"] = new
    d["k1"], d["a"], d["vint_step0"] = lf["lf_k1"], lf["lf_a"], lf["lf_c_uv"] * 1e-6
    return F.Params(d)


def die_static(p, lf, code):
    """(q_os, static phase error in s) of a die's model p at pump code `code`, from its own
    transfer lf. The transfer's VP[n+1] = k1 VP[n] + b holds every charge the die takes from
    C1 + C2 at VP = 0 (gm's offset, its switches' and the pump's) as -b C12: the model takes
    the part that its gm curve, scaled from the nominal sweep, does not already carry as gm's
    offset charge q_os (model/loop.py). vint stops where its step a VP + c is zero, at
    x0 = -c / a, where gm takes i_neg(x0) T_REF + q_os a REF phase, which the pump replaces:
    with UP (fb late) when it is positive, with DN when not. The model's own steady state."""
    q_os = -lf["lf_b_uv"] * 1e-6 * p.c12 - p.i_neg(0.0) * p.phr_width
    x0 = -lf["lf_c_uv"] * 1e-6 / lf["lf_a"]
    q = p.i_neg(x0) * p.phr_width + q_os
    i = p.icp(code) * (p.q_gain_up if q > 0 else p.q_gain_dn)
    return q_os, q / i


def _pct(x):
    x = np.asarray(x, float)
    return float(100 * np.std(x) / np.mean(x))


def lock_with(tag, p, q_os, run_us=None):
    """The logic from reset at N = 12..18 with the model p and gm's offset charge q_os
    (bench/blocks.py rtl_lock_runs; each run run_us long, by default the blocks bench's).
    Returns {N: run}."""
    import blocks
    path = os.path.join(os.environ["SIGNOFF_DIR"], "fit_%s.json" % tag)
    p.to_json(path, header="fitted by bench/spread.py at corner %s (%s)" % (
        os.environ["SIGNOFF_CORNER"], tag))
    return blocks.rtl_lock_runs(path, q_os, run_us=run_us or blocks.LOCK_RUN_US)


def run(emit):
    import functools
    import blocks
    sys.path.insert(0, sr.ROOT)
    from model import fit as F

    # 1. the nominal runs, the fit, and the logic's band and code at each N
    ring, filt = blocks.leaf_runs([ring_part, filter_part])
    lf0 = filt.get("lf_nom") or {}
    emit({"nom_" + k: v for k, v in lf0.items()})
    data = fit_data(ring, filt)
    try:
        p = F.fit(data)
    except F.FitError as e:
        print("# model not fitted: %s; no figure of this bench is printed" % e)
        return
    # the nominal pump's DN current against its UP (the fit takes no charge-against-width
    # run here), as each die's model takes its own
    p = with_dn(p, dn_ratio(filt["icp_nom"], filt["idn_nom"]))
    # the nominal runs give the band and code only (no static phase error: the band search
    # and the trim run with the pump off)
    try:
        runs = lock_with("nominal", p, 0.0, NOM_RUN_US)
    except Exception as e:      # a build or simulation that failed: no figure
        print("# the logic's lock runs failed: %s; no figure of this bench is printed" % e)
        return
    choice = {n: (int(r["band"]), int(r["code"])) for n, r in runs.items()}
    code16 = choice[N_SPE][1]
    codes = range(min(c for _, c in choice.values()), max(c for _, c in choice.values()) + 1)
    phases = filt.get("phases")
    if phases is None:
        print("# the phases were not measured: no die is run")
        return

    # 2. the dies (pump current at the codes in use, filter transfer) in two workers, and
    # KVCO_P of the bands the logic picked at vmid (as the blocks bench's kvcop_b)
    import blk_vco
    vm = blk_vco.vints()[3]
    bands = sorted(set(b for b, _ in choice.values()))
    pts = [(b, vm, ring["table"][b][vm]) for b in bands if vm in ring["table"].get(b, {})]
    seeds = list(SEEDS)
    parts = [functools.partial(die_runs, seeds[k::WORKERS], phases, codes, code16)
             for k in range(WORKERS)] + [functools.partial(kvcop_part, pts)]
    dies = {}
    res = blocks.leaf_runs(parts)
    for r in res[:-1]:
        r.pop("retries", None)
        dies.update(r)
    kps = res[-1]
    kps.pop("retries", None)
    for b in bands:
        if kps.get(b) is None:
            print("# KVCO_P of band %d not measured: no bandwidth is printed" % b)
            return
        p.set_kvco_p(b, kps[b] * 1e9)

    # the nominal die's figures (the same runs)
    figs = {}
    for n, (b, c) in sorted(choice.items()):
        figs["band_n%d" % n], figs["code_n%d" % n] = b, c
    for b in bands:
        figs["kvcop_b%d" % b] = kps[b]
    nom = {n: p.dynamics(n, b, c) for n, (b, c) in choice.items()}
    if all(d and d["bw"] and d["stable"] for d in nom.values()):
        figs["bw_nom_min_mhz"] = min(d["bw"] for d in nom.values()) / 1e6
        figs["bw_nom_max_mhz"] = max(d["bw"] for d in nom.values()) / 1e6
        figs["peaking_nom_db"] = max(d["peaking"] for d in nom.values())
    icp16 = p.icp(code16)
    # Icp x R_eff with Icp the mean of UP and DN (as the model's bandwidth takes it)
    figs["icpreff_nom_v"] = icp16 * 0.5 * (p.q_gain_up + p.q_gain_dn) * p.r_eff()
    figs["dn_up_nom"] = p.q_gain_dn
    figs["reff_nom_kohm"] = p.r_eff() / 1e3
    if filt.get("lf_nom"):
        figs["spe_die_nom_ps"] = die_static(p, filt["lf_nom"], code16)[1] * 1e12
    emit(figs)

    # 3. each die's model: bandwidth and peaking at each N with the logic's band and code
    gs = filt.get("gm_seeds") or {}
    per, ok = {}, True
    for s in seeds:
        d = dies.get(s)
        lf = d and d["lf"]
        if not lf or any(c not in d["icp"] for c in codes):
            print("# seed %d: its pump current or its transfer was not measured" % s)
            ok = False
            continue
        ps = die_params(p, d["icp"], d["idn"], lf)
        dyn = {n: ps.dynamics(n, b, c) for n, (b, c) in choice.items()}
        if not all(x and x["bw"] and x["stable"] for x in dyn.values()):
            print("# seed %d: a lock point outside vint's limits, or an unstable loop" % s)
            ok = False
            continue
        bias = d["bias"]
        per[s] = dict(p=ps, dyn=dyn, reff=ps.r_eff(), dn=ps.q_gain_dn,
                      icp16=0.5 * (d["icp"][code16] + d["idn"][code16]),
                      k1=lf["lf_k1"], a=lf["lf_a"], gmneg=lf["gmneg_us"],
                      rep=bias["ibcp"] / (bias["vhi"] - bias["vlo"]))
        q_os, spe = die_static(ps, lf, code16)
        per[s].update(q_os=q_os, spe_die_ps=spe * 1e12)
    figs = {}
    for s, x in sorted(per.items()):
        bws = [v["bw"] for v in x["dyn"].values()]
        figs.update({"bw_min_mhz_s%d" % s: min(bws) / 1e6, "bw_max_mhz_s%d" % s: max(bws) / 1e6,
                     "peaking_db_s%d" % s: max(v["peaking"] for v in x["dyn"].values()),
                     "icpreff_v_s%d" % s: x["icp16"] * x["reff"], "icp_ua_s%d" % s: x["icp16"] * 1e6,
                     "dn_up_s%d" % s: x["dn"], "k1_s%d" % s: x["k1"], "a_s%d" % s: x["a"],
                     "spe_die_ps_s%d" % s: x["spe_die_ps"]})
    emit(figs)
    figs = {}
    if ok and len(per) == len(seeds):
        worst = lambda key, f: f(((s, n, v[key]) for s, x in per.items() for n, v in x["dyn"].items()),
                                 key=lambda t: t[2])
        s_lo, n_lo, bw_lo = worst("bw", min)
        s_hi, n_hi, bw_hi = worst("bw", max)
        s_pk, n_pk, pk = worst("peaking", max)
        figs.update(bw_seed_min_mhz=bw_lo / 1e6, bw_seed_min_seed=s_lo, bw_seed_min_n=n_lo,
                    bw_seed_max_mhz=bw_hi / 1e6, bw_seed_max_seed=s_hi, bw_seed_max_n=n_hi,
                    peaking_seed_db=pk, peaking_seed_seed=s_pk, peaking_seed_n=n_pk)
        col = lambda k: [x[k] for x in per.values()]
        figs.update(icpreff_sigma_pct=_pct([x["icp16"] * x["reff"] for x in per.values()]),
                    icp_sigma_pct=_pct(col("icp16")), reff_sigma_pct=_pct(col("reff")),
                    dn_up_sigma_pct=_pct(col("dn")),
                    gmneg_die_sigma_pct=_pct(col("gmneg")), gmint_die_sigma_pct=_pct(col("a")),
                    ibcp_die_sigma_pct=_pct(col("rep")),
                    icpreff_seed_min_v=min(x["icp16"] * x["reff"] for x in per.values()),
                    icpreff_seed_max_v=max(x["icp16"] * x["reff"] for x in per.values()))
    # the gm seeds (moved from the blocks bench): spreads, and the static phase error at the
    # nominal pump current of the code the logic picks at N = 16 (blk_gm states it at
    # ICP_PLAN: spe = Q / Icp)
    for k in ("gmneg_sigma_pct", "gmint_sigma_pct", "ibcp_sigma_pct", "gm_rep_sigma_pct",
              "seed_qint_step_ac"):
        if gs.get(k) is not None:
            figs[k] = gs[k]
    figs["spe_code"], figs["spe_icp_ua"] = code16, icp16 * 1e6
    for k in ("spe_max_ps", "spe_max_lo_ps", "spe_max_hi_ps", "spe_sigma_ps"):
        if gs.get(k) is not None:
            figs[k] = gs[k] * ICP_PLAN / icp16
    if "spe_max_lo_ps" in figs and "spe_max_hi_ps" in figs:
        # the worst seed at the two ends of the supply range (design review L8)
        figs["spe_max_ends_ps"] = max(figs["spe_max_lo_ps"], figs["spe_max_hi_ps"])
    if ok and len(per) == len(seeds):
        figs["spe_die_max_ps"] = max(abs(x["spe_die_ps"]) for x in per.values())
        figs["spe_die_max_seed"] = max(per, key=lambda s: abs(per[s]["spe_die_ps"]))
    emit(figs)

    # 4. lock from reset with the worst dies (design review R2-3): the die of least bandwidth
    # and the die of largest static phase error (each with its own currents, k1, a, vint's
    # step and its charge at VP = 0)
    if not (ok and len(per) == len(seeds)):
        print("# lock_us_seed_max: not every die was measured; not run")
        return
    s_bw = min(per, key=lambda s: min(v["bw"] for v in per[s]["dyn"].values()))
    s_spe = max(per, key=lambda s: abs(per[s]["spe_die_ps"]))
    out, worst_all = {"lock_seed_bw": s_bw, "lock_seed_spe": s_spe}, []
    for tag, s in (("bw", s_bw), ("spe", s_spe)):
        if tag == "spe" and s == s_bw:
            out["lock_us_seed_spe"] = out.get("lock_us_seed_bw")
            continue
        try:
            lr = lock_with("seed%d" % s, per[s]["p"], per[s]["q_os"])
        except Exception as e:
            print("# the logic's lock runs with seed %d failed: %s" % (s, e))
            worst_all.append(None)
            continue
        lk = [r["lock_us"] for r in lr.values()]
        for n, r in sorted(lr.items()):
            if (int(r["band"]), int(r["code"])) != choice[n]:
                print("# seed %d, N = %d: the logic chose band %d, code %d (nominal %d, %d)"
                      % (s, n, r["band"], r["code"], choice[n][0], choice[n][1]))
            if r["lock_us"] is None:
                print("# seed %d, N = %d: the logic never held lock" % (s, n))
        worst_all.append(None if None in lk else max(lk))
        if None not in lk:
            out["lock_us_seed_%s" % tag] = max(lk)
    if worst_all and None not in worst_all:
        out["lock_us_seed_max"] = max(worst_all)
    emit(out)
