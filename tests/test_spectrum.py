import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spectrum  # noqa: E402

FS = 2.56e6
N = 2 ** 18
TONE_HZ = 1.1e3


def tone_and_noise(amplitude, sigma, seed=5):
    t = np.arange(N) / FS
    noise = sigma * np.random.default_rng(seed).standard_normal(N)
    return amplitude * np.sin(2 * np.pi * TONE_HZ * t + 0.3) + noise


def counted_noise(sigma):
    """Mean square of white noise over the bins that sndr counts: each bin holds 2 sigma^2 / N."""
    top = int(10e3 / (FS / N)) + 1
    bins = top - spectrum.DC_BINS - (2 * spectrum.LOBE + 1)
    return bins * 2 * sigma ** 2 / N


class SndrTest(unittest.TestCase):
    def test_known_tone(self):
        amplitude, sigma = 0.4, 1e-3
        expected = 10 * np.log10(amplitude ** 2 / 2 / counted_noise(sigma))
        figure, found_amplitude, noise = spectrum.sndr(tone_and_noise(amplitude, sigma), FS, TONE_HZ)
        self.assertAlmostEqual(figure, expected, delta=0.3)
        self.assertAlmostEqual(found_amplitude, amplitude, delta=0.002)
        self.assertAlmostEqual(noise, np.sqrt(counted_noise(sigma)), delta=0.05 * noise)

    def test_twice_the_noise_reads_6_db_less(self):
        one = spectrum.sndr(tone_and_noise(0.4, 1e-3), FS, TONE_HZ)[0]
        two = spectrum.sndr(tone_and_noise(0.4, 2e-3), FS, TONE_HZ)[0]
        self.assertAlmostEqual(one - two, 6.02, delta=0.4)

    def test_distortion_counts_as_noise(self):
        t = np.arange(N) / FS
        clean = tone_and_noise(0.4, 1e-6)
        third = 0.4e-3 * np.sin(2 * np.pi * 3 * TONE_HZ * t)
        self.assertAlmostEqual(spectrum.sndr(clean + third, FS, TONE_HZ)[0], 60.0, delta=0.2)

    def test_bits_are_plus_and_minus_full_scale(self):
        bits = np.array([1, 0] * 1024)
        self.assertEqual(list(spectrum.as_signal(bits, 0.8)[:2]), [0.8, -0.8])

    def test_tone_outside_band_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr(tone_and_noise(0.4, 1e-3), FS, 15e3)

    def test_garbled_records_fail(self):
        for record in (np.array([0, 1, 2] * 1000), np.zeros(100, dtype=int), np.array([np.nan] * 4096),
                       np.zeros((2, 4096))):
            with self.assertRaises(spectrum.SpectrumError):
                spectrum.sndr(record, FS, TONE_HZ)


class CoherentTest(unittest.TestCase):
    def test_odd_periods_near_the_tone(self):
        tone = spectrum.coherent(1.1e3, N, FS)
        self.assertEqual(tone * N / FS, 113)
        self.assertAlmostEqual(tone, 1103.5, delta=0.1)

    def test_a_clean_coherent_tone_has_no_floor(self):
        tone = spectrum.coherent(1.1e3, N, FS)
        clean = 0.4 * np.sin(2 * np.pi * tone * np.arange(N) / FS + 0.3)
        self.assertGreater(spectrum.sndr(clean, FS, tone)[0], 150)


class DensityTest(unittest.TestCase):
    def test_white_noise(self):
        sigma = 1e-3
        noise = sigma * np.random.default_rng(2).standard_normal(N)
        found = spectrum.density(noise, FS, 100, 2e3)
        self.assertAlmostEqual(found / (2 * sigma ** 2 / FS), 1.0, delta=0.1)

    def test_band_at_dc_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.density(np.ones(N), FS, 0, 2e3)


if __name__ == "__main__":
    unittest.main()
