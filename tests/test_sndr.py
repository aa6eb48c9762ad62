"""Tests of tools/sndr.py: python3 -m unittest tests/test_sndr.py"""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True                     # leave no __pycache__ in the tree
sys.path.insert(0, os.path.join(ROOT, "tools"))
import sndr  # noqa: E402

SNDR = os.path.join(ROOT, "tools", "sndr.py")


def tone(n, k, amp=0.5):
    return amp * np.sin(2 * np.pi * k * np.arange(n) / n + 0.3)


def white(n, snr_db, amp=0.5, osr=32, seed=7):
    """White noise whose share in the band (1/osr of its power) is snr_db below a tone of amplitude amp."""
    sigma2 = (amp ** 2 / 2) / 10 ** (snr_db / 10) * osr
    return np.random.default_rng(seed).normal(0.0, np.sqrt(sigma2), n)


class KnownSnr(unittest.TestCase):
    """(a) a tone plus white noise at a known in-band SNR reads within 1 dB (a factor of 2 in noise is 3 dB)."""

    def test_white_noise(self):
        n = 65536                                    # 1024 band bins: seeds 1-5 read within 0.25 dB
        for snr in (40.0, 60.0):
            for seed in (1, 2, 3):
                got = sndr.sndr_db(tone(n, 301) + white(n, snr, seed=seed), 301)
                self.assertLess(abs(got - snr), 1.0, f"SNR {snr} dB, seed {seed}: read {got:.2f}")

    def test_doubled_noise(self):
        n = 65536
        x, e = tone(n, 301), white(n, 60.0)
        drop = sndr.sndr_db(x + e, 301) - sndr.sndr_db(x + np.sqrt(2) * e, 301)
        self.assertAlmostEqual(drop, 3.01, delta=0.05)

    def test_product_length(self):
        """At N = 8192 (126 band bins) one seed reads within about +/-1.3 dB; the mean of ten reads right."""
        got = [sndr.sndr_db(tone(8192, 37) + white(8192, 59.0, seed=s), 37) for s in range(10)]
        self.assertLess(abs(np.mean(got) - 59.0), 1.0, f"{got}")


class BinEdge(unittest.TestCase):
    """(b) a tone on a bin and one half a bin off both read right; a harmonic at -45 dBc sets a known SNDR."""

    def check(self, k, delta):
        n = 8192
        x = tone(n, k) + tone(n, 2 * k, 0.5 * 10 ** (-45 / 20))
        self.assertAlmostEqual(sndr.sndr_db(x, k), 45.0, delta=delta)

    def test_on_bin(self):
        self.check(40, 0.01)

    def test_half_bin(self):
        self.check(40.5, 1.0)                        # -56 dBc of sidelobes outside the signal bins: 0.3 dB low

    def test_dc_excluded(self):
        n = 8192
        x = tone(n, 40) + tone(n, 80, 0.5 * 10 ** (-45 / 20)) + 0.1
        self.assertAlmostEqual(sndr.sndr_db(x, 40), 45.0, delta=0.01)

    def test_outside_band(self):
        with self.assertRaises(ValueError):
            sndr.sndr_db(tone(8192, 200), 200)


class Cli(unittest.TestCase):
    """(c) a missing, garbled, short or long bitstream makes the command exit non-zero; a good one prints sndr_db."""

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.bits = ["1" if b else "0" for b in (tone(8192, 37) + white(8192, 30.0) >= 0)]

    def tearDown(self):
        self.tmp.cleanup()

    def run_on(self, lines):
        path = os.path.join(self.tmp.name, "bits.txt")
        if lines is not None:
            with open(path, "w") as f:
                f.write("".join(s + "\n" for s in lines))
        return subprocess.run([sys.executable, SNDR, path, "37", "8192"], capture_output=True, text=True)

    def test_good(self):
        r = self.run_on(self.bits)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertRegex(r.stdout, r"^sndr_db = -?[0-9.]+$")

    def test_missing(self):
        self.assertNotEqual(self.run_on(None).returncode, 0)

    def test_garbled(self):
        bits = list(self.bits)
        bits[100] = "x1"
        r = self.run_on(bits)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("line 101", r.stderr)

    def test_short(self):
        self.assertNotEqual(self.run_on(self.bits[:-1]).returncode, 0)

    def test_long(self):
        self.assertNotEqual(self.run_on(self.bits + ["1"]).returncode, 0)

    def test_empty(self):
        self.assertNotEqual(self.run_on([]).returncode, 0)


if __name__ == "__main__":
    unittest.main()
