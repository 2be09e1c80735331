"""The model's figures for the benches: the loop's dynamics over N with the band and code the
logic chose, the trim's target, and the comparison with the transistor loop.

bandwidth over N    per N: the lock point's vint, KVCO_I (the fitted curve's slope there),
                    KVCO_P, f_c, f_z, the closed-loop -3 dB bandwidth and peaking of reference
                    phase to output phase (model.loop.bandwidth_peaking)
trim target         D_T for rtl/gen_trim_table.py: the trim holds I(code) x D = I0 x D_T, so
                    the bandwidth over N at the fit's corner centres (geometric mean) on the
                    specification's window, sqrt(7 x 13) MHz
model_err_pct       the model against the transistor loop on the same phase step (Inskew
                    architecture, section Model): the larger of the worst-cycle difference of
                    e[n] as a share of the initial error and the difference of the times to
                    settle within 10 % as a share of the transistor's
"""
import math

import numpy as np

from . import loop as L

BW_LOW, BW_HIGH = 7e6, 13e6
BW_CENTRE = math.sqrt(BW_LOW * BW_HIGH)
NS = tuple(range(12, 19))
CODE_STEP = 1.149          # the pump's current step per code (Inskew architecture, cp)


def trim_count(p, band, n, cycles=256):
    """The trim's D for `band` at N: clk_div counts at vint = vhi and vlo over `cycles`
    reference periods (the model's f(vint) curve)."""
    fl = p.f_band(band, p.levels["vlo"])
    fh = p.f_band(band, p.levels["vhi"])
    return (fh - fl) * cycles * L.T / n


def search_band(p, n, cycles=128):
    """The band a nearest-count search at vint = vmid picks for N (the logic's rule, DR3)."""
    best = None
    for b in p.bands():
        c = p.f_band(b, p.levels["vmid"]) * cycles * L.T / n
        if best is None or abs(c - cycles) < best[0]:
            best = (abs(c - cycles), b)
    return best[1]


def dynamics_over_n(p, choices):
    """choices: {N: (band, code)} as the logic chose them. Returns {N: dict} (None where the
    band cannot reach N x fref inside vint's limits)."""
    return {n: p.dynamics(n, b, c) for n, (b, c) in sorted(choices.items())}


def trim_target(p, ns=NS, centre=BW_CENTRE):
    """D_T that centres the geometric mean of the bandwidth over N on `centre` at this fit,
    with the code continuous (I = I0 x 1.149^k, k = log(D_T / D) / log 1.149)."""
    pts = []
    for n in ns:
        b = search_band(p, n)
        lp = p.lock_point(n, b)
        if lp is None:
            continue
        pts.append((n, b, trim_count(p, b, n)))
    if not pts:
        return None
    i0 = p.icp(0)

    def mean_log_bw(dt):
        s = []
        for n, b, d in pts:
            icp = i0 * dt / d
            v, ki, kp = p.lock_point(n, b)
            bw, _, _ = L.bandwidth_peaking(p.k1, p.a, icp, p.c12, kp, ki, n)
            if bw is None:
                return None
            s.append(math.log(bw))
        return float(np.mean(s))

    lo, hi = 1.0, 4000.0
    for _ in range(50):
        mid = math.sqrt(lo * hi)
        m = mean_log_bw(mid)
        if m is None or m > math.log(centre):
            hi = mid
        else:
            lo = mid
    return math.sqrt(lo * hi)


def settle_time(t, e, e0, frac=0.1, tail=25):
    """The first time after which e stays within frac x |e0 - e_end| of its own final value
    e_end (the mean of its last `tail` cycles; a static phase error is not a settling
    error). None if it never does."""
    e_end = float(np.mean(e[-tail:]))
    bad = np.nonzero(np.abs(e - e_end) > frac * abs(e0 - e_end))[0]
    if not len(bad):
        return t[0]
    if bad[-1] + 1 >= len(t):
        return None
    return t[bad[-1] + 1]


def model_error(t_tr, e_tr, t_mo, e_mo, e0):
    """(model_err_pct, worst-cycle part, settle part, settle_tr, settle_mo).

    t_*, e_*: the fb edge times (s, from the same origin) and errors (s) of the transistor
    loop and the model. The model's errors are taken at the transistor's fb edges (nearest
    model cycle)."""
    t_tr, e_tr = np.asarray(t_tr), np.asarray(e_tr)
    t_mo, e_mo = np.asarray(t_mo), np.asarray(e_mo)
    idx = np.clip(np.searchsorted(t_mo, t_tr - 0.5 * L.T), 0, len(t_mo) - 1)
    diff = np.abs(e_tr - e_mo[idx])
    worst = 100 * float(diff.max()) / abs(e0)
    s_tr = settle_time(t_tr, e_tr, e0)
    s_mo = settle_time(t_mo, e_mo, e0)
    if s_tr is None or s_mo is None:
        return None, worst, None, s_tr, s_mo
    t_origin = t_tr[0]
    settle = 100 * abs(s_mo - s_tr) / max(s_tr - t_origin, L.T)
    return max(worst, settle), worst, settle, s_tr, s_mo
