"""The blocks bench: every leaf loaded by its next stage, at this corner.

VCO and quadrature generator (bench/blk_vco.py): the tuning table of every band, the range,
band overlap and KVCO per band, KVCO_P, ring power, start-up from the latched state.
Divider (bench/blk_div.py): right division for every N = 12..18 up to r x the ring's highest
frequency just measured. PFD, lock window, non-overlap (bench/blk_pfd.py). Pump and filter
(bench/blk_cp.py): current per code, up/down match, the filter's per-update transfer with the
real bias, pump, gm and filter connected. Bias and gm (bench/blk_gm.py): Gm,NEG, Gm,INT, the
static phase error at nominal and over 16 fixed mismatch seeds.

Figures combined here from this run's measurements:
  icp_reff_v = Icp(code 0) x 2 / Gm,NEG      (design review DR4: constant over corners)
  fz_mhz     = KVCO_I a / (2 pi T KVCO_P)     (from f_z = KVCO_I Gm,INT / (4 pi C3 KVCO_P)
                                               with the measured a = (T/2) Gm,INT / C3)
"""
import math
import numbers

T_REF = 4e-9
DIV_RATIOS = (1.1, 1.2, 1.3)


def numeric(d):
    return {k: v for k, v in d.items() if isinstance(v, numbers.Real) and not isinstance(v, bool)}


def plot_tuning(table):
    """Tuning curves of the eight bands, from this run's table, into $SIGNOFF_DIR."""
    import os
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


def run(emit):
    import blk_vco
    import blk_div
    import blk_pfd
    import blk_cp
    import blk_gm

    # ring and quadrature generator
    table = blk_vco.tuning()
    for band in sorted(table):
        for v, f in sorted(table[band].items()):
            print("# band %d vint %.3f V: %.4f GHz" % (band, v, f))
    vco = blk_vco.figures(table)
    s = blk_vco.start_from_latch()
    if s is not None:
        vco["start_ns"] = s
    emit(numeric(vco))
    plot_tuning(table)

    # divider, against the ring's highest frequency of this corner
    if "fmax_ghz" in vco:
        div = blk_div.fmax_ratio(vco["fmax_ghz"] * 1e9, ratios=DIV_RATIOS)
        for f in div.get("failures", []):
            print("# divider: %s" % f)
        emit(numeric(div))
    else:
        print("# div_fmax_ratio: not measured (no ring top frequency)")

    # phase detector, lock window, non-overlap
    emit(numeric(blk_pfd.measure()))

    # bias and gm; blk_gm states its static phase errors for the plan's 39 uA of pump
    # current (its spe figures, renamed here); the ones judged are rescaled below to the pump
    # current that this corner's loop uses
    gm = numeric(blk_gm.measure())
    plan = {k + "_plan39": gm.pop(k) for k in ("spe_ps", "spe_max_ps", "spe_sigma_ps") if k in gm}
    emit(gm)
    emit(plan)

    # pump and filter
    cp = numeric(blk_cp.run_all())
    emit(cp)

    derived = {}
    if "icp_ua_c0" in cp and gm.get("gmneg_us"):
        derived["icp_reff_v"] = cp["icp_ua_c0"] * 2 / gm["gmneg_us"]
    band = vco.get("settle4_band")
    if band is not None and "lf_a" in cp and vco.get("kvcop_ghz_v"):
        kvi = vco.get("kvco_b%d" % int(band))
        if kvi:
            derived["fz_mhz"] = kvi * cp["lf_a"] / (2 * math.pi * T_REF * vco["kvcop_ghz_v"]) / 1e6
    # static phase error (design review DR5; second review, case 3) with the pump current of
    # the code the loop takes for f_c = 6.6 MHz at this corner (as the loop bench chooses it):
    # spe = (T/2) I_neg(x0) / Icp, so blk_gm's figures scale by 39 uA / Icp(code)
    icp = {k: cp["icp_ua_c%d" % k] * 1e-6 for k in range(16) if cp.get("icp_ua_c%d" % k)}
    if icp and gm.get("gmneg_us") and vco.get("kvcop_ghz_v"):
        import loopbench
        code, _ = loopbench.choose_code(icp, gm["gmneg_us"] * 1e-6, vco["kvcop_ghz_v"] * 1e9)
        derived["spe_code"] = code
        derived["spe_icp_ua"] = icp[code] * 1e6
        for k in ("spe_ps", "spe_max_ps", "spe_sigma_ps"):
            if k + "_plan39" in plan:
                derived[k] = plan[k + "_plan39"] * blk_gm.ICP / icp[code]
    emit(derived)
