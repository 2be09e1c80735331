"""The loop bench: the whole Inskew loop on transistors at N = 16 (4 GHz).

1. This corner's block runs (VCO tuning, PFD and phases, gm, pump and filter), the loop model
   fitted to them (model/fit.py), and the logic run with that model from reset at N = 16
   (tests/logic/lock_runs.py): the band and pump code it chooses are the loop's, as after
   the product's own band search and trim.
2. Two short open-loop runs of the top deck (pump off, gm windows shut): the first at the
   model's vint, the second a slope's step from it, which measures the open-loop frequency
   the loop starts from and times the first divided edge.
3. The closed-loop run, from that start with the reference placed 200 ps ahead of the
   divided clock, for 200 ns (the architecture allows at most 400). Over its last 100 ns:
   frequency error, static phase error (fb against the PFD's delayed reference), reference
   spur from the output edges, supply power (quadrature generator and its loads included).
   Figures that need a lock (spur, power, phase error) are printed only when the loop held
   lock over the last 100 ns: every fb edge within the lock window (250 ps) of the delayed
   reference.
4. The model from the same start (same N, band, code, vprop and first phase error, and the
   transistor run's measured open-loop frequency, design review DR14): model_err_pct, the
   larger of the worst-cycle difference of e[n] over the run as a share of the first error
   and the difference of the times to settle within 10 % as a share of the transistor's;
   both start frequencies (start_f_tr_ghz, start_f_model_ghz: the model's curve at the
   transistor run's vint).

A simulation that fails after the whole retry ladder (design review R3-6): in step 1 each
block run is a sub-run of its own (sr.subrun), named with what it costs (the fit, and with it
every later figure); in steps 2 to 4 each run needs the one before it, so a failed run ends
the bench there, after the figures already printed. Either way the bench exits 1 (DR7).
"""
import os
import sys

import numpy as np
import spicerun as sr
import loop

N = 16
F_OUT = N * loop.FREF
PHASE_ERR0 = 200e-12        # the starting phase error (fb late)
STOP = 200e-9               # at most 400 ns of loop (architecture, bench time): lock settles
                            # within about 60 ns at every corner, so 200 ns leaves a 100 ns window
                            # from 100 ns on
RUN_TIMEOUT = 3300          # s, the closed-loop run (ff at a 4 ps step took over 30 min in CI)
WINDOW = 100e-9             # figures over the last 100 ns
LOCK_WIN = 250e-12          # lock window (design review DR5)
STEP = 1.0 / (50 * F_OUT)   # 50 steps a cycle


def run_steps(name, make_body, stop, vectors, timeout=1800, step=None, ladder=True):
    """sr.run of a loop deck at the largest step `step` (default STEP). A convergence stop
    ("timestep too small", seen at ff) is retried by sr.run down its fixed ladder (design
    review L5), and the later runs of this bench start from the rung that worked (family
    "loop"), so the long closed-loop run is not first tried at a step that already failed.
    ladder=False: one fixed step, no retry (the step study, bench/step_study.py)."""
    return sr.run(name, make_body(step or STEP), stop=stop, vectors=vectors, timeout=timeout,
                  family="loop", ladder=ladder)


def open_loop(band, code, vint0, ics, name, edges=True, step=None, ladder=True):
    """Top deck with the loop opened at the pump (cp_en = 0) and the filter running as in the
    closed loop (hold = 0: SW1 shares, gm's windows open, its sampling and input switches
    work): ring frequency at vint0 and the time of the first divided edge and of the first
    delayed reference edge. With hold = 1 instead (filter still) the ring ran 0.4 to 0.5 %
    faster than it then ran in the closed loop at the same vint and vprop (a regression of
    the closed-loop ring's frequency on vprop and vint, loop bench at tt at commit c4b907b),
    an offset the model's start would not know; the open-loop run alone gave 4.00004 GHz
    with hold = 1 and 3.98906 GHz with hold = 0 (0.27 %, band 3, vint 0.31648 V, tt).

    edges=False: the frequency only (the first run, which only refines vint), from the q0
    edges of 3 to 7 ns (16 ring cycles); the run stops at 7 ns and returns (f, None, None)."""
    # reset is released at 5 ns; the first divided edge about 16 ring cycles later
    stop = 11e-9 if edges else 7e-9
    _, d = run_steps(name, lambda step: loop.deck(band, code, N, vint0, t_ref0=1e-9, stop=stop,
                                                  ics=ics, cp_en=False, step=step, hold=False),
                     stop, ["v(q0)", "v(xtop.fb)", "v(xtop.refd)"], step=step, ladder=ladder)
    t = d["time"]
    tq = sr.full_swing_cycles(t, d["v(q0)"])
    tq = tq[tq > 3e-9]
    # edges from the start-up of the leaves' inner nodes (uic) come before the reset release
    # and the first reference edge (1 ns): only later ones count
    tf = loop.edges(t, d["v(xtop.fb)"])
    tf = tf[tf > loop.T_RST]
    tr = loop.edges(t, d["v(xtop.refd)"])
    tr = tr[tr > 1e-9]
    if len(tq) < (16 if edges else 12) or (edges and (len(tf) < 1 or len(tr) < 1)):
        return None
    f = (len(tq) - 1) / (tq[-1] - tq[0])
    if not edges:
        return f, None, None
    return f, tf[0], tr[0] - 1e-9


def plot(t, err_t, err, vint, vprop, path, corner, model=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    ax[0].plot(err_t * 1e9, err * 1e12, ".-", ms=3, label="transistors")
    if model is not None:
        ax[0].plot(model[0] * 1e9, model[1] * 1e12, "-", lw=1, label="model")
        ax[0].legend(fontsize=8)
    ax[0].axhspan(-LOCK_WIN * 1e12, LOCK_WIN * 1e12, color="0.9")
    ax[0].set_ylabel("fb - refd (ps)")
    ax[0].set_title("Inskew transistor loop, N = 16, corner %s" % corner, fontsize=10)
    ax[1].plot(t * 1e9, vint, label="vint")
    ax[1].plot(t * 1e9, vprop, label="vprop")
    ax[1].set_ylabel("V")
    ax[1].set_xlabel("time (ns)")
    ax[1].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def _ring_fit():
    """The ring's runs the fit needs: its tuning, the 4 GHz figures and the control lag. A
    sub-run whose simulation fails after the whole retry ladder is named and costs the fit,
    so the loop is not run (sr.subrun, design review R3-6)."""
    import blk_vco
    import blk_vco_dyn
    data = {}
    why = "the fit of the model, so every figure of the loop run"
    table = sr.subrun("vco tuning", why, blk_vco.tuning, default={})
    data["table"] = table
    # the 4 GHz figures only (the loop runs near 4 GHz; KVCO_P of the other bands is not needed)
    if table:
        data.update({k: v for k, v in sr.subrun("vco figures", why, blk_vco.figures, table,
                                                loop_only=True, default={}).items()
                     if isinstance(v, (int, float))})
    if "settle4_band" in data:
        data.update(sr.subrun("vco control lag", why, blk_vco_dyn.control_lag,
                              int(data["settle4_band"]), data["settle4_vint"], default={}))
    data["retries"] = list(sr.retries)
    data["failed"] = list(sr.failed)
    return data


def _filter_fit():
    """The phases' widths, the PFD's delay, gm's Gm and I-V, the pump's current per code, the
    filter's per-update transfer and vint's preset (each a sub-run, as in _ring_fit)."""
    import blk_cp
    import blk_gm
    import blk_pfd
    data = {}
    why = "the fit of the model, so every figure of the loop run"
    sr.subrun("pfd nonovl", why, blk_pfd.run_nonovl, data)      # the phases' widths
    sr.subrun("pfd delay", why, blk_pfd.run_delay, data)        # the PFD's reference delay
    # gm's I-V from its DC sweep: the model reads the curve, not the window run's Gm, which it
    # takes only when the sweep gave no curve (model/fit.py), so the window run is made then
    dc = sr.subrun("gm dc", why, blk_gm.dc_run, default={})
    if dc.get("iv"):
        data["iv"] = dc["iv"]
    else:
        data.update({k: v for k, v in sr.subrun("gm window", why, blk_gm.window_run,
                                                default={}).items()
                     if isinstance(v, (int, float))})
    # the pump's current per code (the code sweep); its match and power sweeps feed no input
    # of the model
    data.update(sr.subrun("pump code", why, blk_cp.pump_dc, match=False, default={}))
    data.update(sr.subrun("filter transfer", why, blk_cp.lf_transfer_amp,
                          icp=data.get("icp_ua_c10", 0) * 1e-6 or None, default={}))
    # vint's preset, its time constant and levels (design review R3-4): the logic's trim at
    # N = 16 counts with it (bench/blk_preset.py)
    import blk_preset
    data.update(sr.subrun("preset", why, blk_preset.measure, default={}))
    data["retries"] = list(sr.retries)
    data["failed"] = list(sr.failed)
    return data


def fit_data():
    """This corner's runs that the model's fit needs (the blocks bench's, less what the loop
    does not use: the divider, the start-up, the drift, the lock window's cases, the mismatch
    seeds, the pump's leak and its charge against width), in two workers side by side as
    the blocks bench runs them (bench/blocks.py, leaf_runs)."""
    import blocks
    data = dict(vdd=sr.vdd(), cscale=sr.param("cscale"), corner=os.environ["SIGNOFF_CORNER"])
    for part in blocks.leaf_runs([_ring_fit, _filter_fit]):
        part.pop("retries", None)
        part.pop("failed", None)
        data.update(part)
    return data


def model_run(p, band, code, f_open, e0, stop, q_os=0.0):
    """The model from the transistor run's start: same N, band, code, vprop at vref, the first
    phase error e0, and the ring at the transistor run's measured open-loop frequency f_open
    (design review DR14): (fb edge times from the first, errors)."""
    sys.path.insert(0, sr.ROOT)
    from model import loop as ML
    v = p.vint_for(band, f_open)
    if v is None:
        return None
    m = ML.Loop(p, vint=v, q_os=q_os)
    ctl = ML.Controls(band=band, code=code, n=N)
    m.div_run = True
    m.next_fb = float(N)
    m.phi = N - m.frequency(ctl) * (p.pfd_delay + e0)
    for _ in range(int(stop / loop.TREF)):
        m.tick(ctl)
    t = np.array([x[0] for x in m.errors])
    e = np.array([x[1] for x in m.errors])
    return t - t[0], e


def prepare(emit):
    """Step 1: this corner's block runs, the model fitted to them, the logic's choice of band
    and pump code at N = 16 with that model (band search and trim, as in the product), KVCO_P
    of that band at its lock point, and the analog leaves' operating points that start every
    loop deck. Returns a dict (p, band, code, vint, kvcoi, ics_off, ics_on), or None with a
    comment line saying why the loop cannot be run."""
    import blocks
    sys.path.insert(0, sr.ROOT)
    from model import fit as F
    corner = os.environ["SIGNOFF_CORNER"]
    data = fit_data()
    try:
        p = F.fit(data)
    except F.FitError as e:
        print("# model not fitted: %s: loop not run" % e)
        return None
    fit_path = os.path.join(os.environ["SIGNOFF_DIR"], "fit.json")
    p.to_json(fit_path, header="fitted by bench/loopbench.py at corner %s" % corner)
    runs = blocks.rtl_lock_runs(fit_path, 0.0, ns=[N])
    band, code = int(runs[N]["band"]), int(runs[N]["code"])
    lp = p.lock_point(N, band)
    if lp is None:
        print("# band %d chosen by the logic cannot reach %.2f GHz in the model: loop not run"
              % (band, F_OUT / 1e9))
        return None
    vint0, kvcoi, _ = lp
    # KVCO_P of the band the logic chose, at its lock point: the ring's runs above measure it
    # only in the band nearest 4 GHz (settle4_band), and the fit gives a band without a
    # figure the nearest band's (at ss in make check at commit 6ec904a the logic chose band
    # 2 and the model ran on band 1's 0.983 GHz/V, where band 2 gives 0.777 at the lock
    # point). Two VCO runs, about 3 s of CPU.
    import blk_vco
    kp = blk_vco.kvcop_runs("kvcop_loop", [(band, vint0, F_OUT / 1e9)])[0]
    if kp is None:
        print("# KVCO_P of band %d at its lock point not measured: loop not run" % band)
        return None
    p.set_kvco_p(band, kp * 1e9)
    p.to_json(fit_path, header="fitted by bench/loopbench.py at corner %s (KVCO_P of band %d "
              "measured at its lock point)" % (corner, band))
    emit(dict(loop_band=band, loop_code=code, loop_icp_ua=p.icp(code) * 1e6,
              loop_kvcop_ghz_v=p.kvco_p(band) / 1e9, loop_kvcoi_ghz_v=kvcoi / 1e9,
              loop_r_eff_kohm=p.r_eff() / 1e3))
    # the analog leaves from their operating point, with the pump off (the open-loop runs)
    # and enabled and idle (the closed loop: vref sits 1.2 mV lower with the pump on at tt)
    return dict(p=p, band=band, code=code, vint=vint0, kvcoi=kvcoi,
                ics_off=loop.ring_ics() + " " + loop.analog_ics(band, code, N, vint0),
                ics_on=loop.ring_ics() + " " + loop.analog_ics(band, code, N, vint0, cp_en=True))


def open_start(S, step=None, ladder=True, tag=""):
    """Step 2: open-loop refinement of vint at the largest step `step`: one run at the
    model's vint, a step by the fitted slope, and a second run there, which measures the
    open-loop frequency the loop starts from (its residual is the loop's to pull in) and
    times the first divided edge. The ring's frequency moves with the time step (the step
    study, docs/failures.md), so a closed loop is started from open-loop runs at its own
    step. Returns dict(vint0, f_open, t_fb1, pfd_delay), or None."""
    vint0 = S["vint"]
    ol = open_loop(S["band"], S["code"], vint0, S["ics_off"], "open0" + tag, edges=False,
                   step=step, ladder=ladder)
    if ol is None:
        print("# the ring did not oscillate in the top deck: loop not run")
        return None
    vint0 += (F_OUT - ol[0]) / S["kvcoi"]
    ol = open_loop(S["band"], S["code"], vint0, S["ics_off"], "open1" + tag, step=step,
                   ladder=ladder)
    if ol is None:
        print("# the ring did not oscillate in the top deck: loop not run")
        return None
    f_open, t_fb1, pfd_delay = ol
    return dict(vint0=vint0, f_open=f_open, t_fb1=t_fb1, pfd_delay=pfd_delay)


def ref_times(t_fb1, pfd_delay, phase_err=PHASE_ERR0):
    """(t_ref0, t_start): the first reference edge that the PFD answers, placed so that its
    delayed copy leads the first fb edge by phase_err, and the edge the reference runs from.

    The reference runs from its earliest cycle after 0.3 ns, as in the open-loop runs: the
    PFD takes its delayed copy, and the edges whose delayed copy comes before reset is
    released (T_RST) meet a PFD held in reset, so t_ref0 stays the first edge it answers,
    but the filter's phases and gm's sampled offsets have run a cycle by then. Started at
    t_ref0 itself, the first REF phase came after about 5 ns without phases, and the first
    update put 1.5 / 1.3 / 1.7 times Icp x e onto the filter at tt / ss / ff where every
    later one is within 2 to 7 % of it (model_error attempt 1, docs/attempts)."""
    t_ref0 = t_fb1 - phase_err - pfd_delay
    while t_ref0 < 0.3e-9:
        t_ref0 += loop.TREF
    t_start = t_ref0
    while t_start - loop.TREF >= 0.3e-9:
        t_start -= loop.TREF
    if t_ref0 - loop.TREF + pfd_delay > loop.T_RST - 0.2e-9:
        # an edge this close before the release could meet a PFD leaving reset: start at
        # t_ref0 as before
        t_start = t_ref0
    return t_ref0, t_start


LOOP_VECTORS = ["v(q0)", "v(xtop.fb)", "v(xtop.refd)", "v(xtop.vint)", "v(xtop.vprop)"]


def closed_loop(S, st, step=None, ladder=True, name="loop", stop=STOP, timeout=RUN_TIMEOUT):
    """Step 3: the whole loop on transistors from the open-loop start st (open_start), the
    first delayed reference edge 200 ps ahead of the first fb edge, for `stop`. The start
    clamps let go when the divider and PFD leave reset, before the first edge the PFD
    answers, as when the reference started there (design review DR14). Returns (meas, data,
    t_ref0)."""
    t_ref0, t_start = ref_times(st["t_fb1"], st["pfd_delay"])
    print("# %s: reference from %.4f ns, first edge the PFD answers at %.4f ns"
          % (name, t_start * 1e9, t_ref0 * 1e9))
    meas = "\n.meas tran iavg avg i(vdd) from=%g to=%g" % (stop - WINDOW, stop)
    m, d = run_steps(name, lambda h: loop.deck(S["band"], S["code"], N, st["vint0"],
                                               t_ref0=t_start, stop=stop, ics=S["ics_on"],
                                               step=h,
                                               clamp_until=min(loop.T_RST, t_ref0 - 50e-12))
                     + meas, stop, LOOP_VECTORS, timeout=timeout, step=step, ladder=ladder)
    return m, d, t_ref0


def phase_errors(t, fb, refd, t_ref0):
    """fb's rising edges after reset is released, and the error of each against the nearest
    rising edge of the PFD's delayed reference (s)."""
    tf = loop.edges(t, fb)
    tf = tf[tf > loop.T_RST]
    tr = loop.edges(t, refd)
    tr = tr[tr > t_ref0 - 1e-12]
    errs = np.array([a - tr[np.argmin(abs(tr - a))] for a in tf]) if len(tr) else np.array([])
    return tf, errs


def closed_figures(m, d, t_ref0, stop=STOP):
    """The loop's figures over the last WINDOW of a run: frequency error from q0's full-swing
    edges; where every fb edge of the window lies inside the lock window, static phase error,
    spur and supply power. Returns (figs, tf, errs)."""
    t = d["time"]
    tq = sr.full_swing_cycles(t, d["v(q0)"])
    tf, errs = phase_errors(t, d["v(xtop.fb)"], d["v(xtop.refd)"], t_ref0)
    w = tq > stop - WINDOW
    figs = {}
    if np.sum(w) >= 100:
        fq = (np.sum(w) - 1) / (tq[w][-1] - tq[w][0])
        figs["freq_err_ppm"] = abs(fq / F_OUT - 1) * 1e6
        figs["freq_ghz"] = fq / 1e9
    we = tf > stop - WINDOW
    locked = (np.sum(we) >= 20 and np.all(abs(errs[we]) < LOCK_WIN)
              and figs.get("freq_err_ppm", 1e9) < 1000)
    figs["locked"] = 1.0 if locked else 0.0
    if locked:
        figs["phase_err_ps"] = float(np.mean(errs[we]) * 1e12)
        figs["spur_dbc"] = loop.spur_dbc(tq[w], F_OUT)
        if m.get("iavg") is not None:
            figs["power_mw"] = -m["iavg"] * sr.vdd() * 1e3
    return figs, tf, errs


def model_figures(S, f_open, tf, errs):
    """Step 4: the model from the same start (same N, band, code, vprop and first phase
    error, and the run's measured open-loop frequency, design review DR14) against the run's
    errors errs at fb edges tf: model_err_pct and its parts. Returns (figs, (t, e) of the
    model or None)."""
    sys.path.insert(0, sr.ROOT)
    from model import figures as MF
    if len(errs) < 10:
        return {}, None
    e0 = errs[0]
    mo = model_run(S["p"], S["band"], S["code"], f_open, e0, tf[-1] - tf[0] + 2 * loop.TREF)
    if mo is None:
        print("# the fitted curve of band %d does not reach the measured start frequency:"
              " no model comparison" % S["band"])
        return {}, None
    t_mo, e_mo = mo
    err, worst, settle, s_tr, s_mo = MF.model_error(tf - tf[0], errs, t_mo, e_mo, e0)
    out = dict(model_step_ps=e0 * 1e12, model_worst_pct=worst)
    if err is not None:
        out.update(model_err_pct=err, model_settle_pct=settle,
                   settle_tr_ns=s_tr * 1e9, settle_model_ns=s_mo * 1e9)
    else:
        print("# the transistor or the model never settled within 10 %: no model_err_pct")
    return out, mo


def whole(emit, step=None):
    """The whole loop on transistors at N = 16 from near lock with a 200 ps phase error
    (make loop; outside the sign-off): steps 1 to 4 at the largest step `step`."""
    corner = os.environ["SIGNOFF_CORNER"]
    S = prepare(emit)
    if S is None:
        return
    st = open_start(S, step)
    if st is None:
        return
    f_model0 = S["p"].f_band(S["band"], st["vint0"])
    emit(dict(loop_vint0_v=st["vint0"], loop_open_ppm=(st["f_open"] / F_OUT - 1) * 1e6,
              start_f_tr_ghz=st["f_open"] / 1e9, start_f_model_ghz=f_model0 / 1e9,
              model_f_offset_ppm=(f_model0 / st["f_open"] - 1) * 1e6,
              pfd_delay_ps=st["pfd_delay"] * 1e12))
    m, d, t_ref0 = closed_loop(S, st, step)
    figs, tf, errs = closed_figures(m, d, t_ref0)
    emit(figs, ["freq_err_ppm", "freq_ghz", "locked", "phase_err_ps", "spur_dbc", "power_mw"])
    out, mo = model_figures(S, st["f_open"], tf, errs)
    if out:
        emit(out)
    if len(tf):
        try:
            plot(d["time"], tf, errs, d["v(xtop.vint)"], d["v(xtop.vprop)"],
                 os.path.join(os.environ["SIGNOFF_DIR"], "lock_transient.png"), corner,
                 model=(mo[0] + tf[0], mo[1]) if mo else None)
        except ImportError:
            print("# matplotlib missing: no lock plot")


def run(emit):
    whole(emit)
