"""The blocks bench: every leaf loaded by its next stage, at this corner, then the loop model
fitted to these runs and the control logic run with it from reset at every N.

VCO and quadrature generator (bench/blk_vco.py): the tuning table of every band, the range,
band overlap and KVCO per band, KVCO_P, ring power, start-up from the latched state; the lag
of a vprop step through the ring's control path (bench/blk_vco_dyn.py).
Drift (bench/blk_drift.py): the band chosen at one end of the supply, or of the temperature,
frozen, and the vint needed at the other end (design review L4). Divider (bench/blk_div.py):
right division for every N = 12..18 at 1.1 x the ring's highest frequency just measured. PFD, lock window, non-overlap (bench/blk_pfd.py). Pump and filter
(bench/blk_cp.py): current per code, up/down match, the filter's per-update transfer with the
real bias, pump, gm and filter connected. Bias and gm (bench/blk_gm.py): Gm,NEG, Gm,INT, the
nominal circuit's static phase error. The mismatch seeds (bias, gm and cp over 16 fixed seeds,
the static phase error over them) are the spread bench's (bench/spread.py, design review R3-1). The filter path through a
lost reference (bench/blk_hold.py, design review R3-5): vprop's and vint's drift over 2 us,
and here the held frequency from them (holdover_ppm). vint's preset (bench/blk_preset.py,
R3-4): its settling before each trim count and from power-up, its time constant and levels.

The model (model/): fitted to this run's figures and curves (model.fit), written to
$SIGNOFF_DIR/fit.json; then the logic (rtl/, cocotb on Icarus, tests/logic/lock_runs.py) runs
with it from reset at N = 12..18, with the nominal circuit's static phase error as gm's offset
(the worst die's lock runs are the spread bench's, design review R2-3). From those runs:
lock_us (the worst N), and with the band and pump code the logic chose at each N, the
closed-loop bandwidth and peaking over N (bw_min_mhz, bw_max_mhz, peaking_db) and, per N,
lock_us_nXX, bw_mhz_nXX, peaking_db_nXX, band_nXX, code_nXX, fc_mhz_nXX, fz_mhz_nXX,
kpki_model_nXX (KVCO_P over the fitted curve's slope). With the reference at 45 % and 55 %
duty (design review R3-7; duty_figures): the same over N with the REF window nonovl gave at
that duty (bw_duty_min_mhz, bw_duty_max_mhz, peaking_duty_db).

Figures combined here from this run's measurements:
  r_eff_kohm  = T / (C12 (1 - k1)), k1 measured (design review DR12), C12 from lf_q_ratio
  icp_reff_v  = Icp(code 0) x R_eff            (design review DR4: constant over corners)
  icp_reff_gm_v = Icp(code 0) x 2 / Gm,NEG     (the earlier reading, for DR12's comparison)
  fz_mhz      = KVCO_I a / (2 pi T KVCO_P)     (the architecture's f_z with a = (T/2) Gm,INT / C3)
  spe_ps, spe_vint_max_ps: the nominal circuit's static phase error (vint at vdd/2, and the
              worst over vint 0.15..0.55 V) at the pump current of the code the logic chose
              at N = 16: blk_gm's figures at 39 uA scaled by 39 uA / Icp(code)
"""
import json
import math
import numbers
import os
import sys

import spicerun as sr

T_REF = 4e-9
DIV_RATIOS = (1.1,)   # the row's ratio only: the CPU budget of the bench (8 min a corner)
# the leaf runs go in two processes side by side (the ring's, the filter's), each a worker
# with its own run folders and one ngspice thread a run; INSKEW_WORKERS=1 runs them in turn
WORKERS = int(os.environ.get("INSKEW_WORKERS", "2"))
LOCK_RUN_US = 14.0     # each lock run: reset, write of N, then this long (limit 10 us)


def numeric(d):
    return {k: v for k, v in d.items() if isinstance(v, numbers.Real) and not isinstance(v, bool)}


def plot_tuning(table):
    """Tuning curves of the eight bands, from this run's table, into $SIGNOFF_DIR."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.5, 3.8))
    for band in sorted(table):
        pts = sorted(table[band].items())
        if pts:
            ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, label="band %d" % band)
    ax.axhspan(3.0, 4.5, color="0.92")
    ax.set_xlabel("vint (V), vprop = vdd/2")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("Inskew ring, corner %s" % os.environ["SIGNOFF_CORNER"], fontsize=10)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(os.environ["SIGNOFF_DIR"], "tuning.png"), dpi=80)
    plt.close(fig)


def rtl_lock_runs(fit_path, q_os, ns=range(12, 19), run_us=LOCK_RUN_US):
    """The logic from reset with the model at each N (tests/logic/lock_runs.py), each run
    run_us long after the write of N. Returns {N: dict(lock_us, band, code, trim_d, vint,
    f_hz)}; raises when the run cannot be made."""
    sys.path.insert(0, os.path.join(sr.ROOT, "tests", "logic"))
    import run as logic_run
    build = os.path.join(os.environ["SIGNOFF_DIR"], "logic")
    os.makedirs(build, exist_ok=True)
    out = os.path.join(build, "lock_runs.json")
    if os.path.exists(out):
        os.remove(out)
    cases = logic_run.run("lock_runs", build, env=dict(
        INSKEW_FIT=fit_path, INSKEW_OUT=out, INSKEW_QOS="%.6e" % q_os,
        INSKEW_NS=",".join(str(n) for n in ns), INSKEW_RUN_US=str(run_us)))
    if not all(ok for _, ok in cases) or not os.path.exists(out):
        raise RuntimeError("the lock runs failed (log %s)" % build)
    with open(out) as f:
        return {int(k): v for k, v in json.load(f).items()}


def duty_figures(p, data, runs, emit):
    """The bandwidth and peaking over N with the reference at 45 % and 55 % duty (design review
    R3-7): the model with the REF window nonovl gave on transistors at that duty
    (bench/blk_pfd.py, phr_ns_d45, phr_ns_d55), its k1 and a moved with the window, k1 = 1 -
    T_REF Gm,NEG / C12 and a = T_REF Gm,INT / C3 at the measured Gm, and the band and code
    the logic chose (the trim counts the ring alone, which the duty does not reach). Prints
    bw_min_mhz_dXX, bw_max_mhz_dXX, peaking_db_dXX for each duty and bw_duty_min_mhz,
    bw_duty_max_mhz, peaking_duty_db over both, only where every N of both duties gave one."""
    from model import fit as F
    w50 = data.get("phr_ns")
    got = {}
    for tag in ("d45", "d55"):
        w = data.get("phr_ns_%s" % tag)
        if not w or not w50:
            print("# %s: no REF window measured at that duty; its figures are not printed" % tag)
            continue
        r = w / w50
        d = dict(p.d, k1=1 - (1 - p.k1) * r, a=p.a * r, phr_width=w * 1e-9)
        q = F.Params(d)
        bws, pks = [], []
        for n, run in sorted(runs.items()):
            dyn = q.dynamics(n, run["band"], run["code"])
            if dyn is None or dyn["bw"] is None or not dyn["stable"]:
                print("# %s, N = %d: no lock point or an unstable loop" % (tag, n))
                break
            bws.append(dyn["bw"])
            pks.append(dyn["peaking"])
        else:
            got[tag] = (min(bws), max(bws), max(pks))
            emit({"bw_min_mhz_%s" % tag: min(bws) / 1e6, "bw_max_mhz_%s" % tag: max(bws) / 1e6,
                  "peaking_db_%s" % tag: max(pks), "duty_window_ratio_%s" % tag: r})
    if len(got) == 2:
        emit(dict(bw_duty_min_mhz=min(g[0] for g in got.values()) / 1e6,
                  bw_duty_max_mhz=max(g[1] for g in got.values()) / 1e6,
                  peaking_duty_db=max(g[2] for g in got.values())))


def model_figures(data, gm, cp, emit):
    """Fit the model to this run, run the logic with it at every N, print the loop's figures.
    Returns the logic's runs ({N: dict}) or None."""
    sys.path.insert(0, sr.ROOT)
    from model import fit as F
    from model import figures as MF
    try:
        p = F.fit(data)
    except F.FitError as e:
        print("# model not fitted: %s; its figures are not printed" % e)
        return None
    fit_path = os.path.join(os.environ["SIGNOFF_DIR"], "fit.json")
    p.to_json(fit_path, header="fitted by bench/blocks.py at corner %s" % os.environ["SIGNOFF_CORNER"])
    print("# model fitted (%s for gm), written to %s" % (p.d["gm_iv_source"], fit_path))
    emit(dict(r_eff_kohm=p.r_eff() / 1e3, model_c12_ff=p.c12 * 1e15,
              model_q_gain_up=p.q_gain_up, model_q_gain_dn=p.q_gain_dn))
    # the nominal circuit's static phase error as gm's offset charge a cycle (blk_gm states
    # spe at its ICP, with its sign); the worst die's is the spread bench's (R2-3)
    spe39 = gm.get("spe_ps_plan39")
    q_os = spe39 * 1e-12 * 39e-6 if spe39 is not None else 0.0
    if spe39 is None:
        print("# no nominal static phase error measured: the lock runs use none")
    # the lock times take the nominal circuit's static phase error: where the sub-run that
    # measures it failed (sr.subrun), a lock run without it is not the row's figure, so the
    # lock times are left unprinted with it (design review R3-6)
    lock_input = not any(what == "gm window" for what, _ in sr.failed)
    if not lock_input:
        print("# lock_us, lock_us_n* and lock_us_gm_*: not printed, the sub-run 'gm window' that "
              "gives the lock runs' static phase error failed")
    try:
        runs = rtl_lock_runs(fit_path, q_os)
    except Exception as e:      # a build or simulation that failed: no lock figure
        print("# logic lock runs failed: %s" % e)
        return None
    figs, bws, pks, locks = {}, [], [], []
    all_in = True
    for n, r in sorted(runs.items()):
        figs["band_n%d" % n] = r["band"]
        figs["code_n%d" % n] = r["code"]
        figs["trim_d_n%d" % n] = r["trim_d"]
        if r["lock_us"] is not None:
            if lock_input:
                figs["lock_us_n%d" % n] = r["lock_us"]
            locks.append(r["lock_us"])
        else:
            all_in = False
            print("# N = %d: the logic never held lock" % n)
        dyn = p.dynamics(n, r["band"], r["code"])
        if dyn is None or dyn["bw"] is None or not dyn["stable"]:
            all_in = False
            print("# N = %d: band %d cannot lock N x fref inside vint's limits, or the loop is "
                  "unstable" % (n, r["band"]))
            continue
        figs["bw_mhz_n%d" % n] = dyn["bw"] / 1e6
        figs["peaking_db_n%d" % n] = dyn["peaking"]
        figs["fc_mhz_n%d" % n] = dyn["fc"] / 1e6
        figs["fz_mhz_n%d" % n] = dyn["fz"] / 1e6
        figs["kpki_model_n%d" % n] = dyn["ratio"]
        figs["vint_lock_n%d" % n] = dyn["vint"]
        bws.append(dyn["bw"])
        pks.append(dyn["peaking"])
    emit(figs)
    if all_in and len(bws) == len(runs):
        emit(dict(bw_min_mhz=min(bws) / 1e6, bw_max_mhz=max(bws) / 1e6, peaking_db=max(pks),
                  bw_spread=max(bws) / min(bws)))
    if all_in and len(locks) == len(runs) and lock_input:
        emit(dict(lock_us=max(locks)))
    duty_figures(p, data, runs, emit)
    # DR16: pull-in is limited by gm's large-signal current; the lock run of the N whose lock
    # point sits highest in vint, again with gm's curve replaced by its small-signal line
    vl = {n: figs["vint_lock_n%d" % n] for n in runs if "vint_lock_n%d" % n in figs}
    if vl:
        n_hi = max(vl, key=vl.get)
        lin = dict(p.d)
        lin["gm_iv"] = dict(vin=[-0.3, 0.3],
                            ineg=[-0.3 * p._neg.slope0(), 0.3 * p._neg.slope0()],
                            iint=[-0.3 * p._int_slope, 0.3 * p._int_slope])
        lin["gm_iv_source"] = "gm's small-signal slope as a straight line (DR16 comparison)"
        lin_path = os.path.join(os.environ["SIGNOFF_DIR"], "fit_gm_linear.json")
        F.Params(lin).to_json(lin_path)
        try:
            r = rtl_lock_runs(lin_path, q_os, ns=[n_hi])[n_hi]
            out = dict(gm_limit_n=n_hi)
            if runs[n_hi]["lock_us"] is not None and lock_input:
                out["lock_us_gm_curve"] = runs[n_hi]["lock_us"]
            if r["lock_us"] is not None and lock_input:
                out["lock_us_gm_linear"] = r["lock_us"]
            emit(out)
        except Exception as e:
            print("# DR16 lock run with a linear gm failed: %s" % e)
    dt = MF.trim_target(p)
    if dt is not None:
        print("# trim target that centres this corner's bandwidth: D_T = %.1f" % dt)
    return runs


def _ring_part():
    """Worker 1: ring and quadrature generator, the control path's lag, the drift, the
    divider against the ring's top. Each sub-run's simulation failure costs only its own
    figures (sr.subrun, design review R3-6)."""
    import blk_vco
    import blk_vco_dyn
    import blk_drift
    import blk_div
    out = {}
    table = sr.subrun("vco tuning", "the tuning table and every ring figure from it (fmin_ghz, "
                      "fmax_ghz, overlap_pct, fmax_w2_ghz, kvco_b*, kpki_*, kpch_*), with "
                      "div_fmax_ratio, the control lag and the model's figures, which need it",
                      blk_vco.tuning, default={})
    out["table"] = table
    vco = {}
    if table:
        vco = sr.subrun("vco figures", "fmin_ghz, fmax_ghz, overlap_pct, fmax_w2_ghz, KVCO_P and "
                        "kpki_*, kpch_* (with div_fmax_ratio, the control lag and the model's "
                        "figures, which need them)", blk_vco.figures, table, default={})
    s = sr.subrun("ring start", "start_ns", blk_vco.start_from_latch)
    if s is not None:
        vco["start_ns"] = s
    kpch = [v for k, v in vco.items() if k.startswith("kpch_n")]
    if kpch:
        # KVCO_P over the chord the trim counts, over N at this corner (design review L1)
        vco["kpch_min"], vco["kpch_max"] = min(kpch), max(kpch)
    out["vco"] = vco
    # the ring's control path in time, at the 4 GHz point (for the model)
    out["lag"] = (sr.subrun("vco control lag", "the control path's lag (and the model's figures,"
                            " which need it)", blk_vco_dyn.control_lag, int(vco["settle4_band"]),
                            vco["settle4_vint"], default={})
                  if "settle4_band" in vco else {})
    # drift of supply and temperature after the band search (design review L4)
    out["drift"] = sr.subrun("drift", "drift_supply_margin_mv, drift_temp_margin_mv and their "
                             "vint figures", blk_drift.figures, default={})
    # divider, against the ring's highest frequency of this corner
    out["div"] = (sr.subrun("divider range", "div_fmax_ratio", blk_div.fmax_ratio,
                            vco["fmax_ghz"] * 1e9, ratios=DIV_RATIOS)
                  if "fmax_ghz" in vco else None)
    out["retries"] = list(sr.retries)
    out["failed"] = list(sr.failed)
    return out


def _filter_part():
    """Worker 2: phase detector, lock window and phases; bias and gm; pump and filter; the
    filter path through a lost reference (design review R3-5) and vint's preset (R3-4). Each
    part's sub-runs fail alone (sr.subrun, design review R3-6)."""
    import blk_pfd
    import blk_cp
    import blk_gm
    import blk_hold
    import blk_preset
    out = dict(pfd=sr.subrun("pfd", "the PFD's, lock window's and phases' figures (nonovl_sw_ps, "
                             "lockwin_ok, lockwin_ok_rc, pfd_delay_*)", blk_pfd.measure, default={}))
    # gm's ideal phases take the widths nonovl just gave (its REF window is Gm,NEG's, DR12)
    blk_gm.set_phases(out["pfd"].get("phr_ns"), out["pfd"].get("phs_ns"))
    out["gm_all"] = blk_gm.measure()
    out["cp_all"] = blk_cp.run_all()
    out["hold"] = sr.subrun("holdover", "the hold_* drifts and holdover_ppm", blk_hold.measure,
                            out["pfd"], numeric(out["cp_all"]), default={})
    out["preset"] = sr.subrun("preset", "preset_settle_mv and the preset's figures (and the "
                              "model's preset)", blk_preset.measure, default={})
    out["notes"] = blk_hold.notes + blk_preset.notes
    out["retries"] = list(sr.retries)
    out["failed"] = list(sr.failed)
    return out


def leaf_runs(parts):
    """Run the parts (functions of no argument returning dicts) in WORKERS processes side by
    side, each in its own run folders with one ngspice thread a run; one worker runs them in
    turn in this process. A part's sub-runs that failed come back in its 'failed' (sr.subrun);
    any other error of a part raises here."""
    if WORKERS <= 1:
        res = [f() for f in parts]
    else:
        import concurrent.futures as cf
        import multiprocessing as mp
        with cf.ProcessPoolExecutor(max_workers=WORKERS, mp_context=mp.get_context("fork")) as ex:
            futs = [ex.submit(f) for f in parts]
            res = [f.result() for f in futs]
        for r in res:
            sr.retries.extend(r.get("retries", []))
            sr.failed.extend(r.get("failed", []))
    return res


def run(emit):
    import blk_gm

    data = dict(vdd=sr.vdd(), cscale=sr.param("cscale"), corner=os.environ["SIGNOFF_CORNER"])
    ring, filt = leaf_runs([_ring_part, _filter_part])

    # ring and quadrature generator
    table, vco = ring["table"], ring["vco"]
    for band in sorted(table):
        for v, f in sorted(table[band].items()):
            print("# band %d vint %.3f V: %.4f GHz" % (band, v, f))
    emit(numeric(vco))
    plot_tuning(table)
    data["table"] = table
    data.update(numeric(vco))
    emit(ring["lag"])
    data.update(ring["lag"])
    emit(ring["drift"])
    if ring["div"] is not None:
        for f in ring["div"].get("failures", []):
            print("# divider: %s" % f)
        emit(numeric(ring["div"]))
    else:
        print("# div_fmax_ratio: not measured (no ring top frequency)")

    # phase detector, lock window, non-overlap
    pfd = filt["pfd"]
    emit(numeric(pfd))
    data.update(numeric(pfd))

    # bias and gm; blk_gm states its static phase errors for the plan's 39 uA of pump
    # current (its spe figures, renamed here); the ones judged are rescaled below to the pump
    # current of the code the logic chose at N = 16
    gm_all = filt["gm_all"]
    gm = numeric(gm_all)
    plan = {k + "_plan39": gm.pop(k) for k in list(gm) if k.startswith("spe_")}
    emit(gm)
    emit(plan)
    data.update(gm)
    if gm_all.get("iv"):
        data["iv"] = gm_all["iv"]

    # pump and filter
    cp_all = filt["cp_all"]
    cp = numeric(cp_all)
    emit(cp)
    data.update(cp)
    if cp_all.get("q_width"):
        data["q_width"] = cp_all["q_width"]

    # vint's preset (design review R3-4): its settling, time constant and levels (the fit's)
    for note in filt.get("notes", []):
        print("# " + note)
    emit(filt["preset"])
    data.update(filt["preset"])
    # the filter path through a lost reference (R3-5): drifts, rates for the model, and the
    # held frequency with this run's KVCO_P and KVCO_I (chord of the 4 GHz point's band)
    import blk_hold
    emit(filt["hold"])
    data.update(filt["hold"])
    band4 = vco.get("settle4_band")
    kvi4 = vco.get("kvco_b%d" % int(band4)) if band4 is not None else None
    if vco.get("kvcop_ghz_v") and kvi4:
        emit(blk_hold.holdover(filt["hold"], vco["kvcop_ghz_v"] * 1e9, kvi4 * 1e9))
    else:
        print("# holdover_ppm: not computed (no KVCO at the 4 GHz point)")

    derived = {}
    if "icp_ua_c0" in cp and gm.get("gmneg_us"):
        derived["icp_reff_gm_v"] = cp["icp_ua_c0"] * 2 / gm["gmneg_us"]
    # DR12: the two readings of R_eff: from k1 measured at a 10 mV step, and from Gm,NEG's
    # charge per REF window, k1 = 1 - T_window Gm,NEG / C12 (C12 = 250 fF x cscale)
    if gm.get("gmneg_us") and gm.get("ref_window_ns") and "lf_k1_10mv" in cp:
        k1_gm = 1 - gm["ref_window_ns"] * 1e-9 * gm["gmneg_us"] * 1e-6 / (
            250e-15 * sr.param("cscale"))
        derived["lf_k1_gm"] = k1_gm
        derived["reff_readings_pct"] = 100 * abs((1 - cp["lf_k1_10mv"]) / (1 - k1_gm) - 1)
    band = vco.get("settle4_band")
    if band is not None and "lf_a" in cp and vco.get("kvcop_ghz_v"):
        kvi = vco.get("kvco_b%d" % int(band))
        if kvi:
            derived["fz_mhz"] = kvi * cp["lf_a"] / (2 * math.pi * T_REF * vco["kvcop_ghz_v"]) / 1e6
    emit(derived)

    # the model and the logic at every N
    runs = model_figures(data, plan, cp, emit)
    extra = {}
    if "icp_ua_c0" in cp and "lf_k1" in cp and "lf_q_ratio" in cp:
        sys.path.insert(0, sr.ROOT)
        from model import fit as F
        c1, c2, _ = F.dtlf_caps()
        c12 = (c1 + c2) * sr.param("cscale") / cp["lf_q_ratio"]
        k1 = cp.get("lf_k1_10mv", cp["lf_k1"])
        extra["icp_reff_v"] = cp["icp_ua_c0"] * 1e-6 * T_REF / (c12 * (1 - k1))
    # the nominal static phase error (design review DR5) at the pump current of the code the
    # logic chose at N = 16: spe = (T/2) I_neg(x0) / Icp, so blk_gm's figures scale by
    # 39 uA / Icp(code)
    if runs and 16 in runs:
        code = runs[16]["code"]
        icp = cp.get("icp_ua_c%d" % code)
        if icp:
            extra["spe_code"] = code
            extra["spe_icp_ua"] = icp
            for k, v in plan.items():
                extra[k[:-len("_plan39")]] = v * blk_gm.ICP / (icp * 1e-6)
    emit(extra)
