"""Tests of Inskew's noise model (model/noise.py): the hybrid loop's folded open loop against
the sum of its bands, its sampled closed loop against model.loop's z-domain transfer, and the
transfers' limits (a reference time error passes at low offsets, the VCO's own noise is
suppressed there and passes far above the bandwidth). Run by `make check` with the model's
other tests: python3 -m unittest discover tests/model.

The loop is a made-up case near Inskew's at tt (k1, a, Icp, C12, KVCO_P, KVCO_I, N = 16), not
a fit of any circuit.
"""
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from model import loop as L  # noqa: E402
from model import noise as MN  # noqa: E402

CASE = dict(k1=0.23, a=3e-3, icp=30e-6, c12=250e-15, kvco_p=1.1e9, kvco_i=5.5e9, n=16)


class HybridLoop(unittest.TestCase):
    def setUp(self):
        self.h = MN.HybridLoop(**CASE)
        self.f = np.array([1e5, 1e6, 1e7, 5e7, 1.2e8])

    def test_folded_open_loop_is_the_sum_of_its_bands(self):
        s = sum(self.h.open_loop(self.f - m * MN.FREF) for m in range(-4000, 4001))
        a = self.h.open_loop_folded(self.f)
        self.assertLess(float(np.max(np.abs(s - a) / np.abs(a))), 1e-6)

    def test_sampled_closed_loop_is_model_loops(self):
        z = L.closed_loop(self.f, CASE["k1"], CASE["a"], CASE["icp"], CASE["c12"],
                          CASE["kvco_p"], CASE["kvco_i"], CASE["n"])
        self.assertLess(float(np.max(np.abs(self.h.closed_loop_sampled(self.f) - z))), 1e-12)

    def test_limits(self):
        low = np.array([1e3])
        self.assertAlmostEqual(float(np.abs(self.h.tf_sequence(low, "r"))[0]), 1.0, places=3)
        self.assertLess(float(np.abs(self.h.tf_vco(low)[0])[0]), 1e-3)
        self.assertAlmostEqual(float(np.abs(self.h.tf_vco(np.array([1e9]))[0])[0]), 1.0, places=3)

    def test_white_sequence_through_the_reference_gives_its_variance_in_band(self):
        # a white reference time error of variance s2, sampled once a cycle, has the spectrum
        # 2 s2 T below fref / 2: integrated over 0..fref/2 it gives s2 back
        f = np.linspace(1.0, MN.FREF / 2, 20001)
        s = MN.white_sequence(1e-24) + 0 * f
        self.assertAlmostEqual(float(np.trapezoid(s, f)) / 1e-24, 1.0, places=3)


if __name__ == "__main__":
    unittest.main()
