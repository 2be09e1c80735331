"""The loop bench: the whole Inskew loop on transistors at N = 16 (4 GHz).

1. From this corner's own VCO and pump runs: the band and vint for 4 GHz, and the pump code
   whose current gives f_c = 6.6 MHz (the trim's target, Inskew architecture, "Loop equations
   and numbers"): Icp = pi N f_c Gm,NEG / KVCO_P, since R_eff = 2 / Gm,NEG.
2. Two short open-loop runs of the top deck (pump off, gm windows shut) refine vint so the
   ring starts within a few MHz of 4 GHz, and time the first divided edge.
3. The closed-loop run, from that start with the reference placed 200 ps ahead of the
   divided clock, for 250 ns (the architecture allows at most 400). Over its last 100 ns: frequency error, static phase
   error (fb against the PFD's delayed reference), reference spur from the output edges,
   supply power (quadrature generator and its loads included).
Figures that need a lock (spur, power, phase error) are printed only when the loop held lock
over the last 100 ns: every fb edge within the lock window (250 ps) of the delayed reference.
"""
import os
import numpy as np
import spicerun as sr
import loop

N = 16
F_OUT = N * loop.FREF
F_C = 6.6e6                 # trim target crossover (architecture)
PHASE_ERR0 = 200e-12        # the starting phase error (fb late)
STOP = 250e-9               # at most 400 ns of loop (architecture, bench time): lock settles
                            # within about 100 ns at every corner, so 250 ns leaves a 100 ns window
RUN_TIMEOUT = 3300          # s, the closed-loop run (ff at a 4 ps step took over 30 min in CI)
WINDOW = 100e-9             # figures over the last 100 ns
LOCK_WIN = 250e-12          # lock window (design review DR5)
STEP = 1.0 / (50 * F_OUT)   # 50 steps a cycle


def run_steps(name, make_body, stop, vectors, timeout=1800):
    """sr.run of a loop deck at the largest step STEP. A convergence stop ("timestep too
    small", seen at ff) is retried by sr.run down its fixed ladder (design review L5), and the
    later runs of this bench start from the rung that worked (family "loop"), so the long
    closed-loop run is not first tried at a step that already failed."""
    return sr.run(name, make_body(STEP), stop=stop, vectors=vectors, timeout=timeout,
                  family="loop")


def choose_code(icp_by_code, gmneg, kvcop, n=N, fc=F_C):
    """The pump code whose current is nearest pi N f_c Gm,NEG / KVCO_P (in log)."""
    target = np.pi * n * fc * gmneg / kvcop
    codes = sorted(icp_by_code)
    best = min(codes, key=lambda c: abs(np.log(icp_by_code[c] / target)))
    return best, target


def open_loop(band, code, vint0, ics, name):
    """Top deck with the pump off and the gm windows shut: ring frequency at vint0 and the
    time of the first divided edge and of the first delayed reference edge."""
    stop = 14e-9
    _, d = run_steps(name, lambda step: loop.deck(band, code, N, vint0, t_ref0=1e-9, stop=stop,
                                                  ics=ics, cp_en=False, step=step, hold=True),
                     stop, ["v(q0)", "v(xtop.fb)", "v(xtop.refd)"])
    t = d["time"]
    tq = sr.full_swing_cycles(t, d["v(q0)"])
    tq = tq[tq > 3e-9]
    # edges from the start-up of the leaves' inner nodes (uic) come before the reset release
    # and the first reference edge (1 ns): only later ones count
    tf = loop.edges(t, d["v(xtop.fb)"])
    tf = tf[tf > loop.T_RST]
    tr = loop.edges(t, d["v(xtop.refd)"])
    tr = tr[tr > 1e-9]
    if len(tq) < 16 or len(tf) < 1 or len(tr) < 1:
        return None
    f = (len(tq) - 1) / (tq[-1] - tq[0])
    return f, tf[0], tr[0] - 1e-9


def plot(t, err_t, err, vint, vprop, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    ax[0].plot(err_t * 1e9, err * 1e12, ".-", ms=3)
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


def local_slope(row, v):
    """d f / d vint (Hz/V) of one band's table (GHz) at v, from its two nearest points."""
    pts = sorted(row.items())
    if len(pts) < 2:
        return None
    i = max(1, min(len(pts) - 1, int(np.searchsorted([p[0] for p in pts], v))))
    (v1, f1), (v2, f2) = pts[i - 1], pts[i]
    return (f2 - f1) / (v2 - v1) * 1e9


def run(emit):
    import blk_vco
    import blk_cp
    import blk_gm
    corner = os.environ["SIGNOFF_CORNER"]
    # 1. this corner's VCO, pump and gm runs
    table = blk_vco.tuning()
    vfig = blk_vco.figures(table, loop_only=True)   # the loop uses the 4 GHz point only
    if "settle4_band" not in vfig or "kvcop_ghz_v" not in vfig:
        print("# no band reaches %.2f GHz, or no KVCO_P: loop not run" % (F_OUT / 1e9))
        return
    band, vint0 = int(vfig["settle4_band"]), vfig["settle4_vint"]
    kvcop = vfig["kvcop_ghz_v"] * 1e9
    kvcoi = local_slope(table[band], vint0)
    pump = blk_cp.pump_dc()
    icp = {k: pump["icp_ua_c%d" % k] * 1e-6 for k in range(16) if pump.get("icp_ua_c%d" % k)}
    gmneg = blk_gm.window_run().get("gmneg_us")
    if not kvcoi or not icp or gmneg is None:
        print("# VCO, pump or gm runs gave no gain: loop not run")
        return
    gmneg *= 1e-6
    code, target = choose_code(icp, gmneg, kvcop)
    emit(dict(loop_band=band, loop_code=code, loop_icp_ua=icp[code] * 1e6,
              loop_icp_target_ua=target * 1e6, loop_kvcop_ghz_v=kvcop / 1e9,
              loop_kvcoi_ghz_v=kvcoi / 1e9, loop_gmneg_us=gmneg * 1e6))
    # the ring starts from its running pattern (the VCO bench's), on the top's phase nets
    ics = loop.ring_ics() + " " + loop.analog_ics(band, code, N, vint0)
    # 2. open-loop refinement of vint: a step by the table's slope, then a secant step from
    # the two runs (the second start is not run again: its residual is the loop's to pull in)
    ol = open_loop(band, code, vint0, ics, "open0")
    if ol is None:
        print("# the ring did not oscillate in the top deck: loop not run")
        return
    f_a, vint_a = ol[0], vint0
    vint0 = vint_a + (F_OUT - f_a) / kvcoi
    ol = open_loop(band, code, vint0, ics, "open1")
    if ol is None:
        print("# the ring did not oscillate in the top deck: loop not run")
        return
    f, t_fb1, pfd_delay = ol
    open_ppm = (f / F_OUT - 1) * 1e6
    if f != f_a:
        vint0 += (F_OUT - f) * (vint0 - vint_a) / (f - f_a)
    emit(dict(loop_vint0_v=vint0, loop_open_ppm=open_ppm,
              pfd_delay_ps=pfd_delay * 1e12))
    # 3. closed loop: the first delayed reference edge leads the first fb edge by 200 ps
    t_ref0 = t_fb1 - PHASE_ERR0 - pfd_delay
    while t_ref0 < 0.3e-9:
        t_ref0 += loop.TREF
    meas = "\n.meas tran iavg avg i(vdd) from=%g to=%g" % (STOP - WINDOW, STOP)
    m, d = run_steps("loop", lambda step: loop.deck(band, code, N, vint0, t_ref0=t_ref0, stop=STOP,
                                                     ics=ics, step=step) + meas,
                     STOP, ["v(q0)", "v(xtop.fb)", "v(xtop.refd)", "v(xtop.vint)", "v(xtop.vprop)"],
                     timeout=RUN_TIMEOUT)
    t = d["time"]
    tq = sr.full_swing_cycles(t, d["v(q0)"])
    tf = loop.edges(t, d["v(xtop.fb)"])
    tf = tf[tf > loop.T_RST]
    tr = loop.edges(t, d["v(xtop.refd)"])
    tr = tr[tr > t_ref0]
    # phase error at each fb edge against the nearest delayed reference edge
    errs = np.array([a - tr[np.argmin(abs(tr - a))] for a in tf]) if len(tr) else np.array([])
    w = tq > STOP - WINDOW
    figs = {}
    if np.sum(w) >= 100:
        fq = (np.sum(w) - 1) / (tq[w][-1] - tq[w][0])
        figs["freq_err_ppm"] = abs(fq / F_OUT - 1) * 1e6
        figs["freq_ghz"] = fq / 1e9
    we = tf > STOP - WINDOW
    locked = (np.sum(we) >= 20 and np.all(abs(errs[we]) < LOCK_WIN)
              and figs.get("freq_err_ppm", 1e9) < 1000)
    figs["locked"] = 1.0 if locked else 0.0
    if locked:
        figs["phase_err_ps"] = float(np.mean(errs[we]) * 1e12)
        figs["spur_dbc"] = loop.spur_dbc(tq[w], F_OUT)
        if m.get("iavg") is not None:
            figs["power_mw"] = -m["iavg"] * sr.vdd() * 1e3
    emit(figs, ["freq_err_ppm", "freq_ghz", "locked", "phase_err_ps", "spur_dbc", "power_mw"])
    if len(tf):
        try:
            plot(t, tf, errs, d["v(xtop.vint)"], d["v(xtop.vprop)"],
                 os.path.join(os.environ["SIGNOFF_DIR"], "lock_transient.png"), corner)
        except ImportError:
            print("# matplotlib missing: no lock plot")
