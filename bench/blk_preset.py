"""vint's preset: its settling from power-up and before each trim count (design review R3-4).

    python3 bench/blk_preset.py CORNER [RUN_FOLDER]   (tt, ss or ff; default /tmp/run_preset/CORNER)

One plain deck, bench/decks/preset.sp: bias, dtlf and gm (outint on vint), the supply ramped
from 0 V over 100 ns, the logic's 64-cycle bias wait at vsel = vmid, then vsel stepped as the
trim steps it, vmid, vlo, vhi, vmid, 32 reference cycles each.

Figures (each from this run):
  preset_settle_mv      vint's greatest distance from the selected level (the preset ladder's
                        tap, dtlf's plo, pmid or phi) at the end of each 32-cycle step, where
                        the trim's next count starts (project row preset_settle_mv, 0.5 mV)
  preset_settle_mv_vmid1, _vlo, _vhi, _vmid2   the same at each step
  preset_powerup_mv     vint's distance from pmid at the end of the bias wait, from 0 V
  preset_vref_powerup_mv   vref there, against its value at the end of the run
  preset_tau_ns         the time constant of vint's settling: the largest over the three
                        steps of a straight-line fit of ln |vint - level| against time, from
                        where the distance is 5 % of the step down to 0.2 % of it (the
                        model's preset, model/loop.py)
  lvl_vlo, lvl_vmid, lvl_vhi   the taps (V) at the ends of the vlo, vmid (last) and vhi
                        steps: the levels the model presets vint to (model/fit.py)
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

T = 4e-9
TRAMP = 100e-9      # the supply's ramp (design review R3-4's power-up)
WAIT = 64           # the logic's bias wait (rtl/seq.sv, BIAS_CYC)
NSTEP = 32          # the trim's settle before each count (rtl/ctrl.sv, m_settle)
notes = []


def _tau(t, v, level, t0, t1, step):
    """Time constant of v approaching level between t0 and t1: ln |v - level| against t,
    fitted where the distance is between 5 % and 0.2 % of the step; None when fewer than
    four points fall there."""
    sel = (t > t0) & (t <= t1)
    e = np.abs(v[sel] - level)
    tt = t[sel]
    win = (e < 0.05 * abs(step)) & (e > 0.002 * abs(step))
    if win.sum() < 4:
        return None
    slope = np.polyfit(tt[win], np.log(e[win]), 1)[0]
    return -1.0 / slope if slope < 0 else None


def measure():
    vec = ["v(vint)", "v(vref)", "v(xlf.plo)", "v(xlf.pmid)", "v(xlf.phi)"]
    tw = TRAMP + WAIT * T
    ts = [tw + k * NSTEP * T for k in range(1, 5)]
    m, d = sr.run_deck("preset", "preset", params=dict(tramp=TRAMP, wait=WAIT, nstep=NSTEP),
                       stop=ts[-1], vectors=vec)
    figs = {}
    need = ("viw", "vmw", "vrw", "vr4", "vi1", "vm1", "vi2", "vl2", "vi3", "vh3", "vi4", "vm4")
    if any(m.get(k) is None for k in need):
        notes.append("preset: a measure was not found; no preset figures")
        return figs
    figs["preset_powerup_mv"] = abs(m["viw"] - m["vmw"]) * 1e3
    figs["preset_vref_powerup_mv"] = abs(m["vrw"] - m["vr4"]) * 1e3
    steps = (("vmid1", "vi1", "vm1"), ("vlo", "vi2", "vl2"), ("vhi", "vi3", "vh3"),
             ("vmid2", "vi4", "vm4"))
    for name, vi, lv in steps:
        figs["preset_settle_mv_" + name] = abs(m[vi] - m[lv]) * 1e3
    figs["preset_settle_mv"] = max(figs["preset_settle_mv_" + s[0]] for s in steps)
    figs["lvl_vlo"], figs["lvl_vmid"], figs["lvl_vhi"] = m["vl2"], m["vm4"], m["vh3"]
    # the time constant over the three steps of the trim (vlo, vhi, vmid)
    t, vi = d["time"], d["v(vint)"]
    taus = []
    for k, (lv, prev) in enumerate((("vl2", "vm1"), ("vh3", "vl2"), ("vm4", "vh3"))):
        tau = _tau(t, vi, m[lv], ts[k], ts[k + 1], m[lv] - m[prev])
        if tau is None:
            notes.append("preset: no settling seen in step %d for the time constant" % (k + 2))
            return figs
        taus.append(tau)
    figs["preset_tau_ns"] = max(taus) * 1e9
    return figs


if __name__ == "__main__":
    sr.alone(measure, "preset", notes)
