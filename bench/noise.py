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
   |1 - exp(-j 2 pi f D)|^2 of it, D from the null's sample to the REF phase's middle),
   vref's as a slow voltage at gm's reference input.
5. The PFD's reference delay (bench/decks/noise_pfd.sp, noise_pfdn.sp): its ramp node rc is
   discharged by one fin; the noise of rc's current over the ramp and of the detector at its
   threshold, over the slopes the transient gives, is the delayed reference's time noise
   (white per edge, and flicker as a slow delay). The divider: its output node held half way
   with its input at the rail that drives it gives that stage's noise and current; with the
   edge's slope from a short divider run, the same estimate (noise_div.sp, noise_divn.sp).
   Both are estimates of the last stages only (the earlier stages of the divider are retimed
   by its output flop; the PFD's flops switch on these edges).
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
Q_KICK = 0.5e-15            # kick charge (C): about 20 mV on a ring node (noise_isf.sp)
SETTLE = {"ph": 1.0, "vg": 2.0, "vsn": 1.0, "vsp": 1.0}   # cycles after a kick left out of the fit
QUIET = (1.2, 3.0)          # cycles of the quiet start: the fit's first edges, the points of step 3
SNAPS = 8                   # points of step 3, a 32nd of a cycle apart (a quarter cycle in all)
NODE_SNAPS = (0, 4)         # the points that also give each node's own noise (cross-check)
RING = ["ph%d" % k for k in range(8)]
RAILS = ["vg", "vsn", "vsp"]
HELD = RING + RAILS
NET = dict({k: k for k in RING}, vg="xv.vg", vsn="xv.vsn", vsp="xv.vsp")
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
    quiet = r0[r0 < kick_times[0]]
    if len(quiet) < 2:
        return None
    t_guess = float(np.median(np.diff(quiet)))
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


def isf_run(lk):
    """The kicks' transient and its ISFs. Returns a dict or None (a comment says why)."""
    table = kick_table()
    per = 1.0 / F_OUT
    params = dict(band_params(lk["band"]), vint=lk["vint"], q=Q_KICK, per=per)
    stop = (table[-1][0] + table[-1][1] + 1.6) * per
    vec = ["v(%s)" % NET[k] for k in HELD]
    _, d = sr.run_deck("noise_isf", "noise_isf", params=params, stop=stop, vectors=vec)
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
    # linear kicks: each 2 q kick against the 1 q ISF at its own phase
    lin = {}
    for k in kicks:
        if k["mult"] != 1:
            ref = gamma(k["phase"]) if k["node"] in RING else rails[k["node"]](k["phase"] % 0.25)
            lin[k["node"]] = 100.0 * (k["h"] / ref - 1.0)
    # even and odd phases against one ISF: rms of each kick's distance from the other
    # parity's interpolation, over the ISF's rms
    par = {}
    for p in (0, 1):
        a = [k for k in ring1 if int(k["node"][2:]) % 2 == p]
        b = [k for k in ring1 if int(k["node"][2:]) % 2 != p]
        g = periodic_interp([k["phase"] for k in b], [k["h"] for k in b])
        par[p] = [k["h"] - g(k["phase"]) for k in a]
    sym = math.sqrt(np.mean(np.square(par[0] + par[1]))) / math.sqrt(np.mean(np.square([k["h"] for k in ring1])))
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
                q = re.search(r"_q(0|90|180|270)$", name)
                if q:
                    k = int(q.group(1)) // 45
            role = re.sub(r"(_[ab]\d|_q\d+|_ck|_d\d|_\d)$", "", name)
            cls = (inst, role, k % 2) if (k is not None and group == "ring") else (key,)
            out[key] = dict(nodes=tn, group=group, cls=cls, k=k)
    return out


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
    name = "noise_ring_%d" % i
    params = dict(band_params(lk["band"]), vint=lk["vint"], node_currents=1 if node_currents else 0)
    for k in HELD:
        params["v_%s" % k] = vals[k]
        params["h_%s" % k] = weights[k]
    sr.run_deck(name, "noise_ring", params=params)
    log = open(os.path.join(sr._run_folder(name), name + ".log")).read()
    spec, nodes = parse_noise_log(log)
    return dict(spec=spec, nodes=nodes, retries=list(sr.retries))


def ring_sources(lk, isf):
    """The ring's dx/dt spectrum by group: white (1/Hz), flicker at 1 MHz and its exponent;
    each held node's cycle-averaged white short-circuit noise (A^2/Hz) for the cross-check."""
    import blocks
    t, d, t0 = isf["t"], isf["d"], isf["t0"]
    t_a = isf["off"][0] + 2 * t0            # ph0's rising edge in the second cycle (quiet)
    pts = []
    for i in range(SNAPS):
        ta = t_a + i * t0 / (4 * SNAPS)
        vals = {k: float(np.interp(ta, t, d["v(%s)" % NET[k]])) for k in HELD}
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
            dn, _, sn = dev["nodes"]
            sgn = 1.0
            if dn in h and sn in h:
                sgn = math.copysign(1.0, (h[sn] - h[dn]) * (v[dn] - v[sn]))
            acc = cls_sum.setdefault(dev["cls"], [g, 0.0, 0.0, set()])
            acc[1] += sgn * fl6v / SNAPS
            acc[2] += fl6v / SNAPS
            acc[3].add(dev["k"])
    if missing:
        print("# ring noise: %d devices had no noise summary (%s...)" % (len(missing), sorted(missing)[0]))
        return None
    for c, (g, sv, av, ks) in cls_sum.items():
        n_c = len(ks) if len(c) == 3 else 1
        if len(c) == 3 and n_c != 4:
            print("# ring noise: class %s has %d members, not 4" % (str(c), n_c))
            return None
        flick[g] += sv ** 2 / n_c
        flick_abs[g] += av ** 2 / n_c
    fl1 = {g: flick[g] for g in flick}
    fl100 = sum(fl8.values())
    fl_all_1 = sum(sum(r["spec"][1e6][k][1] ** 2 for k in devs) for r in res) / SNAPS
    ef = math.log10(fl_all_1 / fl100) / 2 if fl100 > 0 and fl_all_1 > 0 else 1.0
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
