"""Inskew's noise model: the hybrid loop of the charge-based discrete-time loop filter
dissertation (Chapter 3, Section 3.2, the hybrid-domain model: the sampled filter, a
zero-order hold to the VCO, the VCO in s up to fout/2), with the sources of its Chapter 5
(Section 5.5: each source's spectrum through its own transfer to the output phase).

Time units throughout: x is the output's time deviation (s), e the PFD's time error (s).
Spectra are one-sided (per Hz, f > 0); L(f) = (2 pi f0)^2 S_x(f) / 2.

The sampled filter (model.loop, the equations of the Inskew architecture), once a reference
cycle T, with noise inputs:

    VP[n+1] = k1 VP[n] - (1 - k1) (w[n] - vr[n]) + g e[n] + uP[n],   g = Icp / C12
    VI[n+1] = VI[n] + a (VP[n] + w[n] - vr[n]) + uI[n]
    e[n]    = y[n] - r[n],   y[n] = x(nT)  (fb's time deviation is the output's)

  w   the kT/C sample the share of C1 onto C2 leaves on vprop (seen by the VCO and by gm for
      one cycle, not kept in the filter's charge), V
  vr  vref's noise at gm's reference input, V
  uP  charge noise onto C1 over C12 (the pump in its on-time, Gm,NEG in the REF phase), V
  uI  charge noise onto C3 over C3 (Gm,INT in the REF phase), V
  r   the reference edge's time noise at the PFD (the PFD's reference delay, the divider), s

The VCO sees the held controls (zero-order hold): VP[n] (with w[n]) from the middle of cycle
n - 1 to the middle of cycle n (the SW phase shares at mid-cycle), and VI ramping from VI[n-1]
to VI[n] over the REF phase (the first half of the cycle, as model.loop.state_space has it),
so in s

    X(f) = Xvco(f) - (1 / (j 2 pi f f0)) (KVCO_P P_P(f) VPs(f) + KVCO_I P_I(f) VI(f))
    P_P(f) = T sinc(f T),   P_I(f) = T sinc(f T) e^(j pi f T) sinc(f T_R) e^(-j pi f T_R)

with VPs(f), VI(f) the sequences' transforms at z = exp(j 2 pi f T). Sampling x at the PFD
folds every band m fref apart onto the loop's input, so with the open-loop gain A(f) of one
band and A_S(f) = sum over m of A(f - m fref) (= -L(z), the z-domain open loop of
model.loop, in closed form):

    VCO:          S_out = |1 + A / (1 - A_S)|^2 S_vco(f) + |A / (1 - A_S)|^2 sum_{m != 0} S_vco(f - m fref)
    a sequence u: S_out = |F(f)|^2 S_u(f),  F = G (KVCO_P P_P cP + KVCO_I P_I cI) / T
                                                 + A (S_P cP + S_I cI) / (1 - A_S)

where cP, cI are u's transfers to VPs and VI (below), G = -1 / (j 2 pi f f0), S_P and S_I the
folded holds (the z-domain sums), and S_u the sequence's spectrum in the units where a white
sequence of variance s2 gives 2 s2 T (one-sided): a slow process sampled once a cycle keeps
its own spectrum below fref / 2.
"""
import math

import numpy as np

FREF = 250e6
T = 1.0 / FREF
BAND = (1e6, 125e6)          # the specification's integration band (Hz)


def white_sequence(var, t=T):
    """One-sided spectrum of a white sequence of variance var, once a cycle: 2 var T."""
    return 2.0 * var * t


class HybridLoop:
    """The linear loop at one lock point, in the hybrid model.

    k1, a: the filter's per-update transfer; icp (A), c12 (F): the pump into C1 + C2;
    kvco_p, kvco_i (Hz/V): the ring's gains at the lock point; n: the divide ratio.
    t_ramp: the REF phase over which vint ramps (T / 2 in the model's equations)."""

    def __init__(self, k1, a, icp, c12, kvco_p, kvco_i, n, fref=FREF, t_ramp=None):
        self.k1, self.a, self.kp, self.ki, self.n = k1, a, kvco_p, kvco_i, n
        self.g = icp / c12
        self.fref = fref
        self.t = 1.0 / fref
        self.f0 = n * fref
        self.t_ramp = self.t / 2 if t_ramp is None else t_ramp
        self.rho = self.t_ramp / (2 * self.t)

    # ---- pieces
    def z(self, f):
        return np.exp(2j * math.pi * np.asarray(f, float) * self.t)

    def vco(self, f):
        """G(f) = -1 / (j 2 pi f f0): the ring's time deviation per Hz of frequency."""
        return -1.0 / (2j * math.pi * np.asarray(f, float) * self.f0)

    def hold_p(self, f):
        """P_P(f): VP[n] held from (n - 1/2) T to (n + 1/2) T."""
        f = np.asarray(f, float)
        return self.t * np.sinc(f * self.t)

    def hold_i(self, f):
        """P_I(f): VI[n] rises over [(n-1) T, (n-1) T + T_R], holds, falls over [nT, nT + T_R]."""
        f = np.asarray(f, float)
        return (self.t * np.sinc(f * self.t) * np.exp(1j * math.pi * f * self.t)
                * np.sinc(f * self.t_ramp) * np.exp(-1j * math.pi * f * self.t_ramp))

    def folded_p(self, z):
        """S_P(z) = (1/T) sum_m G KVCO_P P_P (f - m fref) = -(T / f0) KVCO_P (1 + z) / (2 (z - 1))."""
        return -(self.t / self.f0) * self.kp * (1 + z) / (2 * (z - 1))

    def folded_i(self, z):
        """S_I(z) = -(T / f0) KVCO_I ((1 - rho) z + rho) / (z - 1), rho = T_R / (2 T)."""
        return -(self.t / self.f0) * self.ki * ((1 - self.rho) * z + self.rho) / (z - 1)

    def from_error(self, z):
        """(VP, VI) per unit e: g / (z - k1) and a g / ((z - 1) (z - k1))."""
        ap = self.g / (z - self.k1)
        return ap, self.a * ap / (z - 1)

    def open_loop(self, f):
        """A(f) = G (KVCO_P P_P alpha_P + KVCO_I P_I alpha_I) / T: one band of the open loop."""
        z = self.z(f)
        ap, ai = self.from_error(z)
        return self.vco(f) * (self.kp * self.hold_p(f) * ap + self.ki * self.hold_i(f) * ai) / self.t

    def open_loop_folded(self, f):
        """A_S(f) = S_P alpha_P + S_I alpha_I = -L(z)."""
        z = self.z(f)
        ap, ai = self.from_error(z)
        return self.folded_p(z) * ap + self.folded_i(z) * ai

    # ---- the sequences' transfers to (VPs, VI): (cP, cI) at z
    def inputs(self, z):
        k1, a = self.k1, self.a
        return {
            # charge onto C1 (the pump, Gm,NEG), as volts over C12: like g e
            "uP": (1 / (z - k1), a / ((z - 1) * (z - k1))),
            # charge onto C3 (Gm,INT), as volts over C3
            "uI": (0 * z, 1 / (z - 1)),
            # the share's kT/C on vprop: seen by the VCO and gm for a cycle, not kept
            "w": ((z - 1) / (z - k1), a / (z - k1)),
            # vref at gm's reference input: gm takes vprop - vref
            "vr": ((1 - k1) / (z - k1), -a / (z - k1)),
            # the reference edge at the PFD (s): e = y - r
            "r": (-self.g / (z - k1), -self.a * self.g / ((z - 1) * (z - k1))),
        }

    # ---- transfers to the output's time deviation
    def tf_vco(self, f):
        """(1 + A / (1 - A_S), A / (1 - A_S)): the VCO's own band and its folded bands."""
        a, s = self.open_loop(f), self.open_loop_folded(f)
        c = a / (1 - s)
        return 1 + c, c

    def tf_sequence(self, f, kind):
        """F(f) of a sequence input (kind: uP, uI, w, vr, r)."""
        f = np.asarray(f, float)
        z = self.z(f)
        cp, ci = self.inputs(z)[kind]
        a, s = self.open_loop(f), self.open_loop_folded(f)
        direct = self.vco(f) * (self.kp * self.hold_p(f) * cp + self.ki * self.hold_i(f) * ci) / self.t
        return direct + a * (self.folded_p(z) * cp + self.folded_i(z) * ci) / (1 - s)

    def closed_loop_sampled(self, f):
        """y / r of the sampled loop: L / (1 + L) with L = -A_S (model.loop.closed_loop)."""
        s = self.open_loop_folded(f)
        return -s / (1 - s)

    # ---- spectra
    def out_vco(self, f, s_vco):
        """S_out(f) of the VCO's free-running spectrum s_vco (a function of f > 0), its bands
        up to f0 / 2 folded in."""
        f = np.asarray(f, float)
        own, fold = self.tf_vco(f)
        folded = np.zeros_like(f)
        m_max = int(math.ceil(self.f0 / 2 / self.fref)) + 1
        for m in range(-m_max, m_max + 1):
            if m == 0:
                continue
            fm = np.abs(f - m * self.fref)
            ok = (fm > 0) & (fm <= self.f0 / 2)
            folded[ok] += s_vco(fm[ok])
        return np.abs(own) ** 2 * s_vco(f) + np.abs(fold) ** 2 * folded

    def out_sequence(self, f, kind, s_u):
        """S_out(f) of a sequence input of spectrum s_u (a function of f, see the module)."""
        return np.abs(self.tf_sequence(f, kind)) ** 2 * s_u(np.asarray(f, float))


def phase_noise_dbc(s_x, f0):
    """L(f) in dBc/Hz from the time deviation's one-sided spectrum s_x (s^2/Hz)."""
    return 10 * np.log10((2 * math.pi * f0) ** 2 * np.asarray(s_x) / 2)


def jitter(f, s_x, band=BAND):
    """rms time jitter (s): the integral of s_x over the band (trapezoid on f's grid)."""
    f = np.asarray(f, float)
    s_x = np.asarray(s_x, float)
    k = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    return math.sqrt(max(float(np.trapezoid(s_x[k], f[k])), 0.0))


def grid(lo=1e5, hi=2e9, per_decade=60, band=BAND):
    """A log grid with the band's ends on it."""
    n = int(round(per_decade * math.log10(hi / lo))) + 1
    f = np.logspace(math.log10(lo), math.log10(hi), n)
    return np.unique(np.concatenate([f, np.asarray(band, float)]))


def vco_spectrum(white, flicker_1m, ef=1.0):
    """S_x(f) of a ring whose time deviation's rate dx/dt has the one-sided spectrum
    white + flicker_1m (1 MHz / f)^ef (1/Hz): S_x = S_dxdt / (2 pi f)^2."""
    def s(f):
        f = np.asarray(f, float)
        return (white + flicker_1m * (1e6 / f) ** ef) / (2 * math.pi * f) ** 2
    return s
