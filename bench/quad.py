"""The quad bench: quadrature spacing of the ring (leaf vco) and the quadrature generator (leaf
quad) at 4 GHz, nominal and over 32 fixed mismatch dies, no trim (row quad_spacing).

Circuit: bench/decks/quad.sp (and quad_freq.sp, the same circuit at frequency-grade steps):
vco and quad with the loads of spice/inskew.spice (1 fF x wire on every ring phase and on ck,
10 fF + 1 fF x wire on each quadrature output) and the divider (leaf div, N = 16, running) on
ck; vint and vprop from ideal sources, vprop at vdd/2 (vref, where it sits at lock).

Operating point, from this run's own simulations (benches share no results):
  band   the band nearest 4 GHz at vint = vmid (vdd/2): band 3 first, then the band that
         1/f, taken linear in the band code, points to, until two adjacent bands bracket
         4 GHz (or an end band is reached); the nearer of the two is kept (quad_freq.sp).
  vint   secant steps on that band from vmid and vmid -+ 40 mV until a frequency-grade run
         is within 0.2 % of 4 GHz (at most three steps); then the jitter-grade run (quad.sp)
         whose figures are kept, after at most two more Newton steps on its own frequency
         (slope: the chord of the search's first two points) until it is within 1 % of 4 GHz.

Mismatch: the kit has no mismatch models. Each die gives every device of vco and of quad, in
file order, a delvtrand drawn with sigma 10 mV; the divider stays nominal (it is only ck's
load here). Two sets of 16 fixed dies, s = 1..16:
  set 1 ("seed s")   random.Random(s).gauss(0, 0.010), vco's devices and then quad's from the
                     one generator;
  set 2 ("die s")    numpy.random.default_rng(1000 s + 328).normal(0, 0.010) for vco's devices
                     and numpy.random.default_rng(1000 s + 427).normal(0, 0.010) for quad's
                     (328 and 427 are the sums of the character codes of "vco" and "quad").
The row is judged over both sets, 32 dies. Each die runs on a netlist this script
writes (the leaves with vco and quad replaced by the die's copies, run_deck's netlist=). The
dies' threshold offsets move the ring by up to about 12 % at a given vint (3.8 to 4.7 GHz at
tt on band 3 at vmid), so each die is set to 4 GHz as its loop would set it, with no trim:
its frequency at vmid on the nominal's band (quad_freq.sp); the neighbouring band toward
4 GHz instead, measured, when the nominal's bands predict it nearer (the band search on that
die would keep it); then vint from vmid by the nominal's chord relative to frequency and
Newton steps as above, jitter-grade runs until one is within 1 % of 4 GHz (so its spacings
in ps are off their value at 4 GHz by at most about 1 % of themselves). A die that gives no
such run leaves the worst over the dies unprinted.

Measure (each run's own waveforms; the period from the same run): the rising edges at vdd/2
of q0, q90, q180, q270 that swing fully (sr.full_swing_cycles) after 0.2 ns; over the first
5 whole cycles of q0, the spacings q0->q90->q180->q270->q0(next), each averaged over the
cycles, minus T/4, T the mean period of q0 over the same cycles; the falling edges at vdd/2
alike, and each output's high time over T. A run with fewer than 5 whole cycles on the
outputs, or whose edges do not follow in that order, gives no figures (DR7); a failed
simulation stops the bench (sr.SimError).

Prints:
  quad_band, quad_vint_v, quad_f_nom_ghz   the nominal's operating point and frequency
  spacing_nom_ps       nominal circuit: largest |spacing - T/4| of the four, rising edges
  spacing_err_ps       the same, worst over the 32 dies of both sets (row quad_spacing)
  spacing_err_set1_ps, spacing_err_set2_ps   the same over each set's 16 dies (printed,
                       judged by no row)
  spacing_fall_nom_ps, spacing_fall_err_ps   the same on the falling edges (over the 32 dies): printed, judged by
                       no row. The strobe paths take the rising edges of the four phases; the
                       falling edges' placement is each phase's duty cycle, whose correction
                       the specification leaves to later work
  duty_nom_q0_pct .. duty_nom_q270_pct   nominal duty cycle of each phase (high time over T)
  duty_q0_pct .. duty_q270_pct   each phase's duty cycle farthest from 50 % over the 32 dies
                       (no row yet)
  seed_vint_min_v, seed_vint_max_v, seeds_other_band   where the 32 dies were set to 4 GHz
  quad_seeds           how many dies gave figures (32, or the worst is left unprinted)

Run alone: python3 bench/inskew_bench.py quad --corner tt --dir build/dev/quad_tt
"""
import math
import os
import random
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402
import spicerun as sr  # noqa: E402

F_TARGET = 4.0e9
SEEDS = range(1, 17)      # s of both sets of dies
SIGMA_VT = 0.010          # V, threshold mismatch per device (the specification)
PHASES = ("q0", "q90", "q180", "q270")
START_BAND = 3            # the middle of the bank (0 fastest, 7 slowest)
BAND_RATIO = 1.15         # first guess of f(b) / f(b + 1) (bands are 14 to 15 % apart)
DV_SECANT = 0.04          # V, the second point of the vint search
FREQ_TOL = 0.002          # the nominal's search stops within 0.2 % of 4 GHz (frequency grade)
RUN_TOL = 0.01            # a jitter-grade run is judged only within 1 % of 4 GHz (its spacing
                          # errors in ps then move by at most 1 % of themselves)
VINT_SPAN = (0.15, 0.55)  # vint's range (the model's clamp)

# quad_freq.sp: .tran 3.5p 1.2n; ph0's period over every full cycle after 0.2 ns, at least 2
FREQ_STOP = 1.2e-9
FREQ_SETTLE = 0.2e-9
FREQ_CYCLES = 2
# quad.sp: .tran 1.2p 1.95n; the figures over the first 5 whole cycles of q0 after 0.2 ns
# (per cycle the nominal's spacings at tt moved by about 0.005 ps from cycle to cycle)
NOM_STOP = 1.95e-9
NOM_SETTLE = 0.2e-9
NOM_CYCLES = 5


def _bits(band):
    return {"bit0": band & 1, "bit1": (band >> 1) & 1, "bit2": (band >> 2) & 1}


def _vmid():
    return round(sr.vdd() / 2, 4)


def freq(name, band, vint, netlist=None):
    """Frequency (Hz) of ph0 at (band, vint) from quad_freq.sp, or None when ph0 swung fully
    fewer than FREQ_CYCLES + 1 times after FREQ_SETTLE."""
    p = dict(_bits(band), vint=vint, vprop=sr.vdd() / 2)
    _, d = sr.run_deck(name, "quad_freq", params=p, stop=FREQ_STOP, vectors=["v(ph0)"],
                       netlist=netlist, family="quad_freq")
    e = sr.full_swing_cycles(d["time"], d["v(ph0)"])
    e = e[e > FREQ_SETTLE]
    if len(e) < FREQ_CYCLES + 1:
        print("# %s: band %d, vint %.4f V: %d full-swing cycles of ph0, %d wanted: no frequency"
              % (name, band, vint, max(len(e) - 1, 0), FREQ_CYCLES))
        return None
    f = (len(e) - 1) / (e[-1] - e[0])
    print("# %s: band %d, vint %.4f V: %.4f GHz" % (name, band, vint, f * 1e-9))
    return f


def _bracket(seen):
    """(band, f) of the nearer to 4 GHz of two adjacent measured bands around it, or None."""
    for k in range(7):
        if k in seen and k + 1 in seen and seen[k] >= F_TARGET > seen[k + 1]:
            return min(((k, seen[k]), (k + 1, seen[k + 1])), key=lambda x: abs(x[1] - F_TARGET))
    return None


def find_band():
    """(band, f at vmid) nearest 4 GHz at vint = vmid, or None (see the module docstring);
    find_band.seen keeps every band's frequency at vmid measured on the way."""
    vm = _vmid()
    seen = find_band.seen = {}
    b = START_BAND
    for _ in range(8):
        if b not in seen:
            seen[b] = freq("band%d" % b, b, vm)
            if seen[b] is None:
                return None
        pair = _bracket(seen)
        if pair:
            return pair
        slower = seen[b] >= F_TARGET          # a slower band is wanted: the code goes up
        if (slower and b == 7) or (not slower and b == 0):
            return b, seen[b]                 # 4 GHz is beyond the end band at vmid
        # the next band: 1/f linear in the band code through the measured bands, else the
        # first guess BAND_RATIO a band
        known = sorted(seen)
        if len(known) >= 2:
            slope, icpt = np.polyfit(known, [1.0 / seen[k] for k in known], 1)
            guess = (1.0 / F_TARGET - icpt) / slope if slope > 0 else b + (1 if slower else -1)
        else:
            guess = b + math.log(seen[b] / F_TARGET) / math.log(BAND_RATIO)
        d = 1 if slower else -1
        g = int(round(guess))
        g = min(max(g, b + 1), 7) if slower else max(min(g, b - 1), 0)
        while g in seen and g != b + d:
            g -= d
        b = g
    return None


def find_vint(band, f_mid):
    """vint (V) on band giving 4 GHz within FREQ_TOL by secant steps, with the points
    (vint, f) measured on the way; None when a run gave no frequency."""
    vm = _vmid()
    pts = [(vm, f_mid)]
    v2 = vm + (DV_SECANT if f_mid < F_TARGET else -DV_SECANT)
    f2 = freq("vint_0", band, v2)
    if f2 is None:
        return None, pts
    pts.append((v2, f2))
    for k in range(1, 4):
        v = secant(pts)
        if v is None:
            return None, pts
        f = freq("vint_%d" % k, band, v)
        if f is None:
            return None, pts
        pts.append((v, f))
        if abs(f / F_TARGET - 1) <= FREQ_TOL:
            return v, pts
    return pts[-1][0], pts


def secant(pts):
    """vint for 4 GHz through the two points nearest it in frequency, inside VINT_SPAN."""
    (va, fa), (vb, fb) = sorted(pts, key=lambda p: abs(p[1] - F_TARGET))[:2]
    if fb == fa:
        return None
    v = va + (F_TARGET - fa) * (vb - va) / (fb - fa)
    return round(min(max(v, VINT_SPAN[0]), VINT_SPAN[1]), 5)


def spacing(d, name):
    """Figures of one quad.sp run from its waveforms: dict with f (Hz), err (rising-edge
    spacing minus T/4, four values, s), fall (the same on falling edges), duty (four values,
    %); None when an output gave fewer than NOM_CYCLES full cycles or the edges are out of
    order."""
    t = d["time"]
    vd = sr.vdd()
    rise = {}
    for q in PHASES:
        e = sr.full_swing_cycles(t, d["v(%s)" % q])
        rise[q] = e[e > NOM_SETTLE]
    fall = {q: sr.crossings(t, d["v(%s)" % q], 0.5 * vd, False) for q in PHASES}
    e0 = rise["q0"]
    if len(e0) < NOM_CYCLES + 1:
        print("# %s: q0 swung fully %d times after %.1f ns, %d wanted: no figures"
              % (name, len(e0), NOM_SETTLE * 1e9, NOM_CYCLES + 1))
        return None
    sp_r, sp_f, high = [], [], []
    for k in range(min(len(e0) - 1, NOM_CYCLES)):
        a, b = e0[k], e0[k + 1]
        # the rising edges of q90, q180, q270 in order after a, and q0's next at b
        r = [a]
        for q in PHASES[1:]:
            nxt = rise[q][rise[q] > r[-1]]
            if not nxt.size:
                break
            r.append(nxt[0])
        if len(r) < 4:
            break                       # the run ended inside this cycle
        r.append(b)
        # each output's falling edge after its rising edge, and the next rising edge's
        f = []
        for j, q in enumerate(PHASES):
            nf = fall[q][fall[q] > r[j]]
            f.append(nf[0] if nf.size else None)
        nf0 = fall["q0"][fall["q0"] > b]
        if None in f or not nf0.size:
            break
        f.append(nf0[0])
        if not all(r[j] < r[j + 1] for j in range(4)) or not all(f[j] < f[j + 1] for j in range(4)):
            print("# %s: the edges of cycle %d are out of order: no figures" % (name, k))
            return None
        sp_r.append(np.diff(r))
        sp_f.append(np.diff(f))
        high.append([f[j] - r[j] for j in range(4)])
    n = len(sp_r)
    if n < NOM_CYCLES:
        print("# %s: %d whole cycles of the four outputs, %d wanted: no figures" % (name, n, NOM_CYCLES))
        return None
    for q in PHASES[1:]:
        if len(rise[q]) < NOM_CYCLES:
            print("# %s: %s swung fully %d times, %d wanted: no figures" % (name, q, len(rise[q]), NOM_CYCLES))
            return None
    T = (e0[n] - e0[0]) / n
    sr_m, sf_m, hi_m = (np.mean(np.array(x), axis=0) for x in (sp_r, sp_f, high))
    return dict(f=1.0 / T, n=n, err=sr_m - T / 4, fall=sf_m - T / 4, duty=100 * hi_m / T)


def spacing_run(name, band, vint, netlist=None):
    """quad.sp at (band, vint) on netlist (default: the bench's): the figures of spacing()."""
    p = dict(_bits(band), vint=vint, vprop=sr.vdd() / 2)
    _, d = sr.run_deck(name, "quad", params=p, stop=NOM_STOP, netlist=netlist,
                       vectors=["v(%s)" % q for q in PHASES], family="quad")
    return spacing(d, name)


def at_4ghz(name, band, v0, f0, slope, netlist=None):
    """spacing_run from vint = v0 + (4 GHz - f0) / slope (f0 at v0, slope in Hz/V), then
    Newton steps on the run's own frequency (at most two more runs) until it is within
    RUN_TOL of 4 GHz; each step's slope is the chord of the last two points where they are at
    least 5 mV apart and it is within 0.5 to 2 x the slope given, else the slope given.
    Returns the figures of spacing() with band and vint added, or None when a run gave no
    figures or three runs never came within RUN_TOL."""
    last = (v0, f0)
    k_slope = slope
    v = _clamp(v0 + (F_TARGET - f0) / k_slope)
    for k in range(3):
        r = spacing_run(name if k == 0 else "%s_r%d" % (name, k), band, v, netlist)
        if r is None:
            return None
        if abs(r["f"] / F_TARGET - 1) <= RUN_TOL:
            r.update(band=band, vint=v)
            return r
        if abs(v - last[0]) >= 0.005:
            c = (r["f"] - last[1]) / (v - last[0])
            k_slope = c if 0.5 * slope <= c <= 2 * slope else slope
        print("# %s: %.4f GHz at vint %.5f V, more than %.0f %% off 4 GHz: a step on %.3g GHz/V"
              % (name, r["f"] * 1e-9, v, 100 * RUN_TOL, k_slope * 1e-9))
        last = (v, r["f"])
        v = _clamp(v + (F_TARGET - r["f"]) / k_slope)
    print("# %s: not within %.0f %% of 4 GHz after three runs: no figures" % (name, 100 * RUN_TOL))
    return None


def _clamp(v):
    return round(min(max(v, VINT_SPAN[0]), VINT_SPAN[1]), 5)


def _subckt(text, name):
    m = re.search(r"^\.subckt\s+%s\b.*?^\.ends\b[^\n]*" % name, text, re.M | re.S | re.I)
    if not m:
        raise sr.SimError("leaf %s not in the netlist %s" % (name, os.environ["SIGNOFF_NETLIST"]))
    return m


def _seeded(block, draw):
    """block (a leaf's subckt text) with a delvtrand of draw(device name) on every device for
    which it is not None, in file order."""
    out = []
    for line in block.splitlines():
        if re.match(r"^N", line):
            v = draw(line.split()[0])
            if v is not None:
                line = "%s delvtrand=%.6f" % (line.split("$")[0].rstrip(), v)
        out.append(line)
    return "\n".join(out)


def _draws(dset, s):
    """{leaf: draw(name)} of die s of set dset (1 or 2; the module docstring) and its name."""
    if dset == 1:
        rng = random.Random(s)                # one generator: vco's devices, then quad's
        one = lambda _: rng.gauss(0.0, SIGMA_VT)  # noqa: E731
        return {"vco": one, "quad": one}, "random.Random(%d)" % s
    seeds = {leaf: 1000 * s + sum(map(ord, leaf)) for leaf in ("vco", "quad")}
    gens = {leaf: np.random.default_rng(n) for leaf, n in seeds.items()}
    draws = {leaf: (lambda _, g=g: float(g.normal(0.0, SIGMA_VT))) for leaf, g in gens.items()}
    return draws, "numpy.random.default_rng(%d) for vco, (%d) for quad" % (
        seeds["vco"], seeds["quad"])


def die_name(dset, s):
    return "seed%d" % s if dset == 1 else "die%d" % s


def seed_netlist(dset, s):
    """The bench's netlist with vco and quad replaced by the copies of die s of set dset
    (file path)."""
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    if re.search(r"^\+", _subckt(text, "vco").group(0) + _subckt(text, "quad").group(0), re.M):
        raise sr.SimError("vco or quad has a continued line: the seeding reads one device a line")
    draws, how = _draws(dset, s)
    for leaf in ("vco", "quad"):
        m = _subckt(text, leaf)
        text = text[:m.start()] + _seeded(m.group(0), draws[leaf]) + text[m.end():]
    path = os.path.join(os.environ["SIGNOFF_DIR"], "quad_%s.spice" % die_name(dset, s))
    with open(path, "w") as f:
        f.write("* the leaves with vco and quad given delvtrand (sigma 10 mV) from "
                "%s, written by bench/quad.py\n" % how + text)
    return path


def seed_point(name, netlist, band0, slope_rel):
    """Die name at 4 GHz as a die's loop would set it, no trim: its ring's frequency at vmid on
    the nominal band (a frequency-grade run); the neighbouring band toward 4 GHz instead when
    it is nearer there (measured when the nominal's bands predict it nearer: the band search
    on that die would keep it); vint from vmid by the nominal's relative slope (slope_rel,
    (df/dvint)/f per volt), then Newton steps (at_4ghz)."""
    vm = _vmid()
    seen = find_band.seen
    f_mid = freq("%s_b%d" % (name, band0), band0, vm, netlist)
    if f_mid is None:
        return None
    band = band0
    nb = band0 + (1 if f_mid >= F_TARGET else -1)
    if 0 <= nb <= 7:
        ratio = seen[nb] / seen[band0] if seen.get(nb) else BAND_RATIO ** (band0 - nb)
        if abs(f_mid * ratio - F_TARGET) < abs(f_mid - F_TARGET):
            f_nb = freq("%s_b%d" % (name, nb), nb, vm, netlist)
            if f_nb is not None and abs(f_nb - F_TARGET) < abs(f_mid - F_TARGET):
                band, f_mid = nb, f_nb
    r = at_4ghz(name, band, vm, f_mid, slope_rel * f_mid, netlist)
    if r is not None:
        print("# %-6s: band %d, vint %.5f V, %.4f GHz; %s; duty %s %%" % (
            name, band, r["vint"], r["f"] * 1e-9, _fmt(r), " ".join("%.2f" % x for x in r["duty"])))
    return r


def _fmt(r):
    return "rising spacings - T/4 (q0->q90, q90->q180, q180->q270, q270->q0) %s ps; falling %s ps" % (
        " ".join("%+.3f" % (1e12 * x) for x in r["err"]),
        " ".join("%+.3f" % (1e12 * x) for x in r["fall"]))


def run(emit):
    print("# quad: mismatch is a delvtrand (sigma 10 mV) drawn for every device of vco and quad,"
          " 32 dies: random.Random(s) (set 1, seed s) and numpy.random.default_rng(1000 s + 328)"
          " for vco, (1000 s + 427) for quad (set 2, die s), s = 1..16: the kit has no mismatch"
          " models; no trim")
    fig = {}
    names = ["quad_band", "quad_vint_v", "quad_f_nom_ghz", "spacing_nom_ps", "spacing_fall_nom_ps"]
    names += ["duty_nom_%s_pct" % q for q in PHASES]
    n_nom = len(names)
    names += ["spacing_err_ps", "spacing_err_set1_ps", "spacing_err_set2_ps", "spacing_fall_err_ps"] + ["duty_%s_pct" % q for q in PHASES]
    names += ["seed_vint_min_v", "seed_vint_max_v", "seeds_other_band", "quad_seeds"]
    bf = find_band()
    if bf is None:
        print("# quad: no band found near 4 GHz at vmid: no figures")
        emit(fig, names)
        return
    band, f_mid = bf
    vint, pts = find_vint(band, f_mid)
    if vint is None:
        print("# quad: the vint search gave no frequency: no figures")
        emit(fig, names)
        return
    # the chord of the search's first two points (vmid and vmid -+ 40 mV): the slope of the
    # nominal's and, relative to f, of the seeds' first steps (points closer than that, from
    # runs at two step sizes, disagree by about 0.05 % in frequency and steepen the chord)
    (va, fa), (vb, fb) = pts[0], pts[1]
    chord = (fb - fa) / (vb - va)
    f_at = dict(pts)[vint]
    nom = at_4ghz("nom", band, vint, f_at, chord)
    if nom is None:
        emit(fig, names)
        return
    fig.update(quad_band=band, quad_vint_v=nom["vint"], quad_f_nom_ghz=nom["f"] * 1e-9,
               spacing_nom_ps=1e12 * float(np.max(np.abs(nom["err"]))),
               spacing_fall_nom_ps=1e12 * float(np.max(np.abs(nom["fall"]))))
    for q, x in zip(PHASES, nom["duty"]):
        fig["duty_nom_%s_pct" % q] = float(x)
    print("# nominal: band %d, vint %.5f V, %.4f GHz over %d cycles; %s" % (
        band, nom["vint"], nom["f"] * 1e-9, nom["n"], _fmt(nom)))
    emit(fig, names[:n_nom])
    slope_rel = chord / (0.5 * (fa + fb))
    dies = [(k, s) for k in (1, 2) for s in SEEDS]
    per = [seed_point(die_name(k, s), seed_netlist(k, s), band, slope_rel) for k, s in dies]
    ok = [r for r in per if r is not None]
    fig["quad_seeds"] = len(ok)
    if len(ok) == len(dies):
        # a worst over the dies only when every die was judged (DR7)
        worst = [1e12 * float(np.max(np.abs(r["err"]))) for r in per]
        fig["spacing_err_ps"] = max(worst)
        fig["spacing_err_set1_ps"] = max(worst[:len(SEEDS)])
        fig["spacing_err_set2_ps"] = max(worst[len(SEEDS):])
        k, s = dies[int(np.argmax(worst))]
        print("# quad: worst die %s of set %d, %.3f ps" % (die_name(k, s), k, max(worst)))
        fig["spacing_fall_err_ps"] = 1e12 * max(float(np.max(np.abs(r["fall"]))) for r in ok)
        for j, q in enumerate(PHASES):
            fig["duty_%s_pct" % q] = max((float(r["duty"][j]) for r in ok), key=lambda x: abs(x - 50))
        fig["seed_vint_min_v"] = min(r["vint"] for r in ok)
        fig["seed_vint_max_v"] = max(r["vint"] for r in ok)
        fig["seeds_other_band"] = sum(r["band"] != band for r in ok)
    else:
        print("# quad: %d of %d dies gave figures: no worst over the dies" % (len(ok), len(dies)))
    emit(fig, names[n_nom:])
