import os
import subprocess
import sys
import tempfile
import unittest

import synth

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from dc_post import FIRST, LAST  # noqa: E402

CYCLES = LAST + 2
WINDOW = range(FIRST - 1, LAST)   # cycles whose bits the window reads


def constant_input(din):
    return lambda t: 0.8 * din + 0.0 * t


class DcPostTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "dcwave.txt")

    def write(self, din=0.3, with_cmpclk=True, **case):
        loop, w = synth.loop_case(cycles=CYCLES, u_of_t=constant_input(din), **case)
        synth.write_dcwave(self.path, w, with_cmpclk=with_cmpclk)
        return loop

    def run_post(self):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dc_post.py")],
                              env=dict(os.environ, SIGNOFF_DIR=self.folder), capture_output=True,
                              text=True)

    def figures(self):
        result = self.run_post()
        self.assertEqual(result.returncode, 0, result.stderr)
        return dict((k.strip(), int(v)) for k, v in (line.split("=") for line in result.stdout.splitlines()))

    def refused(self, message):
        result = self.run_post()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertNotIn("decision_errors", result.stdout)

    def test_clean_run(self):
        loop = self.write()
        r = self.figures()
        judged = sum(abs(loop["y"][n]) > 2e-3 for n in WINDOW)
        self.assertEqual(r["decisions_judged"], judged)
        self.assertGreater(judged, 150)
        self.assertEqual(r["decision_errors"], 0)

    def test_wrong_bits_counted(self):
        loop = self.write()
        clear = [n for n in WINDOW if abs(loop["y"][n]) > 5e-3]
        self.write(flips=(clear[0], clear[50], clear[-1]))
        self.assertEqual(self.figures()["decision_errors"], 3)

    def test_bits_outside_the_window_ignored(self):
        self.write(flips=(FIRST - 6, FIRST - 2, LAST))
        self.assertEqual(self.figures()["decision_errors"], 0)

    def test_y_read_at_the_decision(self):
        loop, _ = synth.loop_case(cycles=CYCLES, u_of_t=constant_input(0.3))
        t_dec = loop["t_dec"]
        spans = []
        for k in WINDOW:
            wrong = -0.05 if loop["bit"][k] else 0.05
            spans.append((t_dec[k] - 9.5e-9, t_dec[k] - 2e-9, wrong))   # ck falls + 0.5 to 8 ns
        self.write(y_override=spans)
        self.assertEqual(self.figures()["decision_errors"], 0)

    def test_y_read_before_the_kickback(self):
        # y kicked to the wrong sign from 1.2 ns after the clock starts rising: the 20 % crossing (0.8 ns)
        # reads it right, the 50 % crossing (2 ns) would read it wrong
        loop, _ = synth.loop_case(cycles=CYCLES, u_of_t=constant_input(0.3))
        spans = [(loop["t_dec"][k] + 1.2e-9, loop["t_dec"][k] + 5e-9, -0.05 if loop["bit"][k] else 0.05)
                 for k in WINDOW]
        self.write(y_override=spans, points_per_cycle=2000, cmpclk_rise_ns=4.0)
        self.assertEqual(self.figures()["decision_errors"], 0)
        late = [(loop["t_dec"][k] + 0.4e-9, loop["t_dec"][k] + 5e-9, -0.05 if loop["bit"][k] else 0.05)
                for k in WINDOW]
        self.write(y_override=late, points_per_cycle=2000, cmpclk_rise_ns=4.0)
        self.assertGreater(self.figures()["decision_errors"], 150)

    def test_undecided_bit(self):
        self.write(bs_level={100: 0.6})
        self.assertEqual(self.figures()["decision_errors"], 1)

    def test_without_comparator_clock(self):
        self.write(with_cmpclk=False)
        self.refused("no comparator clock")

    def test_missing_file(self):
        self.refused("cannot read")

    def test_garbled_line(self):
        self.write()
        with open(self.path) as f:
            lines = f.read().splitlines()
        lines[3000] = lines[3000][:40]
        with open(self.path, "w") as f:
            f.write("\n".join(lines) + "\n")
        self.refused("cannot read")

    def test_short_run(self):
        loop, w = synth.loop_case(cycles=200, u_of_t=constant_input(0.3))
        synth.write_dcwave(self.path, w)
        self.refused("before the window's last bit")


if __name__ == "__main__":
    unittest.main()
