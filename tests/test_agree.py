import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

import synth

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import agree  # noqa: E402
import model_params  # noqa: E402
from dc_post import FIRST, LAST  # noqa: E402

FCLK = 2.56e6


class AgreeTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "dcwave.txt")

    def write(self, din, **case):
        loop, w = synth.loop_case(cycles=LAST + 2, u_of_t=lambda t: 0.8 * din + 0.0 * t, **case)
        synth.write_dcwave(self.path, w)
        return loop

    def test_bits_are_the_loops_own(self):
        loop = self.write(0.3)
        bits, judged, errors = agree.transistor_bits(self.folder, FCLK)
        # the bit read at k T is cycle k - 1's decision
        self.assertEqual(list(bits), [int(b) for b in loop["bit"][:LAST]])
        self.assertEqual(errors, 0)
        self.assertGreater(judged, 150)

    def test_mean_follows_the_input_both_signs(self):
        for din in (0.3, -0.45):
            self.write(din)
            bits, _, _ = agree.transistor_bits(self.folder, FCLK)
            mean = model_params.weighted_mean(bits)
            self.assertAlmostEqual(mean, din, delta=0.01)

    def test_only_the_window_counts(self):
        loop = self.write(0.3)
        bits, _, _ = agree.transistor_bits(self.folder, FCLK)
        changed = bits.copy()
        changed[:FIRST - 1] = 1 - changed[:FIRST - 1]
        self.assertEqual(model_params.weighted_mean(changed), model_params.weighted_mean(bits))
        changed[LAST - 100] = 1 - changed[LAST - 100]
        self.assertNotEqual(model_params.weighted_mean(changed), model_params.weighted_mean(bits))

    def test_wrong_decision_counted(self):
        loop = self.write(0.3)
        clear = [n for n in range(FIRST - 1, LAST) if abs(loop["y"][n]) > 5e-3]
        self.write(0.3, flips=(clear[10],))
        _, _, errors = agree.transistor_bits(self.folder, FCLK)
        self.assertEqual(errors, 1)

    def test_missing_wave_fails(self):
        with self.assertRaises(agree.dc_post.PostError):
            agree.transistor_bits(self.folder, FCLK)

    def test_garbled_wave_fails(self):
        self.write(0.3)
        with open(self.path) as f:
            lines = f.read().splitlines()
        lines[500] = "0.0 nan"
        with open(self.path, "w") as f:
            f.write("\n".join(lines) + "\n")
        with self.assertRaises(agree.dc_post.PostError):
            agree.transistor_bits(self.folder, FCLK)

    def test_deck_sets_din_last(self):
        netlist = os.path.join(self.folder, "cells.spice")
        with open(netlist, "w") as f:
            f.write(".subckt ota1 a b\n.ends ota1\n")
        text = agree.transistor_deck("header.spice", netlist, -0.25)
        lines = text.strip().split("\n")
        self.assertEqual(lines[-2:], [".param din=-0.25", ".end"])
        self.assertEqual(sum(line.strip().lower() == ".end" for line in lines), 1)

    def test_outside_signoff_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "agree.py")], env=env,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("error_pct_fs", done.stdout)


if __name__ == "__main__":
    unittest.main()
