import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ota1_boost  # noqa: E402
from ota1_boost import BoostError  # noqa: E402

PORTS = "inp inn outp outn cmg vbp vbpc ch chb chx chxb vdd vss"

SCHEMATIC = f"""* a schematic-like ota1
.subckt ota1 {PORTS}
xmc1 on gb1 f1 vss sg13_lv_nmos w=30u l=0.5u ng=2 ; cascode
xmc2 op gb2 f2 vss sg13_lv_nmos w=30u
+ l=0.5u ng=2
xmb1 gb1 f1 vss vss sg13_lv_nmos w=3u l=1u
xmb2 gb2 f2 vss vss sg13_lv_nmos w=3u l=1u
xml1 gb1 vbp vdd vdd sg13_lv_pmos w=2.5u l=2u ; 2.5 uA
xml2 gb2 vbp vdd vdd sg13_lv_pmos w=2.5u l=2u
xsw inp f1 ch vss swn w=4u l=0.3u
.ends ota1
"""


def extracted(second_gate="gb1", second_width="15u", extra=""):
    """A flat, renumbered ota1 as Magic writes it: one instance a finger, wiring capacitors."""
    return f"""* ota1, extracted
.subckt ota1 {PORTS}
X0 on gb1 f1 vss sg13_lv_nmos ad=5.1p w=15u l=0.5u pre_layout=0
X1 f1 {second_gate} on vss sg13_lv_nmos w={second_width} l=0.5u
X2 op gb2 f2 vss sg13_lv_nmos w=15u l=0.5u
X3 op gb2 f2 vss sg13_lv_nmos w=15u l=0.5u
X4 gb1 f1 vss vss sg13_lv_nmos w=3u l=1u
X5 gb2 f2 vss vss sg13_lv_nmos w=3u l=1u
X6 gb1 vbp vdd vdd sg13_lv_pmos w=2.5u l=2u
X7 gb2 vbp vdd vdd sg13_lv_pmos w=2.5u l=2u
Cw0 gb1 vss 9.3e-15
Cw1 f1 gb1 2.5e-15
Cw2 gb1 gb2 4e-15
{extra}.ends ota1
"""


def lines_of(text):
    return [line.split() for line in text.strip().split("\n")]


class CutTest(unittest.TestCase):
    def test_extracted_cut(self):
        text, moved = ota1_boost.checked_cut(extracted(), SCHEMATIC)
        self.assertEqual(moved, {"gb1": (2, 30.0), "gb2": (2, 30.0)})
        rows = {words[0]: words for words in lines_of(text)}
        self.assertEqual(rows[".subckt"][-4:], ["gb1", "gb1g", "gb2", "gb2g"])
        self.assertEqual(rows[".subckt"][1], "ota1_boost_cut")
        # the cascode fingers' gates move, whichever end Magic calls the drain
        self.assertEqual(rows["X0"][1:5], ["on", "gb1g", "f1", "vss"])
        self.assertEqual(rows["X1"][1:5], ["f1", "gb1g", "on", "vss"])
        self.assertEqual(rows["X3"][2], "gb2g")
        # the booster, its load and the wiring stay on the net
        self.assertEqual(rows["X4"][1:3], ["gb1", "f1"])
        self.assertEqual(rows["X6"][1:3], ["gb1", "vbp"])
        self.assertEqual(rows["Cw0"][1:3], ["gb1", "vss"])
        self.assertEqual(rows["Cw2"][1:3], ["gb1", "gb2"])
        self.assertEqual(sum(words.count("gb1g") for words in lines_of(text)), 3)

    def test_parameters_of_the_cell_stay(self):
        text, _ = ota1_boost.cut(extracted().replace(f"ota1 {PORTS}", f"ota1 {PORTS} wb=3u"))
        self.assertEqual(text.split("\n")[0].split()[-5:], ["gb1", "gb1g", "gb2", "gb2g", "wb=3u"])

    def test_schematic_cut(self):
        text, moved = ota1_boost.checked_cut(SCHEMATIC, SCHEMATIC)
        self.assertEqual(moved, {"gb1": (2, 30.0), "gb2": (2, 30.0)})
        rows = {words[0]: words for words in lines_of(text)}
        self.assertEqual(rows["xmc1"][2], "gb1g")
        self.assertEqual(rows["xmc2"][2], "gb2g")
        self.assertEqual(rows["xmb1"][1], "gb1")

    def test_the_project_schematic(self):
        with open(ota1_boost.SCHEMATIC) as handle:
            _, moved = ota1_boost.cut(handle.read())
        self.assertEqual(moved, {"gb1": (2, 30.0), "gb2": (2, 30.0)})

    def test_missing_net_fails(self):
        no_gb2 = extracted().replace("gb2", "gbx")
        with self.assertRaisesRegex(BoostError, "gb2"):
            ota1_boost.checked_cut(no_gb2, SCHEMATIC)
        with self.assertRaisesRegex(BoostError, "subcircuits ota1"):
            ota1_boost.checked_cut(extracted().replace(".subckt ota1", ".subckt ota2"), SCHEMATIC)

    def test_wrong_count_or_width_fails(self):
        # one finger's gate elsewhere: 1 of 2 gates moved
        with self.assertRaisesRegex(BoostError, "moved 1 gates"):
            ota1_boost.checked_cut(extracted(second_gate="cmg"), SCHEMATIC)
        with self.assertRaisesRegex(BoostError, "moved 2 gates of 45"):
            ota1_boost.checked_cut(extracted(second_width="30u"), SCHEMATIC)
        three = extracted(extra="X8 on gb1 f1 vss sg13_lv_nmos w=15u l=0.5u\n")
        with self.assertRaisesRegex(BoostError, "moved 3 gates"):
            ota1_boost.checked_cut(three, SCHEMATIC)

    def test_a_gate_that_is_no_cascode_fails(self):
        for extra in ("X8 op gb1 f1 vss sg13_lv_nmos w=1u l=1u\n", "X8 on gb1 f1 vdd sg13_lv_pmos w=1u l=1u\n"):
            with self.assertRaisesRegex(BoostError, "not a folding cascode"):
                ota1_boost.cut(extracted(extra=extra))

    def test_unknown_element_on_the_net_fails(self):
        with self.assertRaisesRegex(BoostError, "neither a MOS nor a capacitor"):
            ota1_boost.cut(extracted(extra="xs gb1 vss ch vss swn w=1u l=1u\n"))
        with self.assertRaisesRegex(BoostError, "neither a MOS nor a capacitor"):
            ota1_boost.cut(extracted(extra="R0 gb1 gb1__1 10\n"))

    def test_undriven_net_or_taken_port_fails(self):
        with self.assertRaisesRegex(BoostError, "drives gb1"):
            ota1_boost.cut(extracted().replace("X4 gb1", "X4 nb").replace("X6 gb1", "X6 nb"))
        with self.assertRaisesRegex(BoostError, "gb1 is a port"):
            ota1_boost.cut(extracted().replace(f"ota1 {PORTS}", f"ota1 {PORTS} gb1"))
        with self.assertRaisesRegex(BoostError, "already has a net gb1g"):
            ota1_boost.cut(extracted(extra="Cw9 gb1g vss 1e-15\n"))


def two_pole(freq, dc, p1, p2):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def exact(dc, p1, p2):
    """UGF (Hz) and phase margin (deg) of dc / ((1 + jf/p1)(1 + jf/p2)), by bisection on |T| = 1."""
    lo, hi = p1, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if dc / math.hypot(1, mid / p1) / math.hypot(1, mid / p2) > 1:
            lo = mid
        else:
            hi = mid
    return lo, 180 - math.degrees(math.atan(lo / p1) + math.atan(lo / p2))


FREQ = np.logspace(1, 10, 361)


class LoopTest(unittest.TestCase):
    def test_two_pole_loop(self):
        for dc, p1, p2 in ((25.0, 3e6, 200e6), (1000.0, 1e3, 1e7), (25.0, 3e6, 20e6)):
            found = ota1_boost.loop_figures(FREQ, two_pole(FREQ, dc, p1, p2), "test")
            ugf, pm = exact(dc, p1, p2)
            self.assertAlmostEqual(found["gain_db"], 20 * math.log10(dc), delta=0.01)
            self.assertAlmostEqual(found["ugf_mhz"], ugf / 1e6, delta=2e-3 * ugf / 1e6)
            self.assertAlmostEqual(found["pm_deg"], pm, delta=0.1)

    def test_twice_the_gain_moves_the_figures(self):
        one = ota1_boost.loop_figures(FREQ, two_pole(FREQ, 25.0, 3e6, 200e6), "test")
        two = ota1_boost.loop_figures(FREQ, two_pole(FREQ, 50.0, 3e6, 200e6), "test")
        self.assertAlmostEqual(two["gain_db"] - one["gain_db"], 6.02, delta=0.01)
        self.assertLess(two["pm_deg"], one["pm_deg"] - 5)

    def test_a_margin_past_180_degrees_of_phase(self):
        s = 2j * np.pi * FREQ
        t = 100 / (1 + s / (2 * np.pi * 1e6)) ** 3
        found = ota1_boost.loop_figures(FREQ, t, "test")
        ugf = 1e6 * math.sqrt(100 ** (2 / 3) - 1)
        self.assertAlmostEqual(found["pm_deg"], 180 - 3 * math.degrees(math.atan(ugf / 1e6)), delta=0.2)
        self.assertLess(found["pm_deg"], 0)

    def test_positive_feedback_fails(self):
        with self.assertRaisesRegex(BoostError, "not negative feedback"):
            ota1_boost.loop_figures(FREQ, -two_pole(FREQ, 25.0, 3e6, 200e6), "test")

    def test_no_single_crossing_fails(self):
        with self.assertRaisesRegex(BoostError, "under 1"):
            ota1_boost.loop_figures(FREQ, two_pole(FREQ, 0.5, 3e6, 200e6), "test")
        with self.assertRaisesRegex(BoostError, "still"):
            ota1_boost.loop_figures(FREQ, two_pole(FREQ, 1e6, 3e6, 200e6), "test")
        # a dip under 1 between about 1 and 100 kHz and back: three crossings
        mag_db = np.interp(np.log10(FREQ), [1, 4, 6, 10], [20, -10, 10, -40])
        t = 10 ** (mag_db / 20) * np.exp(-1j * np.pi / 4)
        with self.assertRaisesRegex(BoostError, "crosses 1 3 times"):
            ota1_boost.loop_figures(FREQ, t, "test")

    def test_smallest_margin_either_order(self):
        a, b = {"pm_deg": 70.0, "gain_db": 28.0}, {"pm_deg": 52.0, "gain_db": 20.0}
        self.assertEqual(ota1_boost.smallest({"a": a, "b": b}), "b")
        self.assertEqual(ota1_boost.smallest({"b": b, "a": a}), "b")
        with self.assertRaises(BoostError):
            ota1_boost.smallest({})


class ResponseFileTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def write(self, text):
        path = os.path.join(self.folder, "t.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_round_trip(self):
        t = two_pole(FREQ, 25.0, 3e6, 200e6)
        path = self.write("".join(f" {f:.10e}  {v.real:.10e}  {v.imag:.10e} \n" for f, v in zip(FREQ, t)))
        freq, back = ota1_boost.read_response(path)
        self.assertTrue(np.allclose(freq, FREQ) and np.allclose(back, t))

    def test_missing_or_garbled_file_fails(self):
        with self.assertRaisesRegex(BoostError, "not written"):
            ota1_boost.read_response(os.path.join(self.folder, "none.txt"))
        rows = [f"{f:.6e} 1.0 0.0\n" for f in FREQ[:20]]
        with self.assertRaisesRegex(BoostError, "three numbers"):
            ota1_boost.read_response(self.write("".join(rows[:5] + ["1e6 nan? 0\n"] + rows[5:])))
        with self.assertRaisesRegex(BoostError, "not a table"):
            ota1_boost.read_response(self.write("".join(f"{f:.6e} 1.0\n" for f in FREQ[:20])))
        with self.assertRaisesRegex(BoostError, "do not rise"):
            ota1_boost.read_response(self.write("".join(rows[::-1])))
        with self.assertRaisesRegex(BoostError, "non-finite"):
            ota1_boost.read_response(self.write("".join(rows[:15] + ["1e7 nan 0\n"])))


if __name__ == "__main__":
    unittest.main()
