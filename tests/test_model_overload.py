import math
import os
import sys
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

PARAMS = {"ota1_swing_v": 0.125, "ota2_swing_v": 0.25}


def states_by_step(x1, x2=lambda step: 0.1, clips=lambda step: 0):
    """A fake record: the states at a tone of amplitude tone_fs, from functions of its dBFS step."""
    def record(_model, _workdir, _name, _cycles, tone_fs, tone_hz):
        step = round(20 * math.log10(tone_fs) * 2) / 2
        return None, {"x1_peak": x1(step), "x2_peak": x2(step), "clips1": clips(step), "clips2": 0}
    return record


class OverloadTest(unittest.TestCase):
    def run_with(self, record):
        with mock.patch.object(model, "record", record):
            return model.overload_dbfs(PARAMS, "unused")

    def test_x1_past_its_half_gain_swing(self):
        # twice 0.125 V: 0.26 V at -3 dBFS passes, 0.24 V below it does not
        largest, step, states = self.run_with(states_by_step(lambda s: 0.26 if s >= -3 else 0.24))
        self.assertEqual((largest, step), (-3.5, -3.0))
        self.assertAlmostEqual(states["x1_peak"], 0.26)

    def test_x2_judged_on_its_own_swing(self):
        # 0.45 V is past OTA1's swing but within OTA2's 0.5 V; x2 passes 0.5 V from -1 dBFS
        largest, step, _ = self.run_with(states_by_step(lambda s: 0.2, x2=lambda s: 0.51 if s >= -1 else 0.45))
        self.assertEqual((largest, step), (-1.5, -1.0))

    def test_clip_counts(self):
        largest, step, _ = self.run_with(states_by_step(lambda s: 0.1, clips=lambda s: 1 if s >= -2 else 0))
        self.assertEqual((largest, step), (-2.5, -2.0))

    def test_past_at_the_lowest_step(self):
        largest, step, _ = self.run_with(states_by_step(lambda s: 0.3))
        self.assertEqual((largest, step), (model.OVERLOAD_STEPS[0] - 0.5, model.OVERLOAD_STEPS[0]))

    def test_never_past(self):
        self.assertEqual(self.run_with(states_by_step(lambda s: 0.1)), (0.0, None, None))

    def test_missing_swing_fails(self):
        with self.assertRaises(KeyError):
            with mock.patch.object(model, "record", states_by_step(lambda s: 0.1)):
                model.overload_dbfs({"ota1_swing_v": 0.125}, "unused")


if __name__ == "__main__":
    unittest.main()
