"""Inskew's sampled loop model: the equations of the Inskew architecture (section "Loop
equations"), one function each and named as there, and the same loop run on its own 4 ns tick
with its limits.

Per reference cycle n (T = 4 ns):

    e[n]      time error of fb against the delayed reference at the PFD (s), fb late > 0
    VP[n+1] = k1 VP[n] + Icp e[n] / C12,      k1 = 1 - T_REF Gm,NEG / C12,  C12 = C1 + C2
    VI[n+1] = VI[n] + a VP[n],                a = T_REF Gm,INT / C3
    f[n]    = f0(band, vint) + KVCO_P VP[n] + KVCO_I VI[n]
    e[n+1]  = e[n] - (T / N) (f[n] - N fref) / fref,  VP applied from mid-cycle (SW phase)

R_eff = T / (C12 (1 - k1)) is the proportional path's equivalent resistance, taken from the
filter's measured per-update transfer (design review DR12), never from 2 / Gm,NEG.

The time-domain loop (class Loop) runs the same circuit piecewise in time inside each tick:
the tri-state PFD on the delayed reference and the divided clock, the pump with its measured
charge against pulse width (design review L2), gm's measured large-signal current against
input (DR16) in the REF phase (a window of its own measured width from the reference's
rising edge, whatever the duty, R3-7), the share of C1 onto C2 in the SW phase (which follows
the window and ends about 1.5 ns later, DR15), the fitted f(vint) curve of the band evaluated at
every step, and the limits: vx and vprop within the rails, vint within 0.15 to 0.55 V, cycle
slips (a PFD that stays set through whole cycles). The reference is an input of each tick
and can run, or stop high or low (DR15). The pump follows cp_en alone, as cp's en pin does
(R3-5); with the reference stopped, vprop and vint drift at the mean rates of the filter
path's transistor run over 2 us; the preset brings vint to its level with the measured time
constant (R3-4).
"""
import bisect
import math

import numpy as np

FREF = 250e6
T = 1.0 / FREF
VINT_MIN, VINT_MAX = 0.15, 0.55     # vint's limits (Inskew architecture, Loop equations)


# --------------------------------------------------------------------------------------------
# The equations, small-signal (the linear z-domain model)

def k1_of(t_ref, gm_neg, c12):
    """k1 = 1 - T_REF Gm,NEG / C12."""
    return 1.0 - t_ref * gm_neg / c12


def r_eff(k1, c12, t=T):
    """R_eff = T / (C12 (1 - k1)): the proportional path's equivalent resistance (ohm)."""
    return t / (c12 * (1.0 - k1))


def vp_next(vp, e, k1, icp, c12):
    """VP[n+1] = k1 VP[n] + Icp e[n] / C12."""
    return k1 * vp + icp * e / c12


def vi_next(vi, vp, a):
    """VI[n+1] = VI[n] + a VP[n]."""
    return vi + a * vp


def f_out(f0, vp, vi, kvco_p, kvco_i):
    """f[n] = f0 + KVCO_P VP[n] + KVCO_I VI[n]."""
    return f0 + kvco_p * vp + kvco_i * vi


def e_next(e, f, n, fref=FREF):
    """e[n+1] = e[n] - (T / N) (f[n] - N fref) / fref."""
    return e - (1.0 / fref / n) * (f - n * fref) / fref


def crossover(icp, k1, c12, kvco_p, n, t=T):
    """f_c = Icp R_eff KVCO_P / (2 pi N)  (Hz)."""
    return icp * r_eff(k1, c12, t) * kvco_p / (2 * math.pi * n)


def zero(kvco_i, a, kvco_p, t=T):
    """f_z = KVCO_I Gm,INT / (4 pi C3 KVCO_P) = KVCO_I a / (2 pi T KVCO_P) with a = (T/2) Gm,INT / C3."""
    return kvco_i * a / (2 * math.pi * t * kvco_p)


def state_space(k1, a, icp, c12, kvco_p, kvco_i, n, fref=FREF):
    """The linear loop as x[n+1] = A x[n] + B r[n], y = C x, with x = (VP, VI, q) where q is
    fb's time error (s) and r the reference's (s); e = q - r.

    Inside cycle n the proportional step VP[n] -> VP[n+1] is applied from mid-cycle (the SW
    phase), and vint ramps from VI[n] to VI[n+1] over the REF phase (the first half), so the
    frequency integrates over the cycle to
        T (KVCO_P (VP[n] + VP[n+1]) / 2 + KVCO_I (VI[n] / 4 + 3 VI[n+1] / 4)),
    and fb moves earlier by that many ring cycles over N fref: q[n+1] = q[n] - (that) / (N fref).
    """
    t = 1.0 / fref
    g = icp / c12
    # VP' = k1 VP + g (q - r);  VI' = VI + a VP
    a_vp = np.array([k1, 0.0, g])
    b_vp = -g
    a_vi = np.array([a, 1.0, 0.0])
    b_vi = 0.0
    c = t / (n * fref)
    # integral of the frequency error over the cycle, in terms of x and r
    integ = kvco_p * (np.array([0.5, 0.0, 0.0]) + 0.5 * a_vp) + \
        kvco_i * (np.array([0.0, 0.25, 0.0]) + 0.75 * a_vi)
    integ_r = kvco_p * 0.5 * b_vp + kvco_i * 0.75 * b_vi
    a_q = np.array([0.0, 0.0, 1.0]) - c * integ
    b_q = -c * integ_r
    A = np.vstack([a_vp, a_vi, a_q])
    B = np.array([b_vp, b_vi, b_q])
    C = np.array([0.0, 0.0, 1.0])
    return A, B, C


def closed_loop(freqs, k1, a, icp, c12, kvco_p, kvco_i, n, fref=FREF):
    """H(f) = output phase over reference phase (complex), from the sampled model."""
    A, B, C = state_space(k1, a, icp, c12, kvco_p, kvco_i, n, fref)
    # H(z) = C (z I - A)^-1 B at z = exp(j 2 pi f / fref): x = (z I - A)^-1 B by Cramer's
    # rule, x_k = det(M with column k replaced by B) / det(M), elementwise over the
    # frequencies. One numpy.linalg.solve a frequency cost 22 s of CPU for the bench's trim
    # target (1,500 frequencies, 351 evaluations), and a stacked solve runs in OpenBLAS's
    # threads (21 s of CPU for 3.7 s of wall time); with this the trim target takes 0.7 s,
    # and H is within 1.1e-13 of itself of the solve's (a design run over 200 random loops).
    z = np.exp(2j * math.pi * np.atleast_1d(np.asarray(freqs, float)) / fref)
    m = [[(z if i == j else 0.0) - A[i, j] for j in range(3)] for i in range(3)]

    def det3(c0, c1, c2):
        return (c0[0] * (c1[1] * c2[2] - c1[2] * c2[1]) - c1[0] * (c0[1] * c2[2] - c0[2] * c2[1])
                + c2[0] * (c0[1] * c1[2] - c0[2] * c1[1]))

    cols = [[m[i][j] for i in range(3)] for j in range(3)]
    b = [B[i] + 0.0 * z for i in range(3)]
    d = det3(*cols)
    x = [det3(*[b if j == k else cols[j] for j in range(3)]) / d for k in range(3)]
    return C[0] * x[0] + C[1] * x[1] + C[2] * x[2]


def bandwidth_peaking(k1, a, icp, c12, kvco_p, kvco_i, n, fref=FREF, fmin=1e4, fmax=None):
    """(-3 dB bandwidth in Hz, peaking in dB, stable) of the closed-loop transfer. The
    bandwidth is the first frequency at which |H| falls below -3 dB; None if it never does
    below fref / 2. stable is False when a pole lies on or outside the unit circle."""
    A, _, _ = state_space(k1, a, icp, c12, kvco_p, kvco_i, n, fref)
    stable = bool(np.all(np.abs(np.linalg.eigvals(A)) < 1.0 - 1e-12))
    fmax = fmax or 0.499 * fref
    f = np.logspace(math.log10(fmin), math.log10(fmax), 1500)
    h = np.abs(closed_loop(f, k1, a, icp, c12, kvco_p, kvco_i, n, fref))
    db = 20 * np.log10(h)
    below = np.nonzero(db < -3.0103)[0]
    bw = None
    if below.size:
        i = below[0]
        if i == 0:
            bw = f[0]
        else:   # interpolate in log frequency
            x0, x1 = math.log10(f[i - 1]), math.log10(f[i])
            y0, y1 = db[i - 1], db[i]
            bw = 10 ** (x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0))
    return bw, float(max(0.0, db.max())), stable


def step_response(k1, a, icp, c12, kvco_p, kvco_i, n, cycles, step=1.0, fref=FREF):
    """e[n] after the reference steps by `step` seconds at n = 0 (linear model)."""
    A, B, C = state_space(k1, a, icp, c12, kvco_p, kvco_i, n, fref)
    x = np.zeros(3)
    e = []
    for _ in range(cycles):
        e.append(C @ x - step)
        x = A @ x + B * step
    return np.array(e)


# --------------------------------------------------------------------------------------------
# The fitted curves

class Pchip:
    """Monotone piecewise-cubic interpolation (Fritsch and Carlson) through (x, y), held flat
    beyond the end points: the band's f(vint) curve, evaluated at every step."""

    def __init__(self, x, y):
        x = np.asarray(x, float)
        y = np.asarray(y, float)
        o = np.argsort(x)
        self.x, self.y = x[o], y[o]
        h = np.diff(self.x)
        d = np.diff(self.y) / h
        m = np.zeros_like(self.y)
        if len(self.x) == 2:
            m[:] = d[0]
        else:
            for i in range(1, len(self.x) - 1):
                if d[i - 1] * d[i] <= 0:
                    m[i] = 0.0
                else:
                    w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
                    m[i] = (w1 + w2) / (w1 / d[i - 1] + w2 / d[i])
            m[0] = self._end(h[0], h[1], d[0], d[1])
            m[-1] = self._end(h[-1], h[-2], d[-1], d[-2])
        self.m, self.h = m, h
        # the same numbers as Python lists, for __call__
        self._xl, self._yl = self.x.tolist(), self.y.tolist()
        self._ml, self._hl = m.tolist(), h.tolist()
        self._last = len(h) - 1
        self._memo = {}

    @staticmethod
    def _end(h0, h1, d0, d1):
        m = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if m * d0 <= 0:
            return 0.0
        if d0 * d1 <= 0 and abs(m) > abs(3 * d0):
            return 3 * d0
        return m

    def __call__(self, v):
        # Plain Python floats and bisect on lists (numpy on one scalar costs microseconds a
        # call, and the loop calls this at every step): the same operations in the same order
        # as the array form, so the same value to the last bit. The last few values are kept.
        c = self._memo
        r = c.get(v)
        if r is not None:
            return r
        xs = self._xl
        u = min(max(v, xs[0]), xs[-1])
        i = bisect.bisect_left(xs, u) - 1
        if i < 0:
            i = 0
        elif i > self._last:
            i = self._last
        h = self._hl[i]
        s = (u - xs[i]) / h
        h00 = (1 + 2 * s) * (1 - s) ** 2
        h10 = s * (1 - s) ** 2
        h01 = s * s * (3 - 2 * s)
        h11 = s * s * (s - 1)
        y, m = self._yl, self._ml
        r = h00 * y[i] + h10 * h * m[i] + h01 * y[i + 1] + h11 * h * m[i + 1]
        if len(c) >= 16:
            c.clear()
        c[v] = r
        return r

    def slope(self, v, dv=1e-4):
        return (self(v + dv) - self(v - dv)) / (2 * dv)

    def inverse(self, f):
        """v with curve(v) = f by bisection (the curve is monotone); None outside its range."""
        lo, hi = self.x[0], self.x[-1]
        flo, fhi = self(lo), self(hi)
        if not (min(flo, fhi) <= f <= max(flo, fhi)):
            return None
        up = fhi > flo
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if (self(mid) < f) == up:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)


class Table:
    """A current against input voltage, from a measured sweep, interpolated linearly and held
    at its end values beyond the sweep (gm's outputs saturate there)."""

    def __init__(self, x, y):
        x = np.asarray(x, float)
        o = np.argsort(x)
        self.x, self.y = x[o], np.asarray(y, float)[o]
        self._xl, self._yl = self.x.tolist(), self.y.tolist()

    def __call__(self, v):
        """np.interp(v, x, y) for one scalar, in plain Python: the same search (the last x
        at or below v), the same end values and the same arithmetic in the same order, so
        the same value to the last bit, at a fraction of numpy's cost on one scalar."""
        v = float(v)
        xs, ys = self._xl, self._yl
        if v != v:
            return v
        if len(xs) == 1:
            return ys[0]
        if v > xs[-1]:
            return ys[-1]
        if v < xs[0]:
            return ys[0]
        j = bisect.bisect_right(xs, v) - 1
        if j == len(xs) - 1 or xs[j] == v:
            return ys[j]
        slope = (ys[j + 1] - ys[j]) / (xs[j + 1] - xs[j])
        r = slope * (v - xs[j]) + ys[j]
        if r != r:
            r = slope * (v - xs[j + 1]) + ys[j + 1]
            if r != r and ys[j] == ys[j + 1]:
                r = ys[j]
        return r

    def slope0(self, dv=5e-3):
        return (self(dv) - self(-dv)) / (2 * dv)


# --------------------------------------------------------------------------------------------
# The time-domain loop on its own tick

class Controls:
    """What the logic drives into the analog top, held for one tick."""
    __slots__ = ("band", "code", "n", "div_rstb", "cp_en", "hold", "preset", "vsel")

    def __init__(self, band=3, code=8, n=16, div_rstb=1, cp_en=1, hold=0, preset=0, vsel=0):
        self.band, self.code, self.n = band, code, n
        self.div_rstb, self.cp_en, self.hold, self.preset, self.vsel = div_rstb, cp_en, hold, preset, vsel


class Loop:
    """The Inskew loop on a 4 ns tick, for the logic bench and the lock runs.

    p: a model.fit.Params. Each call of tick(ctl, ref) advances one reference period; ref is
    'run' (a rising edge at the tick's start, falling at T/2), 'high' or 'low' (stopped there).
    It returns the times (s, from the tick's start) of fb's rising edges in the tick, and
    keeps early and late (the lock window's flags) and the analog state readable.
    """

    def __init__(self, p, vint=None, vprop=None, phase_cycles=0.0, q_os=0.0):
        self.p = p
        self.vref = p.vdd / 2
        self.vint = p.levels["vmid"] if vint is None else vint
        self.vprop = self.vref if vprop is None else vprop
        self.vx = self.vprop
        self.vp_ring = self.vprop         # vprop as the ring sees it: lag_s late (the
        self.vp_pending = []              # follower and summing divider), pending (t, v)
        self.phi = phase_cycles           # ring cycles since the divider left reset
        self.next_fb = None               # ring phase of the next fb edge
        self.div_run = False
        self.up = self.dn = False
        self.up_t = self.dn_t = None      # absolute set times of the PFD's flip-flops
        self.early = self.late = False
        self.t0 = 0.0                     # absolute time of this tick's start
        self.ref_level = 0
        self.q_os = q_os                  # charge a REF phase that gm's offset takes from vx
                                          # (R2-3): the pump replaces it, so e settles at
                                          # q_os / Icp
        self.errors = []                  # (time of fb edge, fb - refd) per compared pair
        self.last_refd = None
        self.fb_times = []
        self.drift_hz = 0.0               # added to the ring's frequency: a drift after lock (L4)

    # ---- the analog pieces
    def freq(self, band, vint, vprop):
        """f = f_band(vint) + KVCO_P(band) (vprop - vref), from the fitted curves (Hz)."""
        return (self.p.f_band(band, vint) + self.p.kvco_p(band) * (vprop - self.vref)
                + self.drift_hz)

    def _gm(self, vp):
        """(current out of vx, current into vint) in the REF phase, from gm's measured
        large-signal curve, with gm's offset (R2-3) as an extra current out of vx that takes
        q_os a cycle, which the pump must replace, so e settles at q_os / Icp."""
        return self.p.i_neg(vp) + self.q_os / self.p.phr_width, self.p.i_int(vp)

    def _pfd_reset(self, t):
        """Both flip-flops set: reset; the pulse that ran longer sets the lock window's flag."""
        w = self.p.lock_window
        if self.up_t is not None and self.dn_t is not None:
            err = self.dn_t - self.up_t          # fb (dn) after refd (up): late, > 0
            if w is not None:                    # no window fitted: no flags
                self.late = err > w
                self.early = -err > w
            self.errors.append((t, err))
        self.up = self.dn = False
        self.up_t = self.dn_t = None

    def tick(self, ctl, ref="run"):
        p = self.p
        t0 = self.t0
        vd = p.vdd
        fb_edges = []
        if ctl.preset:
            # vint settles toward vsel's level with the preset's measured time constant
            # (design review R3-4: the bias and dtlf run of the blocks bench); vprop and vx
            # are tied to vref at once (their preset settles within a tick in that run)
            lvl = p.levels[{0: "vmid", 1: "vlo", 2: "vhi", 3: "vmid"}[ctl.vsel & 3]]
            tau = p.preset_tau
            self.vint = lvl if not tau else lvl + (self.vint - lvl) * math.exp(-T / tau)
            self.vprop = self.vx = self.vp_ring = self.vref
            self.vp_pending = []
        if not ctl.div_rstb:
            self.div_run = False
            self.up = self.dn = False
            self.up_t = self.dn_t = None
            self.phi = 0.0
        elif not self.div_run:
            self.div_run = True
            self.phi = 0.0
            self.next_fb = float(ctl.n)
        # phase windows of this tick, absolute times
        events = [t0, t0 + T]
        phr = []                                      # intervals of the REF phase
        sws = []                                      # intervals of the SW phase
        refd_t = None
        # nonovl answers the reference's rising edge only (design review R3-7): a REF window
        # of its own measured width phr_width from phr_delay after the edge, then the SW
        # phase sw_delay after the window's end for sw_width (its time-out, DR15), ended by
        # the next rising edge at the latest; the reference's fall and its level after a stop
        # reach neither phase
        rise = ref == "run" or (ref == "high" and self.ref_level == 0)
        if rise:
            w0 = t0 + p.phr_delay
            phr.append((w0, w0 + p.phr_width))
            s0 = w0 + p.phr_width + p.sw_delay
            sws.append((s0, min(s0 + p.sw_width, t0 + T)))
            refd_t = t0 + p.pfd_delay
        self.ref_level = 1 if ref == "high" else 0
        for a, b in phr + sws:
            events += [a, b]
        events += [x for x, _ in self.vp_pending if x < t0 + T]
        if refd_t is not None:
            events.append(refd_t)
        # kept sorted (bisect.insort below): the next boundary after t is then the first
        # element above t + 1e-18, the same number as the least of those elements
        events = sorted(set(min(max(x, t0), t0 + T) for x in events))
        gate = not ctl.hold
        # the pump follows its en pin alone, as cp does: ctrl drives cp_en low from clk_div
        # on a lost reference (design review R3-5), hold does not reach cp
        pump = ctl.cp_en
        i_up = p.icp(ctl.code) * p.q_gain_up if pump else 0.0
        i_dn = p.icp(ctl.code) * p.q_gain_dn if pump else 0.0
        # what stays fixed through the tick, looked up once (the same numbers as freq()'s)
        band, preset, n = ctl.band, ctl.preset, ctl.n
        f_band, kp, vref, drift = p.f_band, p.kvco_p(band), self.vref, self.drift_hz
        c1, c2, lag, win = p.c1, p.c2, p.lag, p.lock_window
        c12 = c1 + c2
        run_div = ctl.div_rstb
        t_end = t0 + T
        t = t0
        k = 0
        # the analog state as locals through the tick, stored back at its end (only this
        # method reads or writes them while it runs)
        vx, vprop, vint, vp_ring = self.vx, self.vprop, self.vint, self.vp_ring
        phi, next_fb, div_run = self.phi, self.next_fb, self.div_run
        refd_done = refd_t is None
        while t < t_end - 1e-18:
            # next boundary
            pending = self.vp_pending
            while pending and pending[0][0] <= t + 1e-18:
                vp_ring = pending.pop(0)[1]
            j = bisect.bisect_right(events, t + 1e-18)
            nxt = events[j] if j < len(events) else t_end
            in_phr = False
            for a, b in phr:
                if a <= t < b:
                    in_phr = gate
                    break
            in_sw = False
            for a, b in sws:
                if a <= t < b:
                    in_sw = gate and not preset
                    break
            if not refd_done and t >= refd_t - 2e-18:    # (within rounding of a split)
                refd_done = True          # the delayed reference's edge, once
                if not run_div:
                    pass                  # PFD held in reset with the divider
                else:
                    if not self.up:
                        self.up, self.up_t = True, t
                    self.last_refd = t
                    if self.dn:
                        self._pfd_reset(t)
            # currents in this piece
            i_pump = (i_up if self.up else 0.0) - (i_dn if self.dn else 0.0)
            vp = vprop - vref
            if in_phr and not preset:
                i_neg, i_int = self._gm(vp)
            else:
                i_neg, i_int = 0.0, 0.0
            if in_sw and lag > 0 and not preset:
                # the share at this piece's start reaches the ring lag later: a piece boundary
                v0 = (c1 * vx + c2 * vprop) / c12
                if abs(v0 - vprop) > 0 or abs(v0 - vx) > 0:
                    self._vp_later(t + lag, min(max(v0, 0.0), vd))
                    if t + lag < t_end:
                        bisect.insort(events, t + lag)
                        nxt = min(nxt, t + lag)
            dt = nxt - t
            # vint ramps with Gm,INT's current; vprop moves only when joined to vx
            dvint = p.int_rate(i_int) * dt if in_phr and not preset else 0.0
            if preset:
                dq = 0.0
            else:
                dq = (i_pump - i_neg) * dt
            vint_end = vint + dvint
            # f = f_band(vint) + KVCO_P (vprop - vref) + drift, as freq() gives it
            if lag > 0:
                # the ring sees vprop lag late: constant over the piece (its updates are events)
                pf = kp * (vp_ring - vref)
                f_a = f_band(band, vint) + pf + drift
                f_b = f_band(band, vint_end) + pf + drift
            elif in_sw:
                # C1 and C2 joined: share first, then the pump's charge on both
                v = (c1 * vx + c2 * vprop) / c12
                f_a = f_band(band, vint) + kp * (v - vref) + drift
                f_b = f_band(band, vint_end) + kp * (v + dq / c12 - vref) + drift
            else:
                pf = kp * (vprop - vref)
                f_a = f_band(band, vint) + pf + drift
                f_b = f_band(band, vint_end) + pf + drift
            # fb edge inside this piece? ring phase grows by f_a dt + (f_b - f_a) dt / 2
            t_edge = None
            if run_div and div_run:
                need = next_fb - phi
                grow = 0.5 * (f_a + f_b) * dt
                if grow >= need > 0:
                    # solve f_a s + (f_b - f_a) s^2 / (2 dt) = need for s in (0, dt]
                    aa = (f_b - f_a) / (2 * dt)
                    if abs(aa) * dt * dt < 1e-9 * need:
                        s = need / f_a
                    else:
                        s = (-f_a + math.sqrt(max(f_a * f_a + 4 * aa * need, 0.0))) / (2 * aa)
                    t_edge = t + min(max(s, 0.0), dt)
            edge_here = t_edge is not None and t_edge <= nxt
            if t_edge is not None and t_edge < nxt:
                # split the piece at the fb edge
                frac = (t_edge - t) / dt
                nxt = t_edge
                dt = nxt - t
                dq *= frac
                dvint *= frac
                f_b = f_a + (f_b - f_a) * frac
            phi += 0.5 * (f_a + f_b) * dt
            # apply the piece
            if preset:
                pass
            elif in_sw:
                v0 = (c1 * vx + c2 * vprop) / c12
                v = v0 + dq / c12
                vx = vprop = min(max(v, 0.0), vd)
                if lag > 0:
                    # the pump's charge over the piece (the share was sent at its start)
                    self._vp_later(nxt + lag, vprop)
                    for x, _ in self.vp_pending:
                        if nxt < x < t_end:
                            bisect.insort(events, x)
                else:
                    vp_ring = vprop
            else:
                vx = min(max(vx + dq / c1, 0.0), vd)
            vint = min(max(vint + dvint, VINT_MIN), VINT_MAX)
            t = nxt
            if run_div and div_run and (edge_here or phi >= next_fb * (1 - 1e-12)):
                # the edge this piece was split at (or one that rounding put at its end)
                phi = next_fb
                next_fb += n
                fb_edges.append(t - t0)
                self.fb_times.append(t)
                if not self.dn:
                    self.dn, self.dn_t = True, t
                if self.up:
                    self._pfd_reset(t)
                bisect.insort(events, t)
            # the lock window's flags while one flip-flop stays set
            if win is not None:
                if self.up and self.up_t is not None and t - self.up_t > win:
                    self.late = True
                if self.dn and self.dn_t is not None and t - self.dn_t > win:
                    self.early = True
            k += 1
            if k > 10000:
                self.vx, self.vprop, self.vint, self.vp_ring = vx, vprop, vint, vp_ring
                self.phi, self.next_fb = phi, next_fb
                raise RuntimeError("model tick did not advance")
        if not preset and ref != "run" and p.hold_drift:
            # the reference stopped, the filter not preset: vprop and vint drift at the mean
            # rates of the filter path's transistor run over the 2 us from the last reference
            # edge with the reference stopped at this level, the pump and hold as the logic
            # leaves them (design review R3-5; bench/blk_hold.py); the run's drift includes
            # what the pump, gm and the switches do before and at lor, which this model
            # reduces to its own pump and windows (those add little here: vx is cut off from
            # vprop, and vint is still at a settled lock)
            r = p.hold_drift["high" if self.ref_level else "low"]
            vprop = min(max(vprop + r["vprop"] * T, 0.0), vd)
            vp_ring = vprop
            # vint's rate at its level, between the levels measured (held beyond them)
            vint = min(max(vint + float(np.interp(vint, r["vint_at"], r["vint"])) * T,
                           VINT_MIN), VINT_MAX)
        self.vx, self.vprop, self.vint, self.vp_ring = vx, vprop, vint, vp_ring
        self.phi, self.next_fb = phi, next_fb
        self.t0 = t_end
        return fb_edges

    def _vp_later(self, t, v):
        """The ring sees vprop = v from time t on (the control path's lag)."""
        self.vp_pending = [x for x in self.vp_pending if abs(x[0] - t) >= 1e-18]
        self.vp_pending.append((t, v))
        self.vp_pending.sort(key=lambda x: x[0])

    def frequency(self, ctl):
        return self.freq(ctl.band, self.vint, self.vp_ring)
