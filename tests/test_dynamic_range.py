import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import dynamic_range  # noqa: E402


class CrossingTest(unittest.TestCase):
    def test_power_law_gives_its_exact_level(self):
        # thd rising as the square of the level reaches 1 % at exactly 2.0
        levels = [1.0, 1.5, 2.5, 3.0]
        ratios = [0.0025 * level ** 2 for level in levels]
        self.assertAlmostEqual(dynamic_range.crossing(levels, ratios), 2.0, places=9)

    def test_first_crossing_is_taken(self):
        levels = [1.0, 2.0, 4.0, 8.0]
        ratios = [0.001, 0.02, 0.005, 0.04]
        found = dynamic_range.crossing(levels, ratios)
        self.assertLess(found, 2.0)
        self.assertGreater(found, 1.0)

    def test_no_crossing_gives_none(self):
        self.assertIsNone(dynamic_range.crossing([1.0, 2.0], [0.001, 0.002]))

    def test_already_above_at_the_bottom_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "already"):
            dynamic_range.crossing([1.0, 2.0], [0.02, 0.03])

    def test_garbled_inputs_fail(self):
        for levels, ratios in (([1.0], [0.001]), ([1.0, 2.0], [0.001]), ([2.0, 1.0], [0.001, 0.02]),
                               ([1.0, math.nan], [0.001, 0.02]), ([1.0, 2.0], [0.0, 0.02])):
            with self.subTest(levels=levels, ratios=ratios), self.assertRaises(measure.MeasureError):
                dynamic_range.crossing(levels, ratios)


if __name__ == "__main__":
    unittest.main()
