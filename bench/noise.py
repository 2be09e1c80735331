"""The noise bench: the Inskew loop's integrated jitter at N = 16 (4 GHz), an estimate.

    python3 bench/inskew_bench.py noise [--corner C]     (make noise CORNER=C)

jitter_ps is an estimate, not a measurement: the loop's phase noise is computed from each
source's spectrum, simulated in this run, through the hybrid model (model/noise.py: the
charge-based discrete-time loop filter dissertation, Chapter 3, Section 3.2, and Chapter 5,
Section 5.5) with this corner's fitted loop, and integrated from 1 to 125 MHz at 4 GHz.

1. The lock point (as the loop bench finds it): this corner's block runs and the model fitted
   to them (bench/loopbench.py fit_data, model/fit.py), the logic run with that model from
   reset at N = 16 (bench/blocks.py rtl_lock_runs): band, pump code, the lock point's vint and
   KVCO_I; KVCO_P of that band measured there (two VCO runs).
2. The ring's ISF (bench/decks/noise_isf.sp): 49 charge kicks in one transient of the ring
   and its loads at the lock point, on ph0..ph7, vg, vsn and vsp. A least-squares fit of every
   ring edge (8 phases, rising and falling) gives the period, each edge's place in the cycle
   and each kick's step of phase; each kick's own phase in the cycle comes from the same fit.
   ISF in s/C (time shift of the output per charge into the node, > 0 = later).
3. The ring's sources (bench/decks/noise_ring.sp): at 8 points a 32nd of a cycle apart over a
   quarter cycle of the quiet start of that transient, the ring's nodes held, .noise of the
   ISF-weighted sum of the holding currents: dx/dt of each device at each point. White parts
   are averaged over the points (all devices together: the ring repeats every quarter cycle
   on its even and odd phases); flicker is summed coherently over each device's cycle (a
   slow noise gives the cycle's mean of its ISF-weighted amplitude, with the sign the
   device's current and the two nodes it joins give it), so a starved device's flicker,
   which leaves one node and enters the starved rail, cancels as far as the ISFs say it does.
   Groups: ring (the inverters, keepers, bank, foot, head, the quadrature loads) and vg (the
   two followers, their bias, R1, R2, R3a, R3b: their noise at the starving gate).
4. The filter's sources (bench/decks/noise_filter_sw.sp, noise_filter_ref.sp): bias, pump,
   gm and filter connected as in the top. In the SW phase: the kT/C that the share of C1 onto
   C2 leaves on vprop, and the noise that gm's null-sampling loops hold on their capacitors
   for the next REF phase. In the REF phase, the pump at the chosen code with UP and DN on:
   the noise current into vx (the pump's devices, and gm's Gm,NEG) and into vint (Gm,INT),
   and vref's noise. The pump's noise counts over its on-time at lock (UP and DN both on for
   the PFD's reset pulse, from noise_pfd.sp), gm's over the REF phase (white: the window's
   integral; its slow noise is sampled away by its correlated double sampling, which leaves
   |1 - exp(-j 2 pi f D)|^2 of it, D from the null's sample to the REF phase's middle) and
   what its loops held, times the gain from the hold capacitor to the output (the REF run's
   input-referred noise over its output noise), for the whole REF phase; vref's as a slow
   voltage at gm's reference input. bias's devices reach vx and vint through vref: they
   count there, and are left out of the currents into vx and vint.
5. The PFD's reference delay and the divider's output edge (bench/decks/noise_pfd.sp,
   noise_div.sp, noise_edgesn.sp), an estimate of their two slow nodes: rc, which one fin
   discharges over the delay's 300 ps ramp, and the divider's rq, which a 1-fin stack pulls
   down after ck rises. Each node held where its edge passes gives the current that moves it
   and that current's noise; over the edge's time from the transients, the white part gives
   S / 2 x t / I^2 of time variance per edge, the flicker part a slowly moving delay, (t / I)^2
   S(f). Both enter as the reference edge's time noise at the PFD. Not estimated: the fast
   inverters after them (the detector's output and the PFD's flops, the divider's output
   inverter), whose operating point with their node held was not found (docs/failures.md).
   The pump's on-time at lock is the PFD's reset pulse at zero error in the same PFD run.
6. The model (model/noise.py) with the fitted loop at the lock point (k1, a, Icp of the code,
   C12, KVCO_P, KVCO_I, N = 16): each source's transfer to the output phase, L(f) by source,
   jitter_ps over 1 to 125 MHz, each source's share, l1m_free_dbc and l1m_loop_dbc; the plot
   $SIGNOFF_DIR/phase_noise.png.
7. Cross-check, no row reads it (bench/decks/noise_xcheck.sp): the free-running ring with
   seeded white noise currents (ngspice's trrandom, fixed seed) on the held nodes, sized from
   each node's cycle-averaged short-circuit noise in step 3; its period jitter beside what
   the ISF gives for the same (stationary) sources, and the accumulated jitter it implies.

A figure whose runs did not show what it measures is left unprinted; a failed simulation
exits 1 (bench/inskew_bench.py, design review DR7).
"""
import functools
import math
import os
import re
import sys

import numpy as np

import spicerun as sr

N = 16
FREF = 250e6
F_OUT = N * FREF
Q_KICK = 0.5e-15            # kick charge (C), noise_isf.sp's q: 0.5 and 1 fC read alike
SETTLE = {"ph": 1.0, "vg": 5.0, "vsn": 1.0, "vsp": 1.0}   # cycles after a kick left out of the fit
TAIL = 6.0                  # cycles the kicks' run goes on after its last kick (one on vg)
QUIET = (1.2, 3.0)          # cycles of the quiet start: the fit's first edges, the points of step 3
SNAPS = 8                   # points of step 3, a 32nd of a cycle apart (a quarter cycle in all)
NODE_SNAPS = (0, 4)         # the points that also give each node's own noise (cross-check)
RING = ["ph%d" % k for k in range(8)]
RAILS = ["vg", "vsn", "vsp"]
HELD = RING + RAILS
NET = dict({k: k for k in RING}, vg="xv.vg", vsn="xv.vsn", vsp="xv.vsp")
# the quadrature generator's nodes, held in noise_ring.sp with no weight
QUAD = dict(m_q0="xq.m_q0", m_q90="xq.m_q90", m_q180="xq.m_q180", m_q270="xq.m_q270",
            q0="q0", q90="q90", q180="q180", q270="q270", ck="ck", o_d1="xq.o_d1",
            o_d3="xq.o_d3", o_d7="xq.o_d7")
# vco's devices that carry the control to the starving gate: the followers (names ending in
# _i or _p), their bias and the summing resistors
VG_GROUP = re.compile(r"^(rbias|nbias|nbpn|nbpp|r1|r2|r3a|r3b|[a-z0-9]+_[ip])$")


# --------------------------------------------------------------------------------------------
# 1. the lock point

def lock_point(emit):
    """The fit of this corner's runs, the logic's band and code at N = 16, the lock point.
    Returns dict(p, band, code, vint, kvco_i, kvco_p) or None (a comment says why)."""
    import blocks
    import blk_vco
    import loopbench
    sys.path.insert(0, sr.ROOT)
    from model import fit as F
    data = loopbench.fit_data()
    try:
        p = F.fit(data)
    except F.FitError as e:
        print("# model not fitted: %s: no noise figure" % e)
        return None
    fit_path = os.path.join(os.environ["SIGNOFF_DIR"], "fit.json")
    p.to_json(fit_path, header="fitted by bench/noise.py at corner %s" % os.environ["SIGNOFF_CORNER"])
    runs = blocks.rtl_lock_runs(fit_path, 0.0, ns=[N])
    band, code = int(runs[N]["band"]), int(runs[N]["code"])
    lp = p.lock_point(N, band)
    if lp is None:
        print("# band %d chosen by the logic cannot reach 4 GHz in the model: no noise figure" % band)
        return None
    vint, kvco_i, _ = lp
    kp = blk_vco.kvcop_runs("kvcop_noise", [(band, vint, F_OUT / 1e9)])[0]
    if kp is None:
        print("# KVCO_P of band %d at its lock point not measured: no noise figure" % band)
        return None
    p.set_kvco_p(band, kp * 1e9)
    out = dict(p=p, band=band, code=code, vint=vint, kvco_i=kvco_i, kvco_p=kp * 1e9)
    emit(dict(noise_band=band, noise_code=code, noise_vint_v=vint, noise_icp_ua=p.icp(code) * 1e6,
              noise_kvcop_ghz_v=kp, noise_kvcoi_ghz_v=kvco_i / 1e9, noise_k1=p.k1,
              noise_a=p.a))
    return out


def band_params(band):
    return dict(bb0=band & 1, bb1=(band >> 1) & 1, bb2=(band >> 2) & 1)


# --------------------------------------------------------------------------------------------
# 2. the ISF

def kick_table():
    """[(slot, fr, node, multiple)] of bench/decks/noise_isf.sp, in time order."""
    text = open(os.path.join(sr.DECKS, "noise_isf.sp")).read()
    out = []
    for m in re.finditer(r"^Ik_(\w+) 0 \S+ pwl\(0 0\n((?:\+ .*\n)+)", text, re.M):
        for mm in re.finditer(r"\{tk\((\d+),([\d.]+)\)\} \{(?:(\d+)\*)?ip\}", m.group(2)):
            out.append((int(mm.group(1)), float(mm.group(2)), m.group(1), int(mm.group(3) or 1)))
    return sorted(out)


def edge_fit(t, waves, kick_times, kick_nodes, t_from):
    """Least squares over every ring edge after t_from (8 phases, rising and falling: 16
    classes): E = off[class] + n T0 + sum of the steps of the kicks before E, leaving out
    the edges within SETTLE of each kick. Returns (T0, off[16], steps, rms residual)."""
    vd = sr.vdd()
    E, C = [], []
    for k in range(8):
        for r, rising in enumerate((True, False)):
            x = sr.crossings(t, waves[k], vd / 2, rising)
            E += list(x)
            C += [2 * k + r] * len(x)
    E, C = np.array(E), np.array(C)
    o = np.argsort(E)
    E, C = E[o], C[o]
    s = E > t_from
    E, C = E[s], C[s]
    r0 = E[C == 0]
    if len(r0) < 3:
        return None
    # the period for numbering the edges: the median spacing of ph0's rising edges over the
    # run (each kick moves it by a few ps at most)
    t_guess = float(np.median(np.diff(r0)))
    n = np.zeros(len(E), int)
    for c in range(16):
        sc = C == c
        if not sc.any():
            return None
        ph = ((E[sc][0] - r0[0]) / t_guess) % 1.0
        n[sc] = np.round((E[sc] - r0[0]) / t_guess - ph).astype(int)
    keep = np.ones(len(E), bool)
    for x, node in zip(kick_times, kick_nodes):
        keep &= ~((E >= x - 3e-12) & (E < x + SETTLE[node[:2] if node in RING else node] * t_guess))
    E, C, n = E[keep], C[keep], n[keep]
    nk = len(kick_times)
    A = np.zeros((len(E), 17 + nk))
    A[:, 0] = n
    A[np.arange(len(E)), 1 + C] = 1.0
    for i, x in enumerate(kick_times):
        A[:, 17 + i] = E > x
    # every kick needs edges after it and before the next
    for i in range(nk):
        if not np.any((A[:, 17 + i] == 1) & ((A[:, 18 + i] == 0) if i + 1 < nk else True)):
            return None
    sol = np.linalg.lstsq(A, E, rcond=None)[0]
    res = E - A @ sol
    return float(sol[0]), sol[1:17], sol[17:], float(np.std(res))


def periodic_interp(phases, values, period=1.0):
    """A function of phase: linear interpolation through (phases, values), periodic."""
    p = np.asarray(phases, float) % period
    o = np.argsort(p)
    p, v = p[o], np.asarray(values, float)[o]
    pp = np.concatenate([p[-1:] - period, p, p[:1] + period])
    vv = np.concatenate([v[-1:], v, v[:1]])

    def f(x):
        return np.interp(np.asarray(x, float) % period, pp, vv)
    return f


def isf_transient(lk):
    """Worker: the kicks' transient (noise_isf.sp) at the lock point; its waveforms."""
    n0 = len(sr.retries)
    table = kick_table()
    per = 1.0 / F_OUT
    params = dict(band_params(lk["band"]), vint=lk["vint"], q=Q_KICK, per=per)
    stop = (table[-1][0] + table[-1][1] + TAIL) * per
    vec = ["v(%s)" % NET[k] for k in HELD] + ["v(%s)" % n for n in QUAD.values()]
    _, d = sr.run_deck("noise_isf", "noise_isf", params=params, stop=stop, vectors=vec)
    return dict(d=d, per=per, table=table, retries=sr.retries[n0:])


def isf_analysis(raw):
    """The ISFs from the kicks' transient. Returns a dict or None (a comment says why)."""
    d, per, table = raw["d"], raw["per"], raw["table"]
    t = d["time"]
    tk = np.array([(s + fr) * per for s, fr, _, _ in table])
    fit = edge_fit(t, [d["v(ph%d)" % k] for k in range(8)], tk, [x[2] for x in table],
                   QUIET[0] * per)
    if fit is None:
        print("# ISF: the ring's edges did not fix every kick's step: no ring figure")
        return None
    t0, off, steps, rms = fit
    cum = np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    kicks = []
    for (s, fr, node, mult), x, st, c in zip(table, tk, steps, cum):
        ref = off[2 * int(node[2:])] if node in RING else off[0]
        kicks.append(dict(node=node, mult=mult, phase=((x - ref - c) / t0) % 1.0,
                          h=st / (Q_KICK * mult)))
    ring1 = [k for k in kicks if k["node"] in RING and k["mult"] == 1]
    gamma = periodic_interp([k["phase"] for k in ring1], [k["h"] for k in ring1])
    rails = {}
    for r in RAILS:
        ks = [k for k in kicks if k["node"] == r and k["mult"] == 1]
        rails[r] = periodic_interp([k["phase"] % 0.25 for k in ks], [k["h"] for k in ks], 0.25)
    # linear kicks: each 2 q kick against the 1 q ISF at its own phase, over the ISF's rms
    # on the ring (a point near one of its zeros has no ratio to speak of) and over the
    # node's own mean on vg
    ph = np.linspace(0, 1, 400, endpoint=False)
    g_rms = float(np.sqrt(np.mean(gamma(ph) ** 2)))
    lin = {}
    for k in kicks:
        if k["mult"] != 1:
            if k["node"] in RING:
                lin[k["node"]] = 100.0 * (k["h"] - gamma(k["phase"])) / g_rms
            else:
                f = rails[k["node"]]
                lin[k["node"]] = 100.0 * (k["h"] - f(k["phase"] % 0.25)) / abs(float(np.mean(f(ph * 0.25))))
    # even and odd phases against one ISF: rms of each kick's distance from the other
    # parity's interpolation, over the ISF's rms
    dev = []
    for p in (0, 1):
        a = [k for k in ring1 if int(k["node"][2:]) % 2 == p]
        b = [k for k in ring1 if int(k["node"][2:]) % 2 != p]
        g = periodic_interp([k["phase"] for k in b], [k["h"] for k in b])
        dev += [k["h"] - g(k["phase"]) for k in a]
    sym = math.sqrt(np.mean(np.square(dev)) / np.mean(np.square([k["h"] for k in ring1])))
    return dict(t=t, d=d, t0=t0, off=off, kicks=kicks, gamma=gamma, rails=rails, lin=lin,
                fit_rms=rms, sym=sym, per=per)


def isf_weights(isf, t_abs):
    """Each held node's ISF (s/C) at time t_abs of the quiet start (no kick before it)."""
    t0, off = isf["t0"], isf["off"]
    w = {}
    for k in range(8):
        w["ph%d" % k] = float(isf["gamma"](((t_abs - off[2 * k]) / t0) % 1.0))
    for r in RAILS:
        w[r] = float(isf["rails"][r](((t_abs - off[0]) / t0) % 0.25))
    return w


# --------------------------------------------------------------------------------------------
# 3. the ring's sources

def _subckt_devices(text, name):
    m = re.search(r"^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends" % name, text, re.M | re.S | re.I)
    if not m:
        raise sr.SimError("no subcircuit %s in the netlist" % name)
    ports = m.group(1).split()
    devs = {}
    for line in m.group(2).splitlines():
        w = line.split()
        if w and w[0][0].upper() in "NR" and not line.startswith("*"):
            devs[w[0].lower()] = [x.lower() for x in w[1:4]]
    return ports, devs


def ring_devices():
    """{ngspice noise name: dict(nodes=(d, g, s) as top nets, group, cls)} of vco and quad."""
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    out = {}
    top = {"vco": ("xv", ["vdd", "vss", "vint", "vprop", "b0", "b1", "b2"] + RING),
           "quad": ("xq", ["vddq", "vss"] + RING + ["q0", "q90", "q180", "q270", "ck"])}
    for sub, (inst, nets) in top.items():
        ports, devs = _subckt_devices(text, sub)
        pmap = dict(zip([p.lower() for p in ports], nets))
        for name, nodes in devs.items():
            tn = tuple(pmap.get(x, "%s.%s" % (inst, x)) for x in nodes)
            kind = name[0]
            key = "%s.%s.%s" % (kind, inst, name)
            group = "vg" if (sub == "vco" and VG_GROUP.match(name)) else "ring"
            k = None
            for x in ((tn[0], tn[2], tn[1]) if kind == "n" else tn[:2]):
                if x in RING:
                    k = int(x[2:])
                    break
            if k is None:
                q = re.search(r"_q(0|90|180|270)(_\d)?$", name)
                if q:
                    k = int(q.group(1)) // 45
            # the role: the name less its stage (and unit: nps_a1_0 is unit 0 of stage a1's
            # starved PMOS) or its bank bit's node
            role = re.sub(r"((_[ab]\d|_q\d+|_ck|_d\d)(_\d)?|_\d)$", "", name)
            cls = (inst, role, k % 2) if (k is not None and group == "ring") else (key,)
            out[key] = dict(nodes=tn, group=group, cls=cls, k=k)
    return out


# ngspice's notes and warnings go to stderr, unbuffered, and can land inside a printed line
# of stdout ("onoise_spectrum =Note: Starting dynamic gmin stepping" and the value's rest
# lines later; a warning brings a blank line with it): the logs are read with them taken out
_STDERR = re.compile(r"(?:Note|Warning): [^\n]*\n\n?")


def clean(log):
    return _STDERR.sub("", log)


_ONOISE = re.compile(r"^onoise_([a-z]\.[\w.]+?)(_1overf)?\s*=\s*([-+\d.eE]+)\s*$", re.M)


def parse_noise_log(log):
    """{1e6: {dev: (total, flicker)}, 1e8: {...}}, [node currents] from noise_ring's log."""
    out = {}
    parts = re.split(r"^inskew_noise_at (\S+)\s*$", log, flags=re.M)
    for i in range(1, len(parts), 2):
        f = float(parts[i])
        body = parts[i + 1].split("inskew_node_currents")[0]
        vals = {}
        for name, fl, v in _ONOISE.findall(body):
            tot, flk = vals.get(name, (None, None))
            if fl:
                flk = float(v)
            elif tot is None:
                tot = float(v)
            vals[name] = (tot, flk)
        out[f] = vals
    nodes = None
    if "inskew_node_currents" in log:
        tail = log.split("inskew_node_currents", 1)[1]
        nodes = [float(x) for x in re.findall(r"^onoise_spectrum\s*=\s*([-+\d.eE]+)", tail, re.M)]
    return out, nodes


def snapshot_run(i, lk, vals, weights, node_currents):
    n0 = len(sr.retries)
    name = "noise_ring_%d" % i
    params = dict(band_params(lk["band"]), vint=lk["vint"], node_currents=1 if node_currents else 0)
    for k in HELD:
        params["v_%s" % k] = vals[k]
        params["h_%s" % k] = weights[k]
    for k in QUAD:
        params["v_%s" % k] = vals[k]
    sr.run_deck(name, "noise_ring", params=params)
    log = clean(open(os.path.join(sr._run_folder(name), name + ".log")).read())
    spec, nodes = parse_noise_log(log)
    return dict(spec=spec, nodes=nodes, retries=sr.retries[n0:])


def ring_sources(lk, isf):
    """The ring's dx/dt spectrum by group: white (1/Hz), flicker at 1 MHz and its exponent;
    each held node's cycle-averaged white short-circuit noise (A^2/Hz) for the cross-check."""
    import blocks
    t, d, t0 = isf["t"], isf["d"], isf["t0"]
    # ph0's first rising edge after 1.5 cycles: the points span a quarter cycle from there,
    # before the first kick (cycle 3)
    t_a = isf["off"][0] + math.ceil((1.5 * isf["per"] - isf["off"][0]) / t0) * t0
    pts = []
    for i in range(SNAPS):
        ta = t_a + i * t0 / (4 * SNAPS)
        vals = {k: float(np.interp(ta, t, d["v(%s)" % NET[k]])) for k in HELD}
        vals.update({k: float(np.interp(ta, t, d["v(%s)" % n])) for k, n in QUAD.items()})
        pts.append((ta, vals, isf_weights(isf, ta)))
    parts = [functools.partial(snapshot_run, i, lk, v, w, i in NODE_SNAPS)
             for i, (_, v, w) in enumerate(pts)]
    res = blocks.leaf_runs(parts)
    devs = ring_devices()
    vd = sr.vdd()
    volts = {"vdd": vd, "vddq": vd, "vss": 0.0}
    white = {"ring": 0.0, "vg": 0.0}
    flick = {"ring": 0.0, "vg": 0.0}
    flick_abs = {"ring": 0.0, "vg": 0.0}
    fl8 = {"ring": 0.0, "vg": 0.0}
    fl6_all = 0.0
    cls_sum = {}
    missing = set()
    for (ta, vals, w), r in zip(pts, res):
        s6, s8 = r["spec"].get(1e6, {}), r["spec"].get(1e8, {})
        v = dict(volts, **vals)
        h = dict({"vdd": 0.0, "vddq": 0.0, "vss": 0.0}, **w)
        for key, dev in devs.items():
            if key not in s6 or key not in s8:
                missing.add(key)
                continue
            tot8, fl8v = s8[key]
            tot6, fl6v = s6[key]
            fl8v = fl8v or 0.0
            fl6v = fl6v or 0.0
            g = dev["group"]
            white[g] += max(tot8 ** 2 - fl8v ** 2, 0.0) / SNAPS
            fl8[g] += fl8v ** 2 / SNAPS
            fl6_all += fl6v ** 2 / SNAPS
            dn, _, sn = dev["nodes"]
            sgn = 1.0
            if dn in h and sn in h:
                sgn = math.copysign(1.0, (h[sn] - h[dn]) * (v[dn] - v[sn]))
            acc = cls_sum.setdefault(dev["cls"], [g, 0.0, 0.0, set(), set()])
            acc[1] += sgn * fl6v / SNAPS
            acc[2] += fl6v / SNAPS
            acc[3].add(dev["k"])
            acc[4].add(key)
    if missing:
        print("# ring noise: %d devices had no noise summary (%s...)" % (len(missing), sorted(missing)[0]))
        return None
    for c, (g, sv, av, ks, keys) in cls_sum.items():
        # n_c: the class's devices, each an independent source (a stage's units too: a unit of
        # a third of the fins has a third of the flicker power, so the class sums as before)
        n_c = len(keys) if len(c) == 3 else 1
        if len(c) == 3 and (len(ks) != 4 or n_c % 4):
            print("# ring noise: class %s has %d stages and %d devices, not 4 stages of equal"
                  " units" % (str(c), len(ks), n_c))
            return None
        flick[g] += sv ** 2 / n_c
        flick_abs[g] += av ** 2 / n_c
    fl1 = {g: flick[g] for g in flick}
    # the flicker's slope from its generators' powers at 1 and 100 MHz, all devices
    fl100 = sum(fl8.values())
    if not (fl100 > 0 and fl6_all > 0):
        print("# ring noise: no flicker generator in the summary")
        return None
    ef = math.log10(fl6_all / fl100) / 2
    nodes = {}
    for i, r in zip(range(SNAPS), res):
        if r["nodes"] is None:
            continue
        if len(r["nodes"]) != len(HELD):
            print("# ring noise: point %d gave %d node currents, not %d" % (i, len(r["nodes"]), len(HELD)))
            return None
        for k, x in zip(HELD, r["nodes"]):
            nodes.setdefault(k, []).append(x ** 2)
    # each class of node (even phases, odd phases, each rail) over the points that gave them
    sc = {}
    for k in HELD:
        if k in RING:
            cls = [j for j in RING if int(j[2:]) % 2 == int(k[2:]) % 2]
            sc[k] = float(np.mean([x for j in cls for x in nodes.get(j, [])])) if nodes else None
        else:
            sc[k] = float(np.mean(nodes[k])) if nodes.get(k) else None
    return dict(white=white, flicker_1m=fl1, flicker_1m_samesign=flick_abs, ef=ef,
                node_white=sc, points=pts)


# --------------------------------------------------------------------------------------------
# 4. and 5. the filter's, the PFD's and the divider's sources (one worker, in turn)

_NUM = r"([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)"


def _log(name):
    return clean(open(os.path.join(sr._run_folder(name), name + ".log")).read())


def _value(text, name):
    m = re.search(r"^%s\s*=\s*%s" % (re.escape(name), _NUM), text, re.M)
    return float(m.group(1)) if m else None


def _sections(log):
    parts = re.split(r"^inskew_noise_of (.+?)\s*$", log, flags=re.M)
    return {parts[i].strip(): parts[i + 1] for i in range(1, len(parts), 2)}


def _device_noise(body):
    """{device: (total, flicker)} (A or V per rtHz) of one single-point noise summary."""
    vals = {}
    for name, fl, v in _ONOISE.findall(body):
        tot, flk = vals.get(name, (None, 0.0))
        if fl:
            flk = float(v)
        elif tot is None:
            tot = float(v)
        vals[name] = (tot, flk)
    return {k: v for k, v in vals.items() if v[0] is not None}


def _group(devs, prefix):
    """(white, flicker at 1 MHz) power sums of the devices whose name starts with prefix."""
    w = sum(max(t ** 2 - f ** 2, 0.0) for k, (t, f) in devs.items() if k.startswith(prefix))
    fl = sum(f ** 2 for k, (t, f) in devs.items() if k.startswith(prefix))
    return w, fl


def code_params(code):
    return {"bc%d" % i: (code >> i) & 1 for i in range(4)}


def filter_part(vint, code, fb_delay):
    """Worker: the filter's decks, then the PFD's and the divider's. Returns what they printed."""
    n0 = len(sr.retries)
    out = {}
    # SW phase: the share's kT/C and what gm's loops hold
    sr.run_deck("noise_filter_sw", "noise_filter_sw", params=dict(code_params(code), vint=vint))
    log = _log("noise_filter_sw")
    sec = _sections(log)
    out["hold_levels"] = {k: _value(log, "v(xgm.%s)" % k) for k in ("c4n", "c4nr", "c4i", "c4ir")}
    for k in ("ktc", "c4n", "c4i"):
        out["sw_" + k] = _value(sec.get(k, ""), "onoise_total")
    # REF phase: the currents into vx and vint, vref's spectrum
    if None not in out["hold_levels"].values():
        params = dict(code_params(code), vint=vint)
        params.update({"v_" + k: v for k, v in out["hold_levels"].items()})
        sr.run_deck("noise_filter_ref", "noise_filter_ref", params=params)
        sec = _sections(_log("noise_filter_ref"))
        for k, key in (("vx 1e6", "vx"), ("vint 1e6", "vint")):
            body = sec.get(k, "")
            o, i = _value(body, "onoise_spectrum"), _value(body, "inoise_spectrum")
            out["ref_" + key] = dict(devs=_device_noise(body),
                                     gain=(o / i) if (o and i) else None)
        rows = re.findall(r"^\d+\s+%s\s+%s\s*$" % (_NUM, _NUM), sec.get("vref", ""), re.M)
        out["vref"] = [(float(a), float(b)) for a, b in rows]
    # the PFD's reference delay and on-time, the divider's output edge, and their noise
    m, _ = sr.run_deck("noise_pfd", "noise_pfd", params=dict(code_params(code), fb_delay=fb_delay),
                       stop=3.5e-9)
    out["pfd"] = m
    m, _ = sr.run_deck("noise_div", "noise_div", params=dict(tck=1.0 / F_OUT), stop=4.2e-9)
    out["div"] = m
    if out["pfd"].get("v_mid") is not None:
        sr.run_deck("noise_edgesn", "noise_edgesn", params=dict(v_mid=out["pfd"]["v_mid"]))
        log = _log("noise_edgesn")
        out["edges"] = dict(i_rc=_value(log, "i(vh_rc)"), i_rq=_value(log, "i(vh_rq)"),
                            devs=_device_noise(log.split("inskew_noise_at", 1)[-1]))
    out["retries"] = sr.retries[n0:]
    return out


def cds(f, delta):
    """|1 - exp(-j 2 pi f D)|^2: what correlated double sampling D apart leaves of a slow noise."""
    return 4 * np.sin(math.pi * np.asarray(f, float) * delta) ** 2


def loop_sources(lk, fr, ef):
    """The sequences that enter the loop, each as (input kind, spectrum function), from the
    filter's, the PFD's and the divider's runs. Returns ({source: [(kind, s(f))]}, figures)."""
    sys.path.insert(0, sr.ROOT)
    from model import fit as F
    from model import noise as MN
    p = lk["p"]
    T = 1.0 / FREF
    vd = sr.vdd()
    c12 = p.c12
    c3 = F.dtlf_caps()[2] * sr.param("cscale")
    t_ref = p.phr_width
    # the null's sample (the SW phase's end: sw_delay after the REF window, sw_width long,
    # design review R3-7) to the next REF phase's middle
    delta = (T + p.phr_delay + t_ref / 2) - (p.phr_delay + t_ref + p.sw_delay + p.sw_width)
    src, figs = {}, {}

    def flick(s1m):
        return lambda f: s1m * (1e6 / np.asarray(f, float)) ** ef

    # the pump over its on-time at lock (UP and DN both on for the reset pulse)
    pf = fr.get("pfd", {})
    q_up, q_dn = pf.get("q_up"), pf.get("q_dn")
    rx = fr.get("ref_vx")
    if q_up is None or q_dn is None or rx is None:
        print("# the pump's on-time or the filter's REF-phase noise not measured: no jitter figure")
        return None, figs
    t_on = 0.5 * (q_up + q_dn) / vd
    figs["noise_t_on_ps"] = t_on * 1e12
    w, fl = _group(rx["devs"], "n.xcp.")
    figs["noise_cp_white_pa"] = math.sqrt(w) * 1e12
    src["cp"] = [("uP", lambda f, v=2 * (w / 2) * t_on * T / c12 ** 2: v + 0 * np.asarray(f, float)),
                 ("uP", lambda f, s=flick(fl * t_on ** 2 / c12 ** 2): s(f))]
    # gm: Gm,NEG into C1 and Gm,INT into C3 over the REF phase, and what their loops held
    w_n, fl_n = _group(rx["devs"], "n.xgm.")
    ri = fr.get("ref_vint")
    if ri is None or rx["gain"] is None or ri["gain"] is None or fr.get("sw_c4n") is None \
            or fr.get("sw_c4i") is None:
        print("# gm's noise or its loops' hold not measured: no jitter figure")
        return None, figs
    w_i, fl_i = _group(ri["devs"], "n.xgm.")
    var_held_n = (rx["gain"] * fr["sw_c4n"] * t_ref / c12) ** 2
    var_held_i = (ri["gain"] * fr["sw_c4i"] * t_ref / c3) ** 2
    figs.update(noise_gmneg_white_pa=math.sqrt(w_n) * 1e12, noise_gmint_white_pa=math.sqrt(w_i) * 1e12,
                noise_c4n_hold_mv=fr["sw_c4n"] * 1e3, noise_c4i_hold_mv=fr["sw_c4i"] * 1e3,
                noise_gmneg_hold_us=rx["gain"] * 1e6, noise_gmint_hold_us=ri["gain"] * 1e6,
                noise_cds_ns=delta * 1e9)
    src["gm"] = [
        ("uP", lambda f, v=2 * ((w_n / 2) * t_ref / c12 ** 2 + var_held_n) * T: v + 0 * np.asarray(f, float)),
        ("uP", lambda f, s=flick(fl_n * t_ref ** 2 / c12 ** 2): s(f) * cds(f, delta)),
        ("uI", lambda f, v=2 * ((w_i / 2) * t_ref / c3 ** 2 + var_held_i) * T: v + 0 * np.asarray(f, float)),
        ("uI", lambda f, s=flick(fl_i * t_ref ** 2 / c3 ** 2): s(f) * cds(f, delta))]
    # the share's kT/C: vprop keeps C1 / C12 of the switch's differential noise
    if fr.get("sw_ktc") is None:
        print("# the share's kT/C not measured: no jitter figure")
        return None, figs
    var_w = (p.c1 / p.c12 * fr["sw_ktc"]) ** 2
    figs["noise_ktc_uv"] = math.sqrt(var_w) * 1e6
    src["ktc"] = [("w", lambda f, v=MN.white_sequence(var_w): v + 0 * np.asarray(f, float))]
    # bias: vref's noise at gm's reference input, a slow voltage (vref's RC filter)
    vr = fr.get("vref") or []
    if len(vr) < 5:
        print("# vref's noise spectrum not measured: no jitter figure")
        return None, figs
    fv = np.array([a for a, _ in vr])
    sv = np.array([b for _, b in vr]) ** 2
    figs["noise_vref_1m_nv"] = math.sqrt(float(np.exp(np.interp(np.log(1e6), np.log(fv), np.log(sv))))) * 1e9
    src["bias"] = [("vr", lambda f, fv=fv, sv=sv: np.exp(np.interp(np.log(np.asarray(f, float)),
                                                                   np.log(fv), np.log(sv))))]
    # the PFD's reference delay (rc's ramp) and the divider's retime (rq's fall): white per
    # edge (S/2 over the edge's time, over the current squared) and a slow delay (flicker)
    ed = fr.get("edges")
    dv = fr.get("div", {})
    if ed is None or None in (ed["i_rc"], ed["i_rq"], pf.get("t_ref"), pf.get("t_r2"),
                              dv.get("t_rq")):
        print("# the PFD's or the divider's edge not measured: no jitter figure")
        return None, figs
    t_ramp = pf["t_r2"] - pf["t_ref"]
    tck = 1.0 / F_OUT
    # ck's rising crossing (noise_div.sp: 0.6 tck + 7.5 ps + k tck) before rq's fall
    t_ck = 0.6 * tck + 7.5e-12 + math.floor((dv["t_rq"] - 0.6 * tck - 7.5e-12) / tck) * tck
    t_fall = dv["t_rq"] - t_ck
    for name, prefix, i, t_e in (("pfd", "n.xpa.", ed["i_rc"], t_ramp),
                                 ("div", "n.xda.", ed["i_rq"], t_fall)):
        w, fl = _group(ed["devs"], prefix)
        var = (w / 2) * t_e / i ** 2
        figs["noise_%s_edge_fs" % name] = math.sqrt(var) * 1e15
        src[name] = [("r", lambda f, v=MN.white_sequence(var): v + 0 * np.asarray(f, float)),
                     ("r", lambda f, s=flick(fl * (t_e / i) ** 2): s(f))]
    figs["noise_pfd_ramp_ps"] = t_ramp * 1e12
    figs["noise_div_fall_ps"] = t_fall * 1e12
    return src, figs


# --------------------------------------------------------------------------------------------
# 7. the cross-check

def xcheck(lk, isf, ring):
    """The free-running ring with seeded white currents on the held nodes: its period
    jitter and what the ISFs give for the same sources. {} when it cannot be read."""
    ts = 2.5e-12
    s = ring["node_white"]
    if any(s.get(k) is None for k in HELD):
        print("# cross-check: the nodes' own noise not measured")
        return {}
    params = dict(band_params(lk["band"]), vint=lk["vint"], ts=ts)
    params.update({"sig_%s" % k: math.sqrt(s[k] / (2 * ts)) for k in HELD})
    stop = 5.25e-9
    m, d = sr.run_deck("noise_xcheck", "noise_xcheck", params=params, stop=stop,
                       vectors=["v(ph%d)" % k for k in range(8)])
    t = d["time"]
    per, nper = [], []
    t0 = isf["t0"]
    for k in range(8):
        e = sr.full_swing_cycles(t, d["v(ph%d)" % k])
        e = e[e > 1.2 * t0]
        if len(e) < 15:
            print("# cross-check: ph%d gave %d full-swing cycles" % (k, len(e)))
            return {}
        p1 = np.diff(e)
        per += list(p1 - p1.mean())
        p10 = e[10:] - e[:-10]
        nper += list(p10 - p10.mean())
    sig = float(np.std(per))
    sig10 = float(np.std(nper))
    # the ISFs' prediction for these stationary sources: S(dx/dt) = sum <h_k^2> S_k
    ph = np.linspace(0, 1, 400, endpoint=False)
    h2 = float(np.mean(isf["gamma"](ph) ** 2))
    s1 = sum(h2 * s[k] for k in RING)
    for r in RAILS:
        s1 += float(np.mean(isf["rails"][r](ph * 0.25) ** 2)) * s[r]
    pred = math.sqrt(s1 * t0 / 2)
    return dict(xcheck_period_jitter_fs=sig * 1e15, xcheck_isf_period_jitter_fs=pred * 1e15,
                xcheck_10period_jitter_fs=sig10 * 1e15,
                xcheck_l1m_white_dbc=10 * math.log10((F_OUT / 1e6) ** 2 * sig ** 2 / t0))


# --------------------------------------------------------------------------------------------
# 6. the model, the figures, the plot

def plot(f, curves, free, path, corner, jit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sys.path.insert(0, sr.ROOT)
    from model import noise as MN
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.semilogx(f, MN.phase_noise_dbc(free, F_OUT), "k--", lw=1, label="ring and vg, free-running")
    total = np.zeros_like(f)
    for name, s in curves.items():
        total = total + s
        ax.semilogx(f, MN.phase_noise_dbc(np.maximum(s, 1e-60), F_OUT), lw=1, label=name)
    ax.semilogx(f, MN.phase_noise_dbc(total, F_OUT), "k", lw=2, label="in loop, total")
    ax.axvspan(1e6, 125e6, color="0.93")
    ax.set_ylim(-170, -60)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title("Inskew phase noise at 4 GHz, corner %s (estimate: %.2f ps, 1-125 MHz)"
                 % (corner, jit * 1e12), fontsize=9)
    ax.legend(fontsize=7, ncol=2, loc="lower left")
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=72)
    plt.close(fig)


def run(emit):
    import blocks
    sys.path.insert(0, sr.ROOT)
    from model import loop as ML
    from model import noise as MN
    corner = os.environ["SIGNOFF_CORNER"]
    lk = lock_point(emit)
    if lk is None:
        return
    p = lk["p"]
    small = dict(band=lk["band"], vint=lk["vint"], code=lk["code"])
    raw, fr = blocks.leaf_runs([functools.partial(isf_transient, small),
                                functools.partial(filter_part, lk["vint"], lk["code"],
                                                  p.pfd_delay)])
    isf = isf_analysis(raw)
    if isf is None:
        return
    t0 = isf["t0"]
    emit(dict(noise_ring_f_ghz=1e-9 / t0, isf_fit_rms_fs=isf["fit_rms"] * 1e15,
              isf_parity_pct=100 * isf["sym"]))
    for node, pct in sorted(isf["lin"].items()):
        emit({"isf_lin_%s_pct" % node: pct})
    ph = np.linspace(0, 1, 400, endpoint=False)
    emit(dict(isf_ring_rms=float(np.sqrt(np.mean(isf["gamma"](ph) ** 2))),
              isf_ring_mean=float(np.mean(isf["gamma"](ph))),
              **{"isf_%s_mean" % r: float(np.mean(isf["rails"][r](ph * 0.25))) for r in RAILS}))
    ring = ring_sources(small, isf)
    if ring is None:
        return
    emit(dict(ring_white_dxdt=ring["white"]["ring"], vg_white_dxdt=ring["white"]["vg"],
              ring_flicker_1m_dxdt=ring["flicker_1m"]["ring"], vg_flicker_1m_dxdt=ring["flicker_1m"]["vg"],
              ring_flicker_1m_samesign_dxdt=ring["flicker_1m_samesign"]["ring"],
              flicker_slope=ring["ef"]))
    src, figs = loop_sources(lk, fr, ring["ef"])
    emit(figs)
    if src is None:
        return
    # the loop at the lock point, with the parameters of the bandwidth rows (model.fit)
    icp = p.icp(lk["code"]) * 0.5 * (p.q_gain_up + p.q_gain_dn)
    hl = MN.HybridLoop(p.k1, p.a, icp, p.c12, lk["kvco_p"], lk["kvco_i"], N)
    fchk = np.logspace(5, 8, 40)
    err = np.max(np.abs(hl.closed_loop_sampled(fchk) - ML.closed_loop(
        fchk, p.k1, p.a, icp, p.c12, lk["kvco_p"], lk["kvco_i"], N)))
    if err > 1e-9:
        print("# the hybrid model's sampled loop departs from model.loop's by %.3g: no figure" % err)
        return
    bw, pk, _ = ML.bandwidth_peaking(p.k1, p.a, icp, p.c12, lk["kvco_p"], lk["kvco_i"], N)
    emit(dict(noise_bw_mhz=bw / 1e6 if bw else None, noise_peaking_db=pk))
    f = MN.grid()
    curves = {}
    for g in ("ring", "vg"):
        s = MN.vco_spectrum(ring["white"][g], ring["flicker_1m"][g], ring["ef"])
        curves[g] = hl.out_vco(f, s)
    free = MN.vco_spectrum(ring["white"]["ring"] + ring["white"]["vg"],
                           ring["flicker_1m"]["ring"] + ring["flicker_1m"]["vg"], ring["ef"])(f)
    for name, parts in src.items():
        curves[name] = sum(hl.out_sequence(f, kind, s) for kind, s in parts)
    total = sum(curves.values())
    jit = MN.jitter(f, total)
    figs = dict(jitter_ps=jit * 1e12)
    for name, s in curves.items():
        j = MN.jitter(f, s)
        figs["jitter_%s_ps" % name] = j * 1e12
        figs["share_%s_pct" % name] = 100 * j ** 2 / jit ** 2
    k1m = int(np.argmin(abs(f - 1e6)))
    figs["l1m_free_dbc"] = float(MN.phase_noise_dbc(free[k1m], F_OUT))
    figs["l1m_loop_dbc"] = float(MN.phase_noise_dbc(total[k1m], F_OUT))
    figs["jitter_free_ring_1_125_ps"] = MN.jitter(f, free) * 1e12
    print("# jitter_ps is an estimate: each source's spectrum from this run's simulations through"
          " the hybrid model (model/noise.py), integrated over 1 to 125 MHz at 4 GHz")
    emit(figs)
    plot(f, curves, free, os.path.join(os.environ["SIGNOFF_DIR"], "phase_noise.png"), corner, jit)
    print("# plot: %s" % os.path.join(os.environ["SIGNOFF_DIR"], "phase_noise.png"))
    xc = xcheck(small, isf, ring)
    if xc:
        xc["isf_period_jitter_fs"] = math.sqrt((ring["white"]["ring"] + ring["white"]["vg"]) * t0 / 2) * 1e15
        for k, v in sorted(xc.items()):
            print("# cross-check (no row reads it): %s = %.4g" % (k, v))
