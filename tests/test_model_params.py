import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_params  # noqa: E402

UNIT = "cap_cmim w=12.86u l=12.86u"


def netlist(ci2_units=4, parasitic="10f"):
    lines = [".subckt sc1 a b"]
    lines += [f"xcs1p_{i} tp bp {UNIT}" for i in range(4)] + [f"xcs1n_{i} tn bn {UNIT}" for i in range(4)]
    lines += [f"xci1p_{i} vgp outp {UNIT}" for i in range(16)] + [f"xci1n_{i} vgn outn {UNIT}" for i in range(16)]
    lines += ["cw0 vgp vss 5f", ".ends sc1", ".subckt sc2 a b"]
    lines += [f"xcs2p tp bp {UNIT}", f"xcs2n tn bn {UNIT}"]
    lines += [f"xci2p_{i} vgp outp {UNIT}" for i in range(ci2_units)]
    lines += [f"xci2n_{i} vgn outn {UNIT}" for i in range(ci2_units)]
    lines += [".ends sc2", ".subckt adder a b"]
    small = "cap_cmim w=4.03u\n+ l=4.03u"
    for side, node in (("p", "yp"), ("n", "yn")):
        lines += [f"xcu{side} {node} bu{side} {small}"]
        lines += [f"xc1{side}_{i} {node} b1{side} {small}" for i in range(8)]
        lines += [f"xc2{side}_{i} b2{side} {node} {small}" for i in range(16)]
    lines += [f"cwyp yp vss {parasitic}", f"cwyn yn vss {parasitic}", ".ends adder"]
    return "\n".join(lines) + "\n"


class CapacitorTest(unittest.TestCase):
    def test_ratios(self):
        caps = model_params.capacitors(netlist())
        self.assertAlmostEqual(caps["cs1"] / caps["ci1"], 0.25, places=9)
        self.assertAlmostEqual(caps["cs2"] / caps["ci2"], 0.25, places=9)
        self.assertAlmostEqual(caps["c1"] / caps["cu"], 8.0, places=9)
        self.assertAlmostEqual(caps["c2"] / caps["cu"], 16.0, places=9)
        self.assertAlmostEqual(caps["cs1"], 1.0e-12, delta=0.01e-12)
        self.assertAlmostEqual(caps["csum_parasitic"], 10e-15)
        self.assertAlmostEqual(caps["vg1_parasitic"], 5e-15)

    def test_a_slip_in_ci2_moves_k2(self):
        caps = model_params.capacitors(netlist(ci2_units=8))
        self.assertAlmostEqual(caps["cs2"] / caps["ci2"], 0.125, places=9)

    def test_missing_cell_or_capacitor_fails(self):
        with self.assertRaises(model_params.ModelError):
            model_params.capacitors(netlist().replace(".subckt sc2", ".subckt sc3"))
        with self.assertRaises(model_params.ModelError):
            model_params.capacitors(netlist(ci2_units=0))
        with self.assertRaises(model_params.ModelError):
            model_params.capacitors(netlist(parasitic="ten"))


class FigureTest(unittest.TestCase):
    def test_last_value_is_read(self):
        text = "gain_db_0 = 60\ngain_db = 61.5\nswing_mv = 120\ngain_db = 62.5\n"
        self.assertEqual(model_params.figures(text, ["gain_db", "swing_mv"], "log"),
                         {"gain_db": 62.5, "swing_mv": 120.0})

    def test_missing_or_garbled_figure_fails(self):
        for text in ("gain_db = 61\n", "gain_db = 61\nswing_mv = nan\n", "gain_db = 61\nswing_mv = failed\n"):
            with self.assertRaises(model_params.ModelError):
                model_params.figures(text, ["gain_db", "swing_mv"], "log")

    def test_fall_exponent(self):
        # A0 = 1000, half at 100 mV, 100 at 200 mV: 1 + 2^n = 10
        self.assertAlmostEqual(model_params.fall_exponent(60.0, 100.0, 200.0, 100.0), math.log(9) / math.log(2))
        with self.assertRaises(model_params.ModelError):
            model_params.fall_exponent(60.0, 200.0, 100.0, 100.0)

    def test_spice_numbers(self):
        self.assertAlmostEqual(model_params.spice_number("10f") / 10e-15, 1.0, places=12)
        self.assertAlmostEqual(model_params.spice_number("1.5meg") / 1.5e6, 1.0, places=12)
        self.assertAlmostEqual(model_params.spice_number("2e-12") / 2e-12, 1.0, places=12)
        with self.assertRaises(model_params.ModelError):
            model_params.spice_number("ten")


class ModelRunTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_dc_means_have_the_input_sign(self):
        for din in (-0.5, 0.25):
            bits = model_params.run_dc({}, din, self.folder)
            self.assertEqual(len(bits), model_params.LAST)
            self.assertAlmostEqual(model_params.weighted_mean(bits), din, delta=0.01)

    def test_weighted_mean_weights(self):
        bits = np.zeros(model_params.LAST, dtype=int)
        bits[model_params.FIRST - 1:model_params.FIRST - 1 + 100] = 1
        self.assertAlmostEqual(model_params.weighted_mean(bits), 0.0, places=12)
        bits[model_params.FIRST - 1 + 100] = 1
        self.assertGreater(model_params.weighted_mean(bits), 0.0)
        with self.assertRaises(model_params.ModelError):
            model_params.weighted_mean(bits[:100])

    def test_clipping_is_counted(self):
        _, states = model_params.run_model({"ota1_clip_v": 0.05}, self.folder, name="clip", din=0.5, cycles=300)
        self.assertGreater(states["clips1"], 0)
        self.assertAlmostEqual(states["x1_peak"], 0.1, places=6)

    def test_garbled_bits_fail(self):
        path = os.path.join(self.folder, "bits.txt")
        with open(path, "w") as handle:
            handle.write("0\n1\nx\n1\nclips1 = 0\nclips2 = 0\nx1_peak = 0\nx2_peak = 0\n")
        with self.assertRaises(model_params.ModelError):
            model_params.read_bits(path, 4)
        with self.assertRaises(model_params.ModelError):
            model_params.read_bits(path, 2)


if __name__ == "__main__":
    unittest.main()
