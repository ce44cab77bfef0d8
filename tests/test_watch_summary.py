import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "perf", "watch_summary.py")
T = 1 / 2.56e6


class WatchSummaryTest(unittest.TestCase):
    def run_on(self, text):
        path = os.path.join(tempfile.mkdtemp(), "newton_watch.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)

    def test_counts_by_nanosecond_of_the_cycle(self):
        rows = [(3 * T + 10.2e-9, 4, 0), (7 * T + 10.4e-9, 2, 0), (8 * T + 209.6e-9, 1, 3)]
        text = "# header\n" + "".join(f"{t:.12e} {w} {n}\n" for t, w, n in rows) + "# attempts 500\n"
        result = self.run_on(text)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("3 of 500 time points attempted had a wild iterate, 1 a NaN", result.stdout)
        self.assertIn("10: 2, 210: 1", result.stdout)

    def test_unfinished_run_fails(self):
        result = self.run_on("# header\n1e-8 3 0\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no closing count", result.stderr)


if __name__ == "__main__":
    unittest.main()
