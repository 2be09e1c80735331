"""Tests of Inskew's sampled loop model (model/): its step response against the closed form of
a second-order loop, its bandwidth against that loop's, and each limit reached where it
should be. Run by `make check` before the sign-off: python3 -m unittest discover tests/model.

The parameters come from tests/cases/model_second_order.json, a case written for these tests
(straight tuning lines, linear gm, k1 = 0), not a fit of any circuit.
"""
import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from model import fit as F  # noqa: E402
from model import loop as L  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_second_order.json")
N, BAND, CODE = 16, 1, 0


def second_order(p, band=BAND, code=CODE, n=N):
    """omega_n, zeta of the continuous-time limit of the sampled model with k1 = 0:
    2 zeta omega_n = KVCO_P g / (N fref), omega_n^2 = KVCO_I a g / (T N fref), g = Icp / C12."""
    v, ki, kp = p.lock_point(n, band)
    g = p.icp(code) / p.c12
    wn = math.sqrt(ki * p.a * g / (L.T * n * L.FREF))
    zeta = kp * g / (n * L.FREF) / (2 * wn)
    return wn, zeta


def closed_form_error(t, wn, zeta, step):
    """e(t) = q(t) - r(t) of H(s) = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2) after the
    reference steps by `step` at t = 0: E(s) = -step s / (s^2 + 2 zeta wn s + wn^2)."""
    wd = wn * math.sqrt(1 - zeta ** 2)
    return -step * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))


def start_loop(p, e0, band=BAND, code=CODE, n=N, **kw):
    """The time-domain loop at its lock point with fb late by e0 at the first PFD edge."""
    v0, _, _ = p.lock_point(n, band)
    m = L.Loop(p, vint=v0, **kw)
    ctl = L.Controls(band=band, code=code, n=n)
    f = m.frequency(ctl)
    m.div_run = True
    m.next_fb = float(n)
    m.phi = n - f * (p.pfd_delay + e0)
    return m, ctl


class TestSecondOrder(unittest.TestCase):
    def setUp(self):
        self.p = F.Params.from_json(CASE)

    def test_case_is_second_order(self):
        wn, zeta = second_order(self.p)
        self.assertAlmostEqual(wn / (2 * math.pi * 1e6), 1.0, delta=0.02)
        self.assertAlmostEqual(zeta, 0.70, delta=0.02)

    def test_linear_step_matches_closed_form(self):
        p = self.p
        v, ki, kp = p.lock_point(N, BAND)
        wn, zeta = second_order(p)
        cycles = 1500
        e = L.step_response(p.k1, p.a, p.icp(CODE), p.c12, kp, ki, N, cycles, step=-200e-12)
        t = np.arange(cycles) * L.T
        ref = closed_form_error(t, wn, zeta, -200e-12)
        # the sampled loop applies each proportional step half a cycle late: a few % of the step
        self.assertLess(np.max(np.abs(e - ref)) / 200e-12, 0.03)

    def test_time_domain_matches_linear(self):
        p = self.p
        m, ctl = start_loop(p, 200e-12)
        for _ in range(600):
            m.tick(ctl)
        e = np.array([x[1] for x in m.errors])
        v, ki, kp = p.lock_point(N, BAND)
        lin = L.step_response(p.k1, p.a, p.icp(CODE), p.c12, kp, ki, N, len(e), step=-200e-12)
        self.assertGreater(len(e), 590)
        self.assertLess(np.max(np.abs(e - lin)) / 200e-12, 0.05)

    def test_bandwidth_matches_closed_form(self):
        """The -3 dB bandwidth of the closed form; the sampled loop's is higher by about
        1.6 x bandwidth x T (its half-cycle and one-cycle delays), a share that halves with
        the loop gain: 3.2 % at 2 MHz, under 1 % at a quarter of the gain."""
        p = self.p
        v, ki, kp = p.lock_point(N, BAND)
        for scale, tol in ((1.0, 0.04), (0.25, 0.01)):
            icp, a = p.icp(CODE) * scale, p.a * scale
            g = icp / p.c12
            wn = math.sqrt(ki * a * g / (L.T * N * L.FREF))
            zeta = kp * g / (N * L.FREF) / (2 * wn)
            x = 1 + 2 * zeta ** 2
            f3 = wn * math.sqrt(x + math.sqrt(x * x + 1)) / (2 * math.pi)
            bw, pk, stable = L.bandwidth_peaking(p.k1, a, icp, p.c12, kp, ki, N)
            self.assertTrue(stable)
            self.assertLess(abs(bw / f3 - 1), tol)
        wn, zeta = second_order(p)
        bw, pk, stable = L.bandwidth_peaking(p.k1, p.a, p.icp(CODE), p.c12, kp, ki, N)
        # peaking of the closed form, zeta = 0.7
        w = np.logspace(4, 8, 4000) * 2 * math.pi
        s = 1j * w
        h = np.abs((2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2))
        self.assertLess(abs(pk - 20 * np.log10(h.max())), 0.15)

    def test_equations_compose_the_state_space(self):
        """The named equations, stepped by hand, give the state space's first cycles."""
        p = self.p
        v, ki, kp = p.lock_point(N, BAND)
        icp = p.icp(CODE)
        vp, e = 0.0, 100e-12
        vp1 = L.vp_next(vp, e, p.k1, icp, p.c12)
        self.assertAlmostEqual(vp1, icp * e / p.c12)
        self.assertAlmostEqual(L.vi_next(0.0, vp1, p.a), p.a * vp1)
        f = L.f_out(N * L.FREF, vp1, 0.0, kp, ki)
        self.assertLess(L.e_next(e, f, N), e)


class TestControlLag(unittest.TestCase):
    def test_lag_delays_the_proportional_step(self):
        """With the ring seeing vprop lag later, fb comes later by KVCO_P VP lag / f after the
        first share: the phase the proportional step would have gained in that time."""
        p0 = F.Params.from_json(CASE)
        p1 = F.Params.from_json(CASE)
        p1.lag = 300e-12
        res = []
        for p in (p0, p1):
            m, ctl = start_loop(p, 200e-12)
            m.tick(ctl)
            vp1 = m.vprop - m.vref
            m.tick(ctl)
            res.append((m.errors[1][1], vp1, m.frequency(ctl)))
        (e0, vp, f), (e1, _, _) = res
        kp = p0.kvco_p(BAND)
        self.assertAlmostEqual((e1 - e0) / (kp * vp * 300e-12 / f), 1.0, delta=0.02)


class TestLimits(unittest.TestCase):
    def setUp(self):
        self.p = F.Params.from_json(CASE)

    def test_vint_stops_at_its_limit(self):
        """A band far too slow: vint climbs to 0.55 V and stays there."""
        p = self.p
        m = L.Loop(p, vint=0.35)
        ctl = L.Controls(band=7, code=15, n=18)   # band 7 tops out far below 4.5 GHz
        m.div_run = True
        m.next_fb = 18.0
        for _ in range(4000):
            m.tick(ctl)
        self.assertAlmostEqual(m.vint, L.VINT_MAX, places=9)

    def test_vprop_stays_within_the_rails(self):
        p = self.p
        m = L.Loop(p, vint=0.35)
        ctl = L.Controls(band=7, code=15, n=18)
        m.div_run = True
        m.next_fb = 18.0
        for _ in range(400):
            m.tick(ctl)
            self.assertTrue(0.0 <= m.vprop <= p.vdd)
            self.assertTrue(0.0 <= m.vx <= p.vdd)

    def test_cycle_slip_and_pull_in(self):
        """Started 10 % fast at the lowest pump code, fb gains whole reference periods on
        the reference (slips: reference cycles holding two fb edges), and the loop still pulls
        in and locks."""
        p = self.p
        v0, ki, _ = p.lock_point(N, BAND)
        m = L.Loop(p, vint=min(v0 + 0.10 * N * L.FREF / ki, L.VINT_MAX))
        ctl = L.Controls(band=BAND, code=0, n=N)
        m.div_run = True
        m.next_fb = float(N)
        slips = 0
        for k in range(6000):
            slips += len(m.tick(ctl)) > 1
        self.assertGreater(slips, 2)
        e = np.array([x[1] for x in m.errors[-50:]])
        self.assertLess(np.max(np.abs(e)), 20e-12)

    def test_reference_stopped_low_ends_the_sw_phase(self):
        """Reference stuck low (DR15): the SW phase ends sw_width after the last fall, so vx
        can run to a rail on DN pulses while vprop keeps its value."""
        p = self.p
        m, ctl = start_loop(p, 0.0)
        for _ in range(50):
            m.tick(ctl)
        m.tick(ctl, ref="high")            # the last rise
        vp_hold = None
        for k in range(30):
            m.tick(ctl, ref="low")
            if k == 1:
                vp_hold = m.vprop
        self.assertAlmostEqual(m.vprop, vp_hold, places=12)
        self.assertTrue(m.early)           # fb keeps coming, no reference: DN stays set

    def test_reference_stopped_high_integrates_until_hold(self):
        """Reference stuck high: the REF phase stays open and gm integrates; hold shuts it."""
        p = self.p
        m, ctl = start_loop(p, 0.0)
        for _ in range(50):
            m.tick(ctl)
        m.vprop += 0.02                    # an offset on vprop, as gm's offset would leave
        m.vx = m.vprop
        v0 = m.vint
        for _ in range(10):
            m.tick(ctl, ref="high")
        self.assertGreater(m.vint - v0, 0.0)
        ctl.hold = 1
        v1 = m.vint
        for _ in range(100):
            m.tick(ctl, ref="high")
        self.assertAlmostEqual(m.vint, v1, places=12)

    def test_static_offset_sets_the_static_phase_error(self):
        """A gm offset worth 150 ps of pump charge leaves the loop locked 150 ps late (R2-3)."""
        p = self.p
        m, ctl = start_loop(p, 0.0, q_os=p.icp(CODE) * 150e-12)
        for _ in range(3000):
            m.tick(ctl)
        e = np.array([x[1] for x in m.errors[-20:]])
        self.assertLess(abs(np.mean(e) - 150e-12), 3e-12)
        self.assertFalse(m.late)

    def test_pchip_is_monotone_and_inverts(self):
        c = L.Pchip([0.15, 0.25, 0.35, 0.45, 0.55], [2.0, 2.1, 2.9, 3.8, 4.0])
        v = np.linspace(0.1, 0.6, 501)
        f = np.array([c(x) for x in v])
        self.assertTrue(np.all(np.diff(f) >= 0))
        self.assertAlmostEqual(c(c.inverse(3.3)), 3.3, places=6)
        self.assertIsNone(c.inverse(5.0))


if __name__ == "__main__":
    unittest.main()
