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
T_RST = 5e-9      # reset released
TREF = 1.0 / FREF


def top_text(impl=None):
    """spice/inskew.spice with the leaves named in impl swapped for their stand-ins."""
    text = open(os.path.join(sr.ROOT, "spice", "inskew.spice")).read()
    for leaf, name in (impl or {}).items():
        text = re.sub(r"^(X\w+\s.*\s)%s\s*$" % leaf, r"\g<1>%s" % name, text, flags=re.M)
    return text


def ref_duty():
    """The reference's duty in the loop decks: 0.5, or INSKEW_REF_DUTY (bench/inskew_bench.py's
    --duty, a design run's point: design review R3-7 asks one loop at 45 % duty at ss)."""
    return float(os.environ.get("INSKEW_REF_DUTY", "0.5"))


def bits(value, names):
    """Sources driving the top's code inputs from an integer, LSB first."""
    out = []
    for i, n in enumerate(names):
        lvl = "{vdd}" if (value >> i) & 1 else "0"
        out.append("V%s %s 0 %s" % (n, n, lvl))
    return out


def deck(band, code, n, vint0, t_ref0, stop, impl=None, params="", ics="", cp_en=True,
         step=5e-12, hold=False, clamp_until=None):
    """The loop deck body: the top, its inputs, initial conditions, the transient.

    Start clamps (bench elements, not the product): until clamp_until ideal switches hold
    vprop and vx on the bias's vref and vint on vint0. By default they let go at T_RST, or 50
    ps before the first reference edge if that comes earlier; a deck whose reference starts
    at 1 ns or before (the open-loop runs, pump off) is held to T_RST. 0 leaves them out. With uic the filter's switch drives and the gm's and
    nonovl's logic start from 0 V and settle in the first picoseconds; their gate charge
    kicked vprop (23 fF of C2) by +37 mV at ff and +15 mV at tt before the first pump pulse,
    and vint with it, so the transistor run did not start where the model starts (design
    review DR14: same vprop, vint and phase error)."""
    if clamp_until is None:
        clamp_until = min(T_RST, t_ref0 - 50e-12) if t_ref0 > 1e-9 else T_RST
    vd = sr.vdd()
    lines = [".option method=trap",
             ".include %s" % os.path.join(HERE, "behav", "behav.spice") if impl else "",
             params,
             top_text(impl),
             "Vdd vdd 0 {vdd}",
             "Xtop vdd 0 ref pd rstb n0 n1 n2 n3 n4 b0 b1 b2 c0 c1 c2 c3 cp_en hold preset "
             "vsel0 vsel1 q0 q90 q180 q270 early late inskew",
             # ideal 250 MHz reference, 20 ps edges, first rising edge at t_ref0, high for
             # ref_duty() of the period at vdd/2
             "Vref ref 0 pulse(0 {vdd} %.6e 20p 20p %.6e %.6e)" % (t_ref0, ref_duty() * TREF - 20e-12, TREF),
             "Vpd pd 0 0",
             # the divider and PFD leave reset at 5 ns (the divider needs 12 ck cycles of it)
             "Vrstb rstb 0 pwl(0 0 %g 0 %g {vdd})" % (T_RST, T_RST + 20e-12),
             "Vcpen cp_en 0 %s" % ("{vdd}" if cp_en else "0"),
             "Vhold hold 0 %s" % ("{vdd}" if hold else "0"), "Vpreset preset 0 0", "Vvsel0 vsel0 0 0", "Vvsel1 vsel1 0 0"]
    if clamp_until > 0:
        lines += [".model inskew_clamp sw vt=0.3 vh=0.05 ron=100 roff=1e15",
                  "Vclamp clampc 0 pwl(0 {vdd} %g {vdd} %g 0)" % (clamp_until, clamp_until + 20e-12),
                  "Vclint clint 0 %.6f" % vint0,
                  "Sclp xtop.vprop xtop.vref clampc 0 inskew_clamp",
                  "Sclx xtop.vx xtop.vref clampc 0 inskew_clamp",
                  "Scli xtop.vint clint clampc 0 inskew_clamp"]
    lines += bits(n, ["n0", "n1", "n2", "n3", "n4"])
    lines += bits(band, ["b0", "b1", "b2"])
    lines += bits(code, ["c0", "c1", "c2", "c3"])
    vref = vd / 2
    # bias levels start settled (vref has a slow RC of its own), the filter at its start point
    # the supply too: with uic a capacitor to vdd would otherwise start charged to -vdd
    lines.append(".ic v(vdd)=%.5f v(xtop.vint)=%.5f v(xtop.vprop)=%.5f v(xtop.vx)=%.5f"
                 % (vd, vint0, vref, vref))
    items = ics.split()
    for i in range(0, len(items), 8):   # short .ic lines: ngspice drops the tail of long ones
        lines.append(".ic " + " ".join(items[i:i + 8]))
    # the bias levels from the solved operating point where ics has them (analog_ics); the
    # nominal levels only where it does not. Written after them, vdd / 2 had overridden the
    # solved vref: vref then started 0.65 to 1.9 mV off and settled through its slow RC over
    # the whole run, which the ring followed through vprop (about -400 ppm at tt and -1000 at
    # ff against the open-loop frequency; model_error attempt 1, docs/attempts)
    given = set(re.findall(r"v\((xtop\.\w+)\)=", ics))
    lv = [("xtop.vref", vref), ("xtop.vmid", vref), ("xtop.vlo", vd * 0.5 - 0.1),
          ("xtop.vhi", vd * 0.5 + 0.1)]
    rest = ["v(%s)=%.5f" % (k, x) for k, x in lv if k not in given]
    if rest:
        lines.append(".ic " + " ".join(rest))
    lines.append(".tran %g %g 0 %g uic" % (step, stop, step))
    return "\n".join(lines)


def ring_ics():
    """The ring's running start pattern (the VCO bench's IC_RUN) on the top's phase nets,
    as "v(net)=value" items for .ic."""
    import blk_vco
    return " ".join("v(xtop.ph%d)=%s" % (k, "{vdd}" if lvl else "0")
                    for k, lvl in sorted(blk_vco.IC_RUN.items()))


def analog_ics(band, code, n, vint0, impl=None, cp_en=False):
    """Initial conditions for the analog leaves' inner nets (bias, pump, gm) and the bias
    levels, as "v(net)=value" items for .ic. cp_en: the pump enabled (idle, its current in
    its dump) as in the closed loop, or off as in the open-loop runs: vref sits 1.2 mV
    lower with the pump on at tt (model_error attempt 1), so each run starts from its own.

    The whole top has no DC operating point that ngspice finds (the TSPC divider and PFD keep
    dynamic nodes, the band switches leave floating nets), and a start from zero leaves the
    pump's replica loop and dump buffer slewing for hundreds of ns. So the operating point is
    solved once with the clocked leaves swapped for behavioural stand-ins (the ring held
    still), all clocks still, the pump off, the filter in preset (so every filter node has a
    DC path); the bias, pump and gm nets it finds start the transient run. The filter's own
    nets are not taken: the run sets vx, vprop and vint itself."""
    still = dict(impl or {})
    still.update({k: k + "_behav" for k in ("quad", "div", "pfd", "lockwin", "nonovl")})
    still["vco"] = "vco_idle"
    body = deck(band, code, n, vint0, t_ref0=1e-6, stop=1e-9, impl=still, cp_en=cp_en, hold=True,
                clamp_until=0)
    body = re.sub(r"^\.tran .*$", ".op", body, flags=re.M)
    body = re.sub(r"^\.ic .*$", "", body, flags=re.M)
    body = body.replace("Vpreset preset 0 0", "Vpreset preset 0 {vdd}")
    meas, _ = sr.run("op_analog_cp" if cp_en else "op_analog", body, extra_ctl="print all")
    keep = ("xtop.xbias.", "xtop.xcp.", "xtop.xgm.", "xtop.vref", "xtop.vlo", "xtop.vmid",
            "xtop.vhi", "xtop.ibgm", "xtop.ibcp")
    ics = ["v(%s)=%.6g" % (k, v) for k, v in sorted(meas.items())
           if v is not None and k.startswith(keep) and abs(v) <= 1.2 * sr.vdd()]
    if len(ics) < 6:
        raise sr.SimError("op_analog: no analog node voltages found")
    return " ".join(ics)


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
