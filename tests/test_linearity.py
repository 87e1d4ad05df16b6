"""Tests of the INL, DNL and SNDR code (model/linearity.py) on the transfers in tests/cases/."""

import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from linearity import TransferError, inl_dnl, read_transfer, sndr_db  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return read_transfer(os.path.join(CASES, name))


class IdealTransfer(unittest.TestCase):
    def test_inl_and_dnl_are_zero(self):
        codes, volts = case("ideal.csv")
        inl, dnl = inl_dnl(volts, codes)
        self.assertEqual(inl.size, 1024)
        self.assertEqual(dnl.size, 1023)
        self.assertLess(np.max(np.abs(inl)), 1e-6)
        self.assertLess(np.max(np.abs(dnl)), 1e-6)

    def test_sndr_is_that_of_ten_bits(self):
        # 6.02 N + 1.76 = 61.96 dB for uniform quantisation of a full-scale sine
        codes, volts = case("ideal.csv")
        self.assertAlmostEqual(sndr_db(volts, 4096, 127, codes), 61.96, delta=0.3)

    def test_sine_must_be_coherent(self):
        codes, volts = case("ideal.csv")
        with self.assertRaises(ValueError):
            sndr_db(volts, 4096, 128, codes)


class BowedTransfer(unittest.TestCase):
    # e(k) = 0.75 (27/4) x^2 (1 - x): worst code 682 at 0.75 LSB (tests/cases/make_cases.py)
    def check(self, name):
        codes, volts = case(name)
        inl, dnl = inl_dnl(volts, codes)
        worst = int(np.argmax(np.abs(inl)))
        self.assertEqual(worst, 682)
        self.assertAlmostEqual(inl[worst], 0.75, places=5)
        self.assertAlmostEqual(inl[0], 0.0, places=9)
        self.assertAlmostEqual(inl[1023], 0.0, places=9)
        return inl, dnl, sndr_db(volts, 4096, 127, codes)

    def test_ascending(self):
        self.check("bowed_ascending.csv")

    def test_dnl_with_its_sign(self):
        # DNL(k) = e(k) - e(k - 1): +1.650e-3 LSB at code 341, -4.939e-3 at code 1023; the cases'
        # volts are written to about 1e-6 LSB
        _, dnl, _ = self.check("bowed_ascending.csv")
        x = np.arange(1024) / 1023
        expected = np.diff(0.75 * 27 / 4 * x**2 * (1 - x))
        np.testing.assert_allclose(dnl, expected, rtol=0, atol=2e-6)
        self.assertEqual(int(np.argmax(np.abs(dnl))), 1022)
        self.assertAlmostEqual(dnl[1022], -4.939e-3, delta=2e-6)
        self.assertAlmostEqual(float(np.max(dnl)), 1.650e-3, delta=2e-6)

    def test_descending_gives_the_same(self):
        up = self.check("bowed_ascending.csv")
        down = self.check("bowed_descending.csv")
        np.testing.assert_allclose(up[0], down[0], atol=1e-12)
        np.testing.assert_allclose(up[1], down[1], atol=1e-12)
        self.assertAlmostEqual(up[2], down[2], places=9)

    def test_bow_costs_sndr(self):
        _, _, sndr = self.check("bowed_ascending.csv")
        codes, volts = case("ideal.csv")
        self.assertLess(sndr, sndr_db(volts, 4096, 127, codes) - 1.0)


class BrokenInput(unittest.TestCase):
    def test_truncated_fails(self):
        with self.assertRaisesRegex(TransferError, "1024 codes, got 1000"):
            case("truncated.csv")

    def test_garbled_fails(self):
        with self.assertRaisesRegex(TransferError, "not a code and a voltage"):
            case("garbled.csv")

    def test_short_array_fails(self):
        with self.assertRaises(TransferError):
            inl_dnl(np.zeros(1000))

    def test_not_finite_fails(self):
        v = np.linspace(-0.8, 0.8, 1024)
        v[5] = np.nan
        with self.assertRaisesRegex(TransferError, "not finite"):
            inl_dnl(v)

    def test_repeated_code_fails(self):
        codes = np.arange(1024)
        codes[10] = 11
        with self.assertRaisesRegex(TransferError, "missing"):
            inl_dnl(np.linspace(-0.8, 0.8, 1024), codes)

    def test_falling_transfer_fails(self):
        with self.assertRaisesRegex(TransferError, "do not rise"):
            inl_dnl(np.linspace(0.8, -0.8, 1024))


if __name__ == "__main__":
    unittest.main()
