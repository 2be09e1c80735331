"""The loop model's parameters, fitted from one corner's block runs (no hand numbers).

fit(data) takes the figures and curves the blocks bench measured in its own run (the keys are
the benches' figure names) and returns Params:

  f(vint) per band      monotone cubic through the VCO bench's tuning table (GHz at each
                        vint), flat beyond its end points, evaluated at every step
  KVCO_P per band       kvcop_b<k> (GHz/V), else the one kvcop_ghz_v of the 4 GHz point;
                        a band with none takes the nearest band's (the loop bench measures
                        the band the logic chose at its lock point and sets it, set_kvco_p)
  I(code)               icp_ua_c0..c15 (the pump's DC sweep)
  pump charge / width   q_width (UP-only and DN-only pulses, design review L2): the slope of
                        Q against width over Icp, per polarity; 1 where not measured
  C12                   (C1 + C2 of spice/dtlf.spice) x cscale / lf_q_ratio (the measured
                        step of vprop over Q / C12); the C1 : C2 split from the netlist
  k1, a                 the filter's measured per-update transfer at the loop's small-signal
                        amplitude: k1 from lf_k1_10mv (else lf_k1), R_eff from k1 (design
                        review DR12); a from lf_a_upd, the REF phases of that run after the
                        first (the first after the preset carries a start-up transient of
                        gm's integral output: bench/blk_cp.py, lf_transfer_amp), else
                        lf_a_10mv, else lf_a
  vint's step at VP = 0 lf_c_upd_uv, from the same fit as lf_a_upd (vint_step0): gm's
                        integral offset in its switched operation, which sets where vint
                        stops and the slow tail after a step; where it was not measured the
                        DC sweep's offset stands
  gm's I-V              gm's DC sweep of +-0.3 V (iv: vin, ineg, iint; DR16), scaled so its
                        slope at zero gives the measured k1 and a over the REF phase's width;
                        a straight line of the measured slope where no sweep was run
  timing                phr_ns, phs_ns (the phases' widths), nonovl_delay_ps, pfd_delay_ps,
                        lockwin_window_ps
  spe                   spe_max_ps: the worst mismatch seed's static phase error at the
                        loop's pump code (second review, case 3)
  control lag           vco_lag_ps: how late a step of vprop reaches the ring's frequency
                        (bench/blk_vco_dyn.py); 0 where not measured
  preset                preset_tau_ns: the time constant of vint's settling toward vsel's
                        level (bench/blk_preset.py, design review R3-4); required
  hold drift            hold_vprop_rate_STOP and hold_vint_rate_STOP_LEVEL (mV/us, STOP low
                        or high, LEVEL vlo, vmid, vhi): vprop's and vint's drift in hold with
                        the reference stopped, the pump off (bench/blk_hold.py, design review
                        R3-5); where not measured the model holds them still and the logic
                        cases of a lost reference fail
  preset levels         lvl_vlo, lvl_vmid, lvl_vhi: the preset ladder's taps measured by
                        bench/blk_preset.py; the ladder's ratios of vdd where not measured
"""
import json
import os
import re

import numpy as np

from . import loop as L

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def dtlf_caps(path=None):
    """(C1, C2, C3) of the filter leaf before cscale, read from its netlist (F)."""
    text = open(path or os.path.join(ROOT, "spice", "dtlf.spice")).read()
    caps = {}
    for name in ("C1", "C2", "C3"):
        m = re.search(r"^%s\s+\S+\s+\S+\s+\{([\d.eE+-]+)([fpn])\*cscale\}" % name, text, re.M)
        if not m:
            raise ValueError("dtlf: no %s of the form {value*cscale}" % name)
        caps[name] = float(m.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9}[m.group(2)]
    return caps["C1"], caps["C2"], caps["C3"]


class Params:
    """Fitted parameters of one corner. Every number is stored plainly so that to_json and
    from_json round-trip; the curves are built from them."""

    def __init__(self, d):
        self.d = d
        self.vdd = d["vdd"]
        self.levels = d["levels"]
        self._bands = {int(b): L.Pchip([float(v) for v in row], [row[v] * 1e9 for v in row])
                       for b, row in d["table"].items()}
        self._kp = {int(b): v * 1e9 for b, v in d["kvcop"].items()}
        self._icp = {int(c): v for c, v in d["icp"].items()}
        self.q_gain_up = d.get("q_gain_up", 1.0)
        self.q_gain_dn = d.get("q_gain_dn", 1.0)
        self.c12 = d["c12"]
        self.c1 = d["c12"] * d["c1_share"]
        self.c2 = d["c12"] - self.c1
        self.k1 = d["k1"]
        self.a = d["a"]
        self.phr_width = d["phr_width"]
        self.phr_delay = d["phr_delay"]
        self.sw_delay = d["sw_delay"]
        self.sw_width = d["sw_width"]
        self.pfd_delay = d["pfd_delay"]
        self.lock_window = d["lock_window"]
        self.spe_max = d.get("spe_max", 0.0)
        self.lag = d.get("vco_lag", 0.0)
        # vint's preset time constant (s) and the drift rates in hold with the reference
        # stopped ({"low"|"high": {"vprop": V/s, "vint": V/s}}); None where not fitted
        self.preset_tau = d.get("preset_tau")
        self.hold_drift = d.get("hold_drift")
        iv = d["gm_iv"]
        neg = L.Table(iv["vin"], iv["ineg"])
        intg = L.Table(iv["vin"], iv["iint"])
        # scale: REF-phase charge slope = (1 - k1) C12 (Gm,NEG) and a x C3-equivalent (Gm,INT)
        self._neg_scale = (1 - self.k1) * self.c12 / (self.phr_width * neg.slope0())
        self._neg = neg
        self._int = intg
        self._int_slope = intg.slope0()
        # vint's measured step a REF phase gives at VP = 0 (vint_step0, V): gm's integral
        # output carries the offset current that gives it, in place of the DC sweep's own
        # offset; int_rate turns a current over the REF phase into a / slope x current, so
        # that current is vint_step0 x slope / a
        step0 = d.get("vint_step0")
        self._int_os = 0.0 if step0 is None else step0 * self._int_slope / self.a - intg(0.0)

    # ---- curves
    def bands(self):
        return sorted(self._bands)

    def f_band(self, band, vint):
        return self._bands[band](vint)

    def kvco_i(self, band, vint):
        return self._bands[band].slope(vint)

    def kvco_p(self, band):
        if band in self._kp:
            return self._kp[band]
        ks = sorted(self._kp)
        return self._kp[min(ks, key=lambda k: abs(k - band))]

    def set_kvco_p(self, band, kvco_p):
        """KVCO_P (Hz/V) of `band`, measured at its lock point, in place of what the fit
        had (the nearest band's where the band had none)."""
        self.d["kvcop"] = dict(self.d["kvcop"], **{str(int(band)): kvco_p / 1e9})
        self._kp[int(band)] = kvco_p

    def icp(self, code):
        return self._icp[int(code)]

    def i_neg(self, vp):
        return self._neg_scale * self._neg(vp)

    def i_int(self, vp):
        return self._int(vp) + self._int_os

    def int_rate(self, i_int):
        """dvint/dt for Gm,INT's current i_int: a = phr_width x slope / C3, so 1 / C3 = a /
        (phr_width x slope)."""
        return i_int * self.a / (self.phr_width * self._int_slope)

    def vint_for(self, band, f):
        return self._bands[band].inverse(f)

    def r_eff(self):
        return L.r_eff(self.k1, self.c12)

    # ---- the loop at a lock point
    def lock_point(self, n, band):
        """(vint, KVCO_I, KVCO_P) of `band` at N x fref; None if the band cannot reach it
        inside vint's limits."""
        f = n * L.FREF
        v = self.vint_for(band, f)
        if v is None or not (L.VINT_MIN <= v <= L.VINT_MAX):
            return None
        return v, self.kvco_i(band, v), self.kvco_p(band)

    def dynamics(self, n, band, code):
        """Bandwidth (Hz), peaking (dB), stable, f_c, f_z, KVCO_P / KVCO_I at the lock point."""
        lp = self.lock_point(n, band)
        if lp is None:
            return None
        v, ki, kp = lp
        icp = self.icp(code) * 0.5 * (self.q_gain_up + self.q_gain_dn)
        bw, pk, stable = L.bandwidth_peaking(self.k1, self.a, icp, self.c12, kp, ki, n)
        return dict(vint=v, kvco_i=ki, kvco_p=kp, bw=bw, peaking=pk, stable=stable,
                    fc=L.crossover(icp, self.k1, self.c12, kp, n), fz=L.zero(ki, self.a, kp),
                    ratio=kp / ki)

    # ---- storage
    def to_json(self, path, header=None):
        d = dict(self.d)
        if header:
            d = dict(_generated=header, **d)
        with open(path, "w") as f:
            json.dump(d, f, indent=1, sort_keys=True)
            f.write("\n")

    @classmethod
    def from_json(cls, path):
        with open(path) as f:
            d = json.load(f)
        d.pop("_generated", None)
        return cls(d)


class FitError(ValueError):
    """A figure the fit needs was not measured: the model's figures stay unprinted."""


def _need(data, *keys):
    for k in keys:
        if data.get(k) is None:
            raise FitError("the fit needs %s, which this run did not measure" % k)
    return [data[k] for k in keys]


def fit(data):
    """Params from one corner's measurements (a dict keyed by the benches' figure names, with
    'table' the VCO's tuning table {band: {vint: GHz}}, 'vdd', 'cscale', and the optional
    curves 'iv' (gm) and 'q_width' (pump))."""
    vdd, cscale = _need(data, "vdd", "cscale")
    table = data.get("table") or {}
    rows = {int(b): {float(v): float(f) for v, f in row.items()} for b, row in table.items()
            if len(row) >= 2}
    if not rows:
        raise FitError("the fit needs the VCO's tuning table")
    kvcop = {b: data["kvcop_b%d" % b] for b in range(8) if data.get("kvcop_b%d" % b)}
    if not kvcop:
        kp = _need(data, "kvcop_ghz_v")[0]
        kvcop = {int(data.get("settle4_band", 3)): kp}
    icp = {c: data["icp_ua_c%d" % c] * 1e-6 for c in range(16) if data.get("icp_ua_c%d" % c)}
    if len(icp) < 16:
        raise FitError("the fit needs the pump current of all 16 codes")
    k1 = data.get("lf_k1_10mv", data.get("lf_k1"))
    a = data.get("lf_a_upd", data.get("lf_a_10mv", data.get("lf_a")))
    if k1 is None or a is None:
        raise FitError("the fit needs the filter's measured k1 and a")
    (q_ratio,) = _need(data, "lf_q_ratio")
    c1, c2, _ = dtlf_caps()
    c12 = (c1 + c2) * cscale / q_ratio
    phr_ns, phs_ns, pfd_ps = _need(data, "phr_ns", "phs_ns", "pfd_delay_ps")
    win_ps = data.get("lockwin_window_ps")     # only the logic's lock runs need it
    d = dict(vdd=vdd, cscale=cscale, corner=data.get("corner"),
             levels=dict(vlo=vdd / 2 - 0.1 * vdd / 0.7, vmid=vdd / 2, vhi=vdd / 2 + 0.1 * vdd / 0.7),
             table={str(b): {"%.4f" % v: f for v, f in sorted(r.items())} for b, r in rows.items()},
             kvcop={str(b): v for b, v in kvcop.items()},
             icp={str(c): v for c, v in icp.items()},
             c12=c12, c1_share=c1 / (c1 + c2), k1=k1, a=a,
             phr_width=phr_ns * 1e-9, phr_delay=(data.get("nonovl_delay_ps") or 0.0) * 1e-12,
             sw_delay=(data.get("nonovl_gap_ps") or 30.0) * 1e-12,
             sw_width=phs_ns * 1e-9, pfd_delay=pfd_ps * 1e-12,
             lock_window=None if win_ps is None else win_ps * 1e-12,
             spe_max=(data.get("spe_max_ps") or 0.0) * 1e-12,
             vco_lag=(data.get("vco_lag_ps") or 0.0) * 1e-12)
    if data.get("lvl_vlo") is not None:
        d["levels"] = dict(vlo=data["lvl_vlo"], vmid=data["lvl_vmid"], vhi=data["lvl_vhi"])
    # vint's preset (design review R3-4): the time constant of its settling toward vsel's
    # level, fitted by the bias and dtlf run (bench/blk_preset.py, preset_tau_ns)
    (tau_ns,) = _need(data, "preset_tau_ns")
    d["preset_tau"] = tau_ns * 1e-9
    # vprop's and vint's drift in hold with the reference stopped low and high (design review
    # R3-5): the filter path's run over its hold, after lor (bench/blk_hold.py); the logic
    # cases of a lost reference need it, the lock runs do not. vint's rate depends on its
    # level (measured at vsel's three levels): the model interpolates it at its vint
    rates = {}
    for stop in ("low", "high"):
        vp = data.get("hold_vprop_rate_%s" % stop)
        vi = [data.get("hold_vint_rate_%s_%s" % (stop, lvl)) for lvl in ("vlo", "vmid", "vhi")]
        if vp is not None and None not in vi:
            rates[stop] = dict(vprop=vp * 1e-3 / 1e-6,
                               vint_at=[d["levels"][k] for k in ("vlo", "vmid", "vhi")],
                               vint=[x * 1e-3 / 1e-6 for x in vi])
    if len(rates) == 2:
        d["hold_drift"] = rates
    if data.get("lf_c_upd_uv") is not None:
        d["vint_step0"] = data["lf_c_upd_uv"] * 1e-6
    # pump charge against width (L2): slope over Icp per polarity, at the codes measured
    qw = data.get("q_width")
    if qw:
        w = np.asarray(qw["width"], float)
        codes = np.asarray(qw["code"], int)
        for key, name in (("q_up", "q_gain_up"), ("q_dn", "q_gain_dn")):
            q = np.abs(np.asarray(qw[key], float))
            g = []
            for c in sorted(set(codes)):
                s = codes == c
                if s.sum() >= 2:
                    g.append(np.polyfit(w[s], q[s], 1)[0] / icp[int(c)])
            if g:
                d[name] = float(np.mean(g))
    # gm's large-signal I-V (DR16), else its measured slope as a straight line
    iv = data.get("iv")
    if iv and len(iv.get("vin", [])) >= 5:
        d["gm_iv"] = dict(vin=[float(x) for x in iv["vin"]], ineg=[float(x) for x in iv["ineg"]],
                          iint=[float(x) for x in iv["iint"]])
        d["gm_iv_source"] = "gm's DC sweep"
    else:
        gn, gi = _need(data, "gmneg_us", "gmint_us")
        d["gm_iv"] = dict(vin=[-0.3, 0.3], ineg=[-0.3 * gn * 1e-6, 0.3 * gn * 1e-6],
                          iint=[-0.3 * gi * 1e-6, 0.3 * gi * 1e-6])
        d["gm_iv_source"] = "a straight line of the window run's Gm (no DC sweep in this run)"
    return Params(d)
