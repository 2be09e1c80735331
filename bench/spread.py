"""The spread bench: the gain path over dies (design review R3-1).

    python3 bench/inskew_bench.py spread [--corner C] [--dir D]

The bandwidth trim counts the ring alone, so whatever mismatch does to Icp x R_eff goes
straight into the bandwidth. This bench measures that over SEEDS, 16 fixed mismatch seeds:
the kit has no mismatch models, so every device (every N line) of the bias, gm and cp leaves
gets a delvtrand drawn with sigma SIGMA_VT = 10 mV from random.Random(seed), in the order
bias, gm, cp (bias and gm draw exactly as bench/blk_gm.py's seeds do: seed k is the same die
in both). dtlf, nonovl and the ring stay nominal.

Runs, all of this bench run (nothing is shared with another bench):
  nominal fit   the ring's tuning table, KVCO_P of every band at vmid and at the 4 GHz point,
                the control path's lag (bench/blk_vco.py, blk_vco_dyn.py); the phases, the
                PFD's delay and the lock window (bench/blk_pfd.py); gm's DC sweep and window
                run (bench/blk_gm.py); the nominal die's pump current over codes 0..15
                (decks/spread_icp.sp) and its filter transfer (decks/spread_lf.sp); the
                model fitted to these (model/fit.py) and the logic run with it from reset at
                N = 12..18 (bench/blocks.py rtl_lock_runs): the band and pump code at each N.
                The ring is nominal, so the trim's counts, and with them the code, are the
                same on every die: the code the logic picks at each N is this run's.
  dies          for each seed, on a netlist written with that seed's bias, gm and cp
                (run_deck's netlist=...): decks/spread_icp.sp over the codes in use (Icp at
                each), decks/spread_lf.sp (k1 and a at the loop's small-signal amplitude, the
                step of vint at VP = 0, the windowed Gm,NEG of the die, the replica's ibcp).
  gm seeds      bench/blk_gm.py's seeded gm runs, moved here from the blocks bench: each
                seed's gm on the nominal bias at the corner's supply and at both ends of the
                rating (the static phase error, Gm,NEG and Gm,INT) and each seed's bias alone
                (the replica's ibcp).
Each die's model: the nominal fit copied, with the die's Icp(code) (the codes not measured
scaled by the die's ratio to nominal at the nearest measured code), k1, a and vint's step at
VP = 0 in place of the nominal ones (gm's I-V keeps the nominal shape, scaled by the model to
the die's k1 and a; C12 and the ring stay nominal); its bandwidth and peaking at each N with
the band and code the logic picked.

Figures:
  bw_seed_min_mhz, bw_seed_max_mhz, peaking_seed_db   worst over the seeds and N = 12..18
  bw_seed_min_seed, bw_seed_min_n, ... (which seed and N), bw_nom_min_mhz, bw_nom_max_mhz
  (the nominal die, same runs), and per seed bw_min_mhz_sK, bw_max_mhz_sK, peaking_db_sK
  icpreff_sigma_pct   rms spread (numpy std over mean) of Icp x R_eff over the seeds, Icp at
                      the code the logic picks at N = 16, R_eff = T / (C12 (1 - k1)); also
                      icp_sigma_pct, reff_sigma_pct, and icpreff_v_sK per seed
  gmneg_die_sigma_pct Gm,NEG of each die (its own bias; the charge gm takes from vx per REF
                      phase against VP, over the REF phase's width)
  ibcp_die_sigma_pct  the replica's ibcp / (vhi - vlo) of each die (the real pump's diode as
                      its load)
  from the gm seeds: gmneg_sigma_pct, gmint_sigma_pct (gm on the nominal bias),
                      ibcp_sigma_pct, gm_rep_sigma_pct (bias alone), spe_sigma_ps, and the
                      static phase error spe_max_ps, spe_max_lo_ps, spe_max_hi_ps,
                      spe_max_ends_ps (design review DR5, L8) at the pump current of the code
                      the logic picks at N = 16: bench/blk_gm.py states them at 39 uA and they
                      scale by 39 uA / Icp(code), as the blocks bench scaled them before
  lock_us_seed_max    the logic from reset at N = 12..18 with a worst die's model (its Icp,
                      k1, a, vint's step and its static phase error as gm's offset charge,
                      design review R2-3): the worst of two dies, the one whose bandwidth is
                      least over N (the slowest pull-in and settling) and the one whose static
                      phase error is largest (nearest the lock window's edge); lock_us_seed_bw
                      and lock_us_seed_spe give each, lock_seed_bw and lock_seed_spe the seeds
"""
import json
import math
import os
import random
import re
import sys

import numpy as np

import spicerun as sr

SEEDS = range(1, 17)
SIGMA_VT = 0.010          # V, threshold mismatch per device (the specification's 10 mV)
T_REF = 4e-9              # reference period
ICP_PLAN = 39e-6          # bench/blk_gm.py states its static phase errors at this pump current
LF_CODE = 10              # the pump code of the transfer decks (as bench/blk_cp.py's)
AMP_STEPS = (10e-3, 40e-3)   # vprop steps of the transfer decks (design review DR12)
N_ALL = tuple(range(12, 19))
N_SPE = 16                # the static phase error is stated at the code of this N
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

def die_icp(tag, netlist=None, codes=range(16)):
    """{code: A} of the die's pump current at the codes (a sweep from the least to the
    greatest), UP into vx at vdd/2; and the replica's ibcp (A) and vhi - vlo (V) at the first."""
    lo, hi = min(codes), max(codes)
    _, d = sr.run_deck("icp_" + tag, "spread_icp", params=dict(cfrom=lo, cto=hi), netlist=netlist,
                       vectors=["v(cd)", "i(Vmu)", "i(Vib)", "v(vhi)", "v(vlo)"])
    cd = d["v(cd)"]
    out = {}
    for k in codes:
        sel = np.abs(cd - k) < 0.01
        if sel.any():
            out[k] = float(d["i(Vmu)"][sel][0])
    first = np.argmin(np.abs(cd - lo))
    return out, dict(ibcp=float(d["i(Vib)"][first]),
                     vd=float(d["v(vhi)"][first] - d["v(vlo)"][first]))


def _fit_k1(vp, idx):
    """k1 and b of VP[n+1] = k1 VP[n] + b over the transitions n in idx."""
    a = np.vstack([vp[idx], np.ones(len(idx))]).T
    k1, b = np.linalg.lstsq(a, vp[np.array(idx) + 1], rcond=None)[0]
    return float(k1), float(b)


def die_lf(tag, phases, icp10, netlist=None):
    """The die's per-update transfer (decks/spread_lf.sp) with pulses sized for AMP_STEPS on
    (C1 + C2) x cscale at the nominal die's Icp(LF_CODE) icp10: lf_k1 (from the 10 mV
    episode, REF 1 -> 2 -> 3), lf_a and lf_c (VI step per REF phase against VP over REF 1..4,
    VP from about 0 to 40 mV), lf_q_ratio (the step of the first pulse over its measured
    charge on the nominal C12), gmneg_us (outneg's charge per REF phase against VP over REF
    1..4, over the REF phase's width), ibcp and vhi - vlo at the operating point. {} when a
    pulse did not reach the filter."""
    from model import fit as F
    c1, c2, _ = F.dtlf_caps()
    c12 = (c1 + c2) * sr.param("cscale")
    bits = [(LF_CODE >> i) & 1 for i in range(4)]
    params = dict(bit0=bits[0], bit1=bits[1], bit2=bits[2], bit3=bits[3],
                  w1=AMP_STEPS[0] * c12 / icp10, w2=AMP_STEPS[1] * c12 / icp10,
                  tdel=phases["tdel"], tref=phases["tref"], tgap=phases["tgap"], tsw=phases["tsw"])
    m, _ = sr.run_deck("lf_" + tag, "spread_lf", params=params, netlist=netlist, stop=24.05e-9,
                       family="spread_lf")
    need = ["vp%d" % k for k in range(6)] + ["vi%d" % k for k in range(6)] + \
        ["qn%d" % k for k in range(5)] + ["qp0", "ibcp_a", "vhi_v", "vlo_v"]
    if any(m.get(k) is None for k in need):
        return {}
    vp = np.array([m["vp%d" % k] for k in range(6)])
    vi = np.array([m["vi%d" % k] for k in range(6)])
    dvi = vi[1:] - vi[:-1]                 # the step of vint during REF n, n = 0..4
    if abs(vp[1] - vp[0]) < 0.3 * AMP_STEPS[0] or abs(vp[4] - vp[3]) < 0.3 * AMP_STEPS[1]:
        return {}
    k1, b = _fit_k1(vp, [1, 2])
    sel = slice(1, 5)
    a, c = np.linalg.lstsq(np.vstack([vp[sel], np.ones(4)]).T, dvi[sel], rcond=None)[0]
    qn = np.array([m["qn%d" % k] for k in range(5)])
    g, _ = np.linalg.lstsq(np.vstack([vp[sel], np.ones(4)]).T, qn[sel], rcond=None)[0]
    out = dict(lf_k1=k1, lf_a=float(a), lf_c_uv=float(c) * 1e6,
               lf_step_mv=(vp[1] - vp[0]) * 1e3, gmneg_us=float(g) / phases["tref"] * 1e6,
               ibcp=m["ibcp_a"], vd=m["vhi_v"] - m["vlo_v"])
    if m["qp0"] > 0:
        out["lf_q_ratio"] = float((vp[1] - (k1 * vp[0] + b)) / (m["qp0"] / c12))
    return out
