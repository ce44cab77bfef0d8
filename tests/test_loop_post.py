import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

import synth

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop_post  # noqa: E402

NCRST = 4


def run_post(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loop_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)


def figures(stdout):
    return dict((k.strip(), float(v)) for k, v in (line.split("=") for line in stdout.splitlines()))


class LoopPostTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "loopwave.txt")

    def analyse(self, **case):
        cycles = case.pop("cycles", 48)
        case.setdefault("u_of_t", synth.ramp(n0=6, n1=46))
        _, w = synth.loop_case(cycles=cycles, ncrst=NCRST, **case)
        synth.write_loopwave(self.path, w, ncrst=NCRST)
        return loop_post.analyse(loop_post.read_wave(self.path))

    def replace_word(self, row, column, word):
        with open(self.path) as f:
            lines = f.read().splitlines()
        words = lines[row].split()
        words[column] = word
        lines[row] = " ".join(words)
        with open(self.path, "w") as f:
            f.write("\n".join(lines) + "\n")

    def refused(self, message):
        result = run_post(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertNotIn("k1_err_pct", result.stdout)

    # known answers

    def test_known_coefficients(self):
        wu = 0.037
        _, w = synth.loop_case(cycles=48, ncrst=NCRST, u_of_t=synth.ramp(n0=6, n1=46), k1=0.2575,
                               k2=0.24, wu=wu, w1=wu * 8 * 1.02, w2=wu * 16 * 0.97, c=1.5e-3,
                               x1_alt=3e-3)
        synth.write_loopwave(self.path, w, ncrst=NCRST)
        result = run_post(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        r = figures(result.stdout)
        self.assertAlmostEqual(r["k1_err_pct"], 3.0, delta=0.05)
        self.assertAlmostEqual(r["k2_err_pct"], 4.0, delta=0.05)
        self.assertAlmostEqual(r["w1_err_pct"], 2.0, delta=0.05)
        self.assertAlmostEqual(r["w2_err_pct"], 3.0, delta=0.05)
        self.assertAlmostEqual(r["k1"], 0.2575, delta=2e-4)
        self.assertAlmostEqual(r["k2"], 0.24, delta=2e-4)
        self.assertAlmostEqual(r["wu"], wu, delta=wu * 1e-3)
        self.assertAlmostEqual(r["x1_fs2_mv"], 3.0, delta=0.05)
        self.assertAlmostEqual(r["c_mv"], 1.5, delta=0.05)
        self.assertEqual(r["decision_errors"], 0)
        self.assertEqual(r["first_cycle"], NCRST + 3)
        self.assertEqual(r["last_cycle"], 47)

    def test_errors_are_magnitudes(self):
        r = self.analyse(k1=0.2425, k2=0.26, w1=0.04 * 8 * 0.98, w2=0.04 * 16 * 1.03)
        self.assertAlmostEqual(r["k1_err_pct"], 3.0, delta=0.05)
        self.assertAlmostEqual(r["k2_err_pct"], 4.0, delta=0.05)
        self.assertAlmostEqual(r["w1_err_pct"], 2.0, delta=0.05)
        self.assertAlmostEqual(r["w2_err_pct"], 3.0, delta=0.05)

    def test_c2_open(self):
        r = self.analyse(w2=0.0)
        self.assertAlmostEqual(r["w2_err_pct"], 100.0, delta=0.1)
        self.assertAlmostEqual(r["w1_err_pct"], 0.0, delta=0.05)

    def test_c2_on_x1(self):
        r = self.analyse(w1=0.04 * 24, w2=0.0)
        self.assertAlmostEqual(r["w1_err_pct"], 200.0, delta=0.2)
        self.assertAlmostEqual(r["w2_err_pct"], 100.0, delta=0.1)

    def test_weights_swapped(self):
        r = self.analyse(w1=0.04 * 16, w2=0.04 * 8)
        self.assertAlmostEqual(r["w1_err_pct"], 100.0, delta=0.1)
        self.assertAlmostEqual(r["w2_err_pct"], 50.0, delta=0.1)

    # decisions

    def test_wrong_bits_counted(self):
        loop, _ = synth.loop_case(cycles=48, ncrst=NCRST, u_of_t=synth.ramp(n0=6, n1=46))
        clear = [n for n in range(7, 48) if abs(loop["y"][n]) > 5e-3]
        flips = (clear[0], clear[len(clear) // 2], clear[-1])
        r = self.analyse(flips=flips)
        self.assertEqual(r["decision_errors"], 3)
        self.assertEqual(r["decisions_judged"] + r["decisions_in_band"], 41)

    def test_band(self):
        loop, _ = synth.loop_case(cycles=48, ncrst=NCRST, u_of_t=synth.ramp(n0=6, n1=46))
        t_dec = loop["t_dec"]
        n, m = 20, 30
        span = lambda k, value: (t_dec[k] - 2e-9, t_dec[k] + 2e-9, value)  # noqa: E731
        inside = -0.5e-3 if loop["bit"][n] else 0.5e-3
        outside = -1.5e-3 if loop["bit"][m] else 1.5e-3
        r = self.analyse(y_override=[span(n, inside), span(m, outside)])
        self.assertEqual(r["decisions_in_band"], 1)
        self.assertEqual(r["decision_errors"], 1)

    def test_y_read_at_the_comparator_clock(self):
        loop, _ = synth.loop_case(cycles=48, ncrst=NCRST, u_of_t=synth.ramp(n0=6, n1=46))
        t_dec = loop["t_dec"]
        spans = []
        for k in range(7, 48):
            wrong = -0.1 if loop["bit"][k] else 0.1
            spans.append((t_dec[k] - 8e-9, t_dec[k] - 2e-9, wrong))    # the switches' kick before it
            spans.append((t_dec[k] + 1e-9, t_dec[k] + 150e-9, wrong))  # the comparator's own kickback
        r = self.analyse(y_override=spans)
        self.assertEqual(r["decision_errors"], 0)
        self.assertEqual(r["decisions_in_band"], 0)

    def test_undecided_bit(self):
        r = self.analyse(bs_level={15: 0.55, 25: 0.7})
        self.assertEqual(r["decision_errors"], 2)

    # refusals

    def test_constant_input_refused(self):
        _, w = synth.loop_case(cycles=48, ncrst=NCRST, u_of_t=synth.ramp(0.3, 0.3, n0=6, n1=46))
        synth.write_loopwave(self.path, w, ncrst=NCRST)
        self.refused("condition number")

    def test_missing_file(self):
        self.refused("cannot read")

    def test_wrong_header(self):
        _, w = synth.loop_case(cycles=48, ncrst=NCRST)
        names = ["time", "u", "x2", "x1", "y", "v(bs)", "v(xdut.cmpclk)", "v(vdd)", "v(nfclk)",
                 "v(ndac)", "v(nrst)"]
        synth.write_loopwave(self.path, w, ncrst=NCRST, names=names)
        self.refused("header")

    def test_short_row(self):
        _, w = synth.loop_case(cycles=48, ncrst=NCRST)
        synth.write_loopwave(self.path, w, ncrst=NCRST)
        with open(self.path, "a") as f:
            f.write("1.9e-05 0.1 0.2\n")
        self.refused("columns")

    def test_not_a_number(self):
        _, w = synth.loop_case(cycles=48, ncrst=NCRST)
        synth.write_loopwave(self.path, w, ncrst=NCRST)
        self.replace_word(500, 3, "nan")
        self.refused("not finite")

    def test_text_in_data(self):
        _, w = synth.loop_case(cycles=48, ncrst=NCRST)
        synth.write_loopwave(self.path, w, ncrst=NCRST)
        self.replace_word(700, 2, "0.1.2")
        self.refused("could not convert")

    def test_truncated_run(self):
        _, w = synth.loop_case(cycles=48, ncrst=NCRST)
        synth.write_loopwave(self.path, w, ncrst=NCRST, drop_rows=400 * 30)
        self.refused("too few")

    def test_missing_comparator_edge(self):
        _, w = synth.loop_case(cycles=48, ncrst=NCRST)
        t = w["time"]
        w["cmpclk"] = np.where((t > 30.5 * synth.T) & (t < 31 * synth.T), 0.0, w["cmpclk"])
        synth.write_loopwave(self.path, w, ncrst=NCRST)
        self.refused("cycle 30: 0 comparator clock edges")

    def test_time_not_increasing(self):
        _, w = synth.loop_case(cycles=48, ncrst=NCRST)
        w["time"][1000] = w["time"][999]
        synth.write_loopwave(self.path, w, ncrst=NCRST)
        self.refused("time does not increase")


if __name__ == "__main__":
    unittest.main()
