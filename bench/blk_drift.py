"""Drift after the band search (design review L4; second review, case 5): the band is chosen
at one end of the rating, frozen, and the vint that N x fref then needs at the other end must
lie inside vint's useful span.

At this corner's process, two drifts, each both ways (sr.at):
  supply       (0.665 V, T) <-> (0.735 V, T), at the corner's temperature T
  temperature  (V, -40 C) <-> (V, 125 C), at the corner's supply V
For each end: the band that N = 12 and 18 get there by the band search's rule (the count
at vint = vmid nearest 128 over the eight bands, design review DR3), from runs of the bands
at vint = vprop = vmid of that end: only the bands that decide it are run (the pair around
N x fref, found from the corner's table; _Mid.band_for). At the other end, the chosen
band's frequency at its vmid (run there once) and at the span's end toward which the drift
pushes vint (one run): the vint N x fref needs there, by linear interpolation between the
two (extrapolated past them, so a shortfall shows as a value outside the span).
Useful span: SPAN = 0.2 to 0.5 V, where the ring's followers are linear and Gm,INT holds
(spice/vco.spice, design review L9). drift_<kind>_margin_mv: the least distance of a needed
vint from the span's nearer end over N and both ways (negative: outside, the band cannot hold
lock and the logic relocks, design review L4); drift_<kind>_vint_min_v, _max_v: the extremes.
A point run that did not oscillate fully leaves that drift's figures unprinted (design
review DR7).
The combined drift (supply and temperature at once, from one corner of the rating to the
opposite) is not run: two of the three corners are themselves such ends, and the ring moves
about 30 % between them (a transient measured while this bench was written), more than one
band's vint span.
"""
import blk_vco
import spicerun as sr

SPAN = (0.2, 0.5)
NS = (12, 18)        # the ends of N (CPU budget of the blocks bench)
FREF = 0.25e9
CYCLES = 3


def _band_for(fmid, n, cycles=128):
    """The band search's choice: the count at vmid nearest `cycles` (Inskew architecture,
    Logic: band_search), over the bands of fmid (band -> GHz)."""
    best = None
    for b, f in fmid.items():
        c = f * 1e9 * cycles / (n * FREF)
        if best is None or abs(c - cycles) < best[0]:
            best = (abs(c - cycles), b)
    return best[1]


class _NoSwing(Exception):
    pass


def _row_f(row, v):
    """The corner's tuning-table row (vint -> GHz) at v, linear between its points (and past
    its ends)."""
    pts = sorted(row.items())
    k = min(max(1, sum(1 for x, _ in pts if x < v)), len(pts) - 1)
    (v1, f1), (v2, f2) = pts[k - 1], pts[k]
    return f1 + (f2 - f1) * (v - v1) / (v2 - v1)


# Sizing. Before commit 95e44a3 every band run was sized on 5 GHz / 1.15^b, which at ff gave
# 28 to 39 steps a cycle (the project's rule is 50) and moved the figures: the runs of
# commit accd450 at tt gave drift_temp_margin_mv -48.9 and drift_supply_margin_mv 22.6, the
# same runs with twice the steps (about 70 a cycle) -44.2 and 21.4, and these runs, sized
# by blk_vco.freqs on the guesses below (50 steps a cycle or more), -44.7 and 21.9.
def _guess(pt, b, v, ratios):
    """Range (Hz) for the frequency of band b at vint v, vprop = vmid, at the end pt: the
    corner's tuning table there (blk_vco's last table) times what the run of the nearest band
    already made at pt gave against it (ratios, band -> ratio), within 4 % (the ratio differs
    from band to band: the median over the bands run left one run at tt outside 3 %); or
    before any run there, times vdd / the corner's vdd, within 4 % when the temperature is
    the corner's (the frequency went as the supply within 1.5 % at tt, ss and ff, commit
    accd450) and from 0.8 to 1.25 of it when it is not."""
    row = blk_vco._LAST.get(b)
    if not row or len(row) < 2:
        g = 5.0e9 / 1.15 ** b
        return (0.5 * g, 2.0 * g)
    g = 1e9 * _row_f(row, v)
    if ratios:
        r = ratios[min(ratios, key=lambda x: abs(x - b))]
        return (g * r / 1.04, g * r * 1.04)
    g *= pt["vdd"] / sr.vdd()
    if abs(pt["temp"] - sr.param("temp")) > 1e-6:
        return (0.8 * g, 1.25 * g)
    return (g / 1.04, g * 1.04)


class _Mid:
    """The bands' frequencies at vint = vprop = vmid at one end, each band run when first
    asked for (run k of name is band k's), each sized on _guess."""

    def __init__(self, name, pt):
        self.name, self.pt, self.f = name, pt, {}

    def ratios(self):
        """What the runs at this end gave against the corner's table (_guess)."""
        vm = self.pt["vdd"] / 2
        return {b: f / _row_f(blk_vco._LAST[b], vm) for b, f in self.f.items()
                if f and len(blk_vco._LAST.get(b, {})) >= 2}

    def __getitem__(self, b):
        if b not in self.f:
            vm = self.pt["vdd"] / 2
            g = _guess(self.pt, b, vm, self.ratios())     # at the corner, outside sr.at
            with sr.at(**self.pt):
                (self.f[b],) = blk_vco.freqs(self.name, [(b, vm, vm)], [g], cycles=CYCLES,
                                             first=b)
            if self.f[b] is None:
                raise _NoSwing(b)
        return self.f[b]

    def band_for(self, n):
        """_band_for over all eight bands, running only the bands it needs. The band code
        adds bank capacitance in proportion to its value (spice/vco.spice: units of 1, 2 and
        4 on every ring node), so the frequency falls with the code at every supply and
        temperature (each corner's tuning table shows it): the nearest band to N x fref is
        one of the two around it. From the pair the corner's table predicts (_guess), the
        search steps one band at a time until the runs show f[b] >= N x fref > f[b + 1]
        (b = -1 or 7 at the ends), then compares those two. Where the bands run do not fall
        with the code, every band is run and all eight are compared."""
        f_t = n * FREF / 1e9
        vm = self.pt["vdd"] / 2
        pred = [(lambda g: (g[0] * g[1]) ** 0.5)(_guess(self.pt, b, vm, self.ratios())) / 1e9
                for b in range(8)]
        b = sum(1 for x in pred if x >= f_t) - 1
        for _ in range(9):
            if b >= 0 and self[b] < f_t:
                b -= 1
            elif b < 7 and self[b + 1] >= f_t:
                b += 1
            else:
                break
        cand = [x for x in (b, b + 1) if 0 <= x <= 7]
        run = sorted(self.f)
        if any(self.f[a] <= self.f[c] for a, c in zip(run[:-1], run[1:])) or not (
                (b < 0 or self.f[b] >= f_t) and (b >= 7 or self.f[b + 1] < f_t)):
            print("# %s: the bands run do not fall with the code: all eight run" % self.name)
            cand = list(range(8))
        return _band_for({x: self[x] for x in cand}, n)


def _drift(kind, ends, mids):
    """Figures of one drift; ends: two dicts for sr.at; mids: the ends' _Mid so far, by
    point (an end that is also an end of the other drift, the corner's own supply and
    temperature at ss and ff, is run once)."""
    fmid = []
    for k, pt in enumerate(ends):
        key = (round(pt["vdd"], 6), round(pt["temp"], 6))
        if key not in mids:
            mids[key] = _Mid("drift_%s%d_mid" % (kind, k), pt)
        fmid.append(mids[key])
    try:
        return _needed(kind, ends, fmid)
    except _NoSwing as e:
        print("# drift %s: band %s did not oscillate: no figures" % (kind, e))
        return {}


def _needed(kind, ends, fmid):
    needed = []
    for x, y in ((0, 1), (1, 0)):
        pt = ends[y]
        vm = pt["vdd"] / 2
        for n in NS:
            b = fmid[x].band_for(n)
            f_t = n * FREF / 1e9
            f_m = fmid[y][b]
            v_end = SPAN[0] if f_m > f_t else SPAN[1]
            # sized for the band's frequency at vmid times the shape of the corner's table
            # from vmid to v_end, within 8 % (the shape at another supply or temperature)
            g = _guess(pt, b, v_end, {b: f_m / _row_f(blk_vco._LAST[b], vm)}
                       if len(blk_vco._LAST.get(b, {})) >= 2 else {})
            mid = (g[0] * g[1]) ** 0.5
            with sr.at(**pt):
                (f_e,) = blk_vco.freqs("drift_%s%d_n%d" % (kind, y, n), [(b, v_end, vm)],
                                       [(mid / 1.08, mid * 1.08)], cycles=CYCLES)
            if f_e is None or f_e == f_m:
                print("# drift %s: band %d gave no slope at %s: no figures" % (kind, b, pt))
                return {}
            v = vm + (f_t - f_m) * (v_end - vm) / (f_e - f_m)
            needed.append(v)
            print("# drift %s, chosen at %s, needed at %s: N = %d, band %d, vint %.3f V"
                  % (kind, ends[x], pt, n, b, v))
    margin = min(min(v - SPAN[0], SPAN[1] - v) for v in needed)
    return {"drift_%s_margin_mv" % kind: margin * 1e3,
            "drift_%s_vint_min_v" % kind: min(needed),
            "drift_%s_vint_max_v" % kind: max(needed)}


def figures():
    v, t = sr.vdd(), sr.param("temp")
    out, mids = {}, {}
    out.update(_drift("supply", (dict(vdd=0.665, temp=t), dict(vdd=0.735, temp=t)), mids))
    out.update(_drift("temp", (dict(vdd=v, temp=-40.0), dict(vdd=v, temp=125.0)), mids))
    return out
