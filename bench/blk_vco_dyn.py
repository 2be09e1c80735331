"""The ring's control path in time: how late a step of vprop reaches the frequency.

vprop reaches the ring through a follower and the summing divider (spice/vco.spice), whose
bandwidth is finite, so a step of vprop moves the frequency with a lag. The loop model takes
that lag (model/loop.py: the ring sees vprop lag_s later), so that its first cycles after a
pump pulse agree with the transistors (design review DR14, the model against the transistor
loop).

control_lag(band, vint, f_guess): one run of the VCO bench's deck (vco + quad with their
loads, bench/blk_vco.py) at the lock point, vprop stepped from vref to vref + STEP_V at T_STEP
with a 10 ps edge. From ph0's full-swing rising edges: straight lines through the edges
before the step and through those from T_STEP + SETTLE_AFTER on; a step that moved the
frequency at once would have put the second line's phase ahead by D cycles; the lag is
D / (f1 - f0). Returns dict(vco_lag_ps, vco_step_mhz) or {} when the ring did not give enough
full-swing edges on either side (design review DR7).
"""
import numpy as np

import blk_vco
import spicerun as sr

STEP_V = 0.04          # vprop step (V): tens of mV, as at lock
T_STEP = 1.0e-9        # the step, after the start (the run starts from the operating point)
SETTLE_AFTER = 3.0e-9  # the post-step line starts this long after the step (several lags)
T_END = 6.0e-9


def control_lag(band, vint, f_guess=4.0e9):
    vref = sr.vdd() / 2
    step = min(1.0 / (50 * f_guess), blk_vco.MAX_STEP)
    # first guess for the operating point from the ring's runs already made at this point
    # of the rating (blk_vco.op_guess); ngspice still solves this deck's own
    deck = blk_vco._deck((band, vint, vref), T_END, step, blk_vco.IC_RUN,
                         guess=blk_vco.op_guess((band, vint, vref)))
    pwl = "vprop vprop 0 pwl(0 %.6g %.6g %.6g %.6g %.6g)" % (
        vref, T_STEP, vref, T_STEP + 10e-12, vref + STEP_V)
    deck = deck.replace("vprop vprop 0 %.6g" % vref, pwl)
    if pwl not in deck:
        raise sr.SimError("vco_lag: the VCO deck has no vprop source to step")
    _, d = sr.run("vco_lag", deck, stop=T_END, vectors=["v(p0)"], family="vco")
    e = sr.full_swing_cycles(d["time"], d["v(p0)"])
    pre = e[(e > blk_vco.SETTLE + 0.1e-9) & (e < T_STEP)]
    post = e[e > T_STEP + SETTLE_AFTER]
    if len(pre) < 3 or len(post) < 4:
        return {}
    k_pre = np.arange(len(pre))
    a0, b0 = np.polyfit(pre, k_pre, 1)            # cycles = a0 t + b0
    k0 = np.searchsorted(e, post[0])
    k_post = np.arange(k0, k0 + len(post)) - np.searchsorted(e, pre[0])
    a1, b1 = np.polyfit(post, k_post, 1)
    phase_at_step = a0 * T_STEP + b0
    ideal = phase_at_step + a1 * (post - T_STEP)   # had the frequency stepped at T_STEP
    deficit = float(np.mean(ideal - (a1 * post + b1)))
    df = a1 - a0
    if df <= 0:
        return {}
    return dict(vco_lag_ps=deficit / df * 1e12, vco_step_mhz=df / 1e6)
