"""Drift after the band search (design review L4; second review, case 5): the band is chosen
at one end of the rating, frozen, and the vint that N x fref then needs at the other end must
lie inside vint's useful span.

At this corner's process, two drifts, each both ways (sr.at):
  supply       (0.665 V, T) <-> (0.735 V, T), at the corner's temperature T
  temperature  (V, -40 C) <-> (V, 125 C), at the corner's supply V
For each end: every band at vint = vmid of that end (8 runs): the band that N = 12 and 18
get there by the band search's rule (the count at vmid nearest 128, design review DR3). At
the other end, the chosen band's frequency at its vmid (already run) and at the span's end
toward which the drift pushes vint (one run): the vint N x fref needs there, by linear
interpolation between the two (extrapolated past them, so a shortfall shows as a value
outside the span).
Useful span: SPAN = 0.2 to 0.5 V, where the ring's followers are linear and Gm,INT holds
(spice/vco.spice, design review L9). drift_<kind>_margin_mv: the least distance of a needed
vint from the span's nearer end over N and both ways (negative: outside, the band cannot hold
lock and the logic relocks, design review L4); drift_<kind>_vint_min_v, _max_v: the extremes.
A point that did not oscillate fully leaves that drift's figures unprinted (design review DR7).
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
    Logic: band_search)."""
    best = None
    for b, f in fmid.items():
        c = f * 1e9 * cycles / (n * FREF)
        if best is None or abs(c - cycles) < best[0]:
            best = (abs(c - cycles), b)
    return best[1]


def _drift(kind, ends):
    """Figures of one drift; ends: two dicts for sr.at."""
    fmid = []
    for k, pt in enumerate(ends):
        with sr.at(**pt):
            vm = pt["vdd"] / 2
            got = blk_vco.freqs("drift_%s%d_mid" % (kind, k), [(b, vm, vm) for b in range(8)],
                                [5.0e9 / 1.15 ** b for b in range(8)], cycles=CYCLES)
        if any(f is None for f in got):
            print("# drift %s: a band did not oscillate at %s: no figures" % (kind, pt))
            return {}
        fmid.append(dict(enumerate(got)))
    needed = []
    for x, y in ((0, 1), (1, 0)):
        pt = ends[y]
        vm = pt["vdd"] / 2
        for n in NS:
            b = _band_for(fmid[x], n)
            f_t = n * FREF / 1e9
            f_m = fmid[y][b]
            v_end = SPAN[0] if f_m > f_t else SPAN[1]
            with sr.at(**pt):
                (f_e,) = blk_vco.freqs("drift_%s%d_n%d" % (kind, y, n), [(b, v_end, vm)],
                                       [0.8 * min(f_m, f_t) * 1e9], cycles=CYCLES)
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
    out = {}
    out.update(_drift("supply", (dict(vdd=0.665, temp=t), dict(vdd=0.735, temp=t))))
    out.update(_drift("temp", (dict(vdd=v, temp=-40.0), dict(vdd=v, temp=125.0))))
    return out
