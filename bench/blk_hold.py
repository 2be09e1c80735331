"""Holdover: the filter path through a lost reference (design review R3-5).

    python3 bench/blk_hold.py CORNER [RUN_FOLDER]   (tt, ss or ff; default /tmp/run_hold/CORNER)

Two plain decks, one after the other: bench/decks/hold_stop.sp runs bias, cp, dtlf and gm at
lock for six cycles, stops the
reference and runs on to 10 ns after the logic's lor (20 divided cycles after the last
edge: cp_en = 0, hold = 1, as rtl/ctrl.sv leaves them); bench/decks/hold.sp starts from its
vprop, vint and vx and holds for the rest of the 2 us from the last edge, where nothing
switches (so its step grows). The lock is the loop's: fb late on the PFD's delayed
reference by the static phase error that holds vprop where the filter's measured transfer
holds it (VP = -c / a, c and a from bench/blk_cp.py's lf_c_upd_uv and lf_a_upd; e = VP C12
(1 - k1) / Icp at the deck's code 10), and the clocked leaves' stand-ins take this corner's
timing from bench/blk_pfd.py. vint's drift depends on its level (the preset's open gates
leak most near the rails), so the hold runs three times from the stop's end, with vint
moved to vsel's three levels (vlo, vmid, vhi of the ladder ratios); vprop's drift is taken
from the vmid run alone (the comment in measure() says why). hold.sp runs on a netlist
written here: the leaves and .ic lines for gm's and cp's other capacitors' nodes, from
hold_stop.sp's end.

The reference stopped low and stopped high are one run (design review R3-7): nonovl answers
the reference's rising edge only, so after the last edge its whole REF window and the SW phase
after it come whatever level the reference keeps, and the PFD answers edges only; the
stand-ins of the decks are then the same for both stops, and the figures of both STOP names
below are that one run's (a comment line says so).

Figures (mV over the 2 us from the last reference edge; STOP is low or high, LEVEL vlo,
vmid or vhi):
  hold_vprop_drift_mv_STOP          vprop's change, at vint = vmid (the stop run carried on)
  hold_vprop_lor_mv_STOP            the part of it up to 10 ns after lor
  hold_vint_drift_mv_STOP_LEVEL     vint's change
  hold_vprop_rate_STOP              hold_vprop_drift_mv_STOP over the 2 us (mV/us): the
                                    model's rate from the stop (model/fit.py)
  hold_vint_rate_STOP_LEVEL         hold_vint_drift_mv_STOP_LEVEL over the 2 us (mV/us)
  hold_vx_lor_mv_STOP               vx at lor (DN has pulled it down since the stop)
  hold_terr_ps                      the lock's static phase error the decks ran with
The blocks bench turns the drifts into the held frequency with its own KVCO figures
(holdover_ppm, bench/blocks.py).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

T = 4e-9
NLOR = 20            # divided cycles from the last reference edge to lor (the logic's limit)
THOLD = 2e-6         # the hold, from the last reference edge (design review R3-5)
TLAST = 25e-9        # the last reference edge in hold_stop.sp
TEND = 10e-9         # hold_stop.sp runs on this long after lor
C12_NOM = 250e-15    # C1 + C2 of dtlf before cscale
LEVELS = {"vmid": 7.0 / 14, "vlo": 5.0 / 14, "vhi": 9.0 / 14}   # the ladder ratios
notes = []


def lock_terr(cp):
    """fb's static phase error (s) at lock with the deck's code 10: VP = -c / a holds vint
    still, and the pump then makes up what Gm,NEG takes at that VP: e = VP C12 (1 - k1) /
    Icp. None when the filter's figures are missing."""
    a, c = cp.get("lf_a_upd"), cp.get("lf_c_upd_uv")
    k1 = cp.get("lf_k1_10mv", cp.get("lf_k1"))
    q, icp = cp.get("lf_q_ratio"), cp.get("icp_ua_c10")
    if None in (a, c, k1, q, icp) or not a or not icp:
        return None
    vp = -c * 1e-6 / a
    c12 = C12_NOM * sr.param("cscale") / q
    return vp * c12 * (1 - k1) / (icp * 1e-6)


def timing(pfd):
    """The clocked leaves' timing for the stand-ins, from bench/blk_pfd.py's figures of this
    run; None when one is missing (no hold figure is then printed)."""
    keys = dict(tpfd="pfd_delay_ps", trst="pfd_reset_ps", dphr="nonovl_delay_ps",
                dphs="nonovl_gap_ps")
    out = {}
    for p, k in keys.items():
        if pfd.get(k) is None:
            return None
        out[p] = pfd[k] * 1e-12
    if pfd.get("phs_ns") is None or pfd.get("phr_ns") is None:
        return None
    out["wphs"] = pfd["phs_ns"] * 1e-9
    out["wphr"] = pfd["phr_ns"] * 1e-9
    return out


# the measures of hold_stop.sp's end that start hold.sp's other capacitors' nodes: gm's
# sampled corrections and vref. Not cp's: with them held as well the operating point failed
# at ff with the reference stopped high (cp's dump still 0.2 V low 10 ns after lor), and cp
# reaches only vx, which SW1's tie keeps from vprop (dtlf)
STATE = dict(c4n="xgm.c4n", c4nr="xgm.c4nr", c4i="xgm.c4i", c4ir="xgm.c4ir", vre="vref")


# gm's outint correction and its twin follow vint in hold (the twin samples vint itself,
# spice/gm.spice): they move with vint when the hold starts it at another level
WITH_VINT = ("c4i", "c4ir")


def _state_netlist(m, tag, shift):
    """This run's netlist with .ic lines for the nodes of STATE at their measured values
    (those of WITH_VINT moved by shift, vint's move), written into the run's folder; None
    when one was not measured."""
    if any(m.get(k) is None for k in STATE):
        return None
    path = os.path.join(os.environ["SIGNOFF_DIR"], "%s_netlist.spice" % tag)
    with open(path, "w") as f:
        f.write(open(os.environ["SIGNOFF_NETLIST"]).read())
        f.write("\n* the held state at hold_stop.sp's end (bench/blk_hold.py)\n")
        f.write(".ic %s\n" % " ".join("v(%s)=%.9g" % (node, m[k] + (shift if k in WITH_VINT else 0))
                                      for k, node in STATE.items()))
    return path


def measure(pfd, cp):
    """The holdover figures (see the module's docstring). pfd, cp: the figures of
    bench/blk_pfd.py and bench/blk_cp.py from this run."""
    tm = timing(pfd)
    terr = lock_terr(cp)
    if tm is None or terr is None:
        notes.append("hold: no clocked-leaf timing or filter transfer measured; no hold figures")
        return {}
    vd = sr.vdd()
    figs = {"hold_terr_ps": terr * 1e12}
    t_lor = TLAST + NLOR * T
    t_rest = THOLD - (t_lor + TEND - TLAST)       # hold.sp's length
    notes.append("hold: the reference stopped low and stopped high are one run (nonovl's REF "
                 "window has its own width, design review R3-7): the _low and _high figures "
                 "are both that run's")
    for stop in ("low",):
        m, _ = sr.run_deck("hold_stop", "hold_stop",
                           params=dict(nlor=NLOR, tend=TEND, terr=terr, **tm),
                           stop=t_lor + TEND, family="hold_stop")
        need = ("vp0", "vi0", "vpe", "vie", "vxe", "vxh")
        if any(m.get(k) is None for k in need):
            notes.append("hold_stop_%s: a measure was not found; no figures for it" % stop)
            continue
        figs["hold_vx_lor_mv_%s" % stop] = m["vxh"] * 1e3
        for lvl, ratio in LEVELS.items():
            shift = (ratio - LEVELS["vmid"]) * vd
            vi_start = m["vie"] + shift
            # the netlist of hold.sp: the leaves and the state of gm's and cp's capacitors at
            # the stop run's end (hold.sp's comments say why)
            net = _state_netlist(m, "hold_%s_%s" % (stop, lvl), shift)
            if net is None:
                notes.append("hold_stop_%s: a capacitor's node was not measured" % stop)
                break
            h, _ = sr.run_deck("hold_%s" % lvl, "hold",
                               params=dict(thold=t_rest, vp0=m["vpe"],
                                           vi0=vi_start, vx0=m["vxe"]),
                               stop=t_rest, family="hold", netlist=net)
            if h.get("vp1") is None or h.get("vi1") is None:
                notes.append("hold_%s_%s: a measure was not found" % (stop, lvl))
                continue
            # from the last reference edge: the stop's run, then the hold's. vprop's drift is
            # the vmid run's, the stop run carried on unchanged: moving vint (and gm's outint
            # correction with it) to another level starts gm's offset loops off their state,
            # and vprop, on gm's input gates, drifted with them (-0.61 against -0.89 mV at tt,
            # reference stopped high, design runs); vint's drift is each level's own
            dvi = (m["vie"] - m["vi0"]) + (h["vi1"] - vi_start)
            figs["hold_vint_drift_mv_%s_%s" % (stop, lvl)] = dvi * 1e3
            figs["hold_vint_rate_%s_%s" % (stop, lvl)] = dvi * 1e3 / (THOLD * 1e6)
            if lvl == "vmid":
                dvp = h["vp1"] - m["vp0"]
                figs["hold_vprop_drift_mv_%s" % stop] = dvp * 1e3
                figs["hold_vprop_lor_mv_%s" % stop] = (m["vpe"] - m["vp0"]) * 1e3
                figs["hold_vprop_rate_%s" % stop] = dvp * 1e3 / (THOLD * 1e6)
    # the one run stands for the reference stopped high as well (the module's docstring)
    for k in list(figs):
        if "_low" in k:
            figs[k.replace("_low", "_high")] = figs[k]
    return figs


def holdover(figs, kvco_p, kvco_i, f_hz=4e9):
    """The held frequency's change after 2 us, KVCO_P x vprop's drift + KVCO_I x vint's,
    as ppm of f_hz, for each stop and vint level; kvco_p, kvco_i in Hz/V. Returns
    {name: value} with holdover_ppm_STOP (the worst level) and holdover_ppm (the worse stop)
    only where every level was measured."""
    out = {}
    for stop in ("low", "high"):
        worst = None
        dvp = figs.get("hold_vprop_drift_mv_%s" % stop)
        for lvl in LEVELS:
            dvi = figs.get("hold_vint_drift_mv_%s_%s" % (stop, lvl))
            if dvp is None or dvi is None:
                worst = None
                break
            df = kvco_p * dvp * 1e-3 + kvco_i * dvi * 1e-3
            ppm = abs(df) / f_hz * 1e6
            out["holdover_ppm_%s_%s" % (stop, lvl)] = ppm
            worst = ppm if worst is None else max(worst, ppm)
        if worst is not None:
            out["holdover_ppm_%s" % stop] = worst
    if "holdover_ppm_low" in out and "holdover_ppm_high" in out:
        out["holdover_ppm"] = max(out["holdover_ppm_low"], out["holdover_ppm_high"])
    return out


if __name__ == "__main__":
    import blk_pfd
    import blk_cp
    sr.alone(lambda: measure(blk_pfd.measure(), blk_cp.run_all()), "hold", notes)
