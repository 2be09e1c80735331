"""The whole Inskew loop at N = 16 (4 GHz), on the top deck spice/inskew.spice.

The deck instances the top as written; ``impl`` may swap named leaves for their behavioural
stand-ins of bench/behav/behav.spice (LEAF_behav), which is how the loop was first closed and
how a leaf that breaks lock is found. The sign-off run swaps nothing.

Edge times, not sampled waveforms, carry the figures: the output frequency and reference spur
come from the rising edges of q0, the phase error from the rising edges of fb and of the
PFD's delayed reference refd.
"""
import os
import re
import numpy as np
import spicerun as sr

HERE = os.path.dirname(os.path.abspath(__file__))
FREF = 250e6
TREF = 1.0 / FREF


def top_text(impl=None):
    """spice/inskew.spice with the leaves named in impl swapped for their stand-ins."""
    text = open(os.path.join(sr.ROOT, "spice", "inskew.spice")).read()
    for leaf, name in (impl or {}).items():
        text = re.sub(r"^(X\w+\s.*\s)%s\s*$" % leaf, r"\g<1>%s" % name, text, flags=re.M)
    return text


def bits(value, names):
    """Sources driving the top's code inputs from an integer, LSB first."""
    out = []
    for i, n in enumerate(names):
        lvl = "{vdd}" if (value >> i) & 1 else "0"
        out.append("V%s %s 0 %s" % (n, n, lvl))
    return out


def deck(band, code, n, vint0, t_ref0, stop, impl=None, params="", ics="", cp_en=True,
         step=5e-12):
    """The loop deck body: the top, its inputs, initial conditions, the transient."""
    vd = sr.vdd()
    lines = [".option method=trap",
             ".include %s" % os.path.join(HERE, "behav", "behav.spice") if impl else "",
             params,
             top_text(impl),
             "Vdd vdd 0 {vdd}",
             "Xtop vdd 0 ref pd rstb n0 n1 n2 n3 n4 b0 b1 b2 c0 c1 c2 c3 cp_en hold preset "
             "vsel0 vsel1 q0 q90 q180 q270 early late inskew",
             # ideal 250 MHz reference, 20 ps edges, first rising edge at t_ref0
             "Vref ref 0 pulse(0 {vdd} %.6e 20p 20p %.6e %.6e)" % (t_ref0, TREF / 2 - 20e-12, TREF),
             "Vpd pd 0 0",
             # the divider and PFD leave reset at 0.2 ns
             "Vrstb rstb 0 pwl(0 0 0.2n 0 0.22n {vdd})",
             "Vcpen cp_en 0 %s" % ("{vdd}" if cp_en else "0"),
             "Vhold hold 0 0", "Vpreset preset 0 0", "Vvsel0 vsel0 0 0", "Vvsel1 vsel1 0 0"]
    lines += bits(n, ["n0", "n1", "n2", "n3", "n4"])
    lines += bits(band, ["b0", "b1", "b2"])
    lines += bits(code, ["c0", "c1", "c2", "c3"])
    vref = vd / 2
    lines.append(".ic v(xtop.vint)=%.5f v(xtop.vprop)=%.5f v(xtop.vx)=%.5f %s" % (vint0, vref, vref, ics))
    lines.append(".tran %g %g uic" % (step, stop))
    return "\n".join(lines)


def edges(t, v, rising=True):
    return sr.crossings(t, v, 0.5 * sr.vdd(), rising)


def spur_dbc(tq, f0, fref=FREF):
    """Reference spur from the output's rising edge times tq (seconds), in dBc.

    The edges' time error x_k = t_k - (t_0 + k/f0) (linear trend removed) is a phase
    modulation phi_k = 2 pi f0 x_k; its component at fref of amplitude A (rad) gives two
    sidebands of A/2 each: spur = 20 log10(A/2)."""
    k = np.arange(len(tq))
    p = np.polyfit(k, tq, 1)
    x = tq - np.polyval(p, k)
    phi = 2 * np.pi * f0 * x
    # cycles of fref: a whole number of reference periods keeps the transform clean
    span = tq[-1] - tq[0]
    m = int(np.floor(span * fref))
    keep = tq <= tq[0] + m / fref
    ph, tt = phi[keep], tq[keep]
    a = 2.0 / len(ph) * abs(np.sum(ph * np.exp(-2j * np.pi * fref * tt)))
    return 20 * np.log10(max(a / 2, 1e-12))
