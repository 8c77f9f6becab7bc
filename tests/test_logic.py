import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


class CountTest(unittest.TestCase):
    def test_count_on_its_own_line(self):
        self.assertEqual(logic.count("case rst_n low: passed\nfailures = 3\n", "failures"), 3)

    def test_missing_line_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "printed 0 times"):
            logic.count("case rst_n low: passed\n", "failures")

    def test_garbled_line_fails(self):
        for text in ("failures = x\n", "failures = -1\n", "failures = 2.5\n", "failures: 0\n", "failures = 0 of 9\n"):
            with self.subTest(text=text), self.assertRaisesRegex(logic.BenchError, "can't read"):
                logic.count(text, "failures")

    def test_repeated_line_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "printed 2 times"):
            logic.count("unknown_outputs = 0\nunknown_outputs = 4\n", "unknown_outputs")


if __name__ == "__main__":
    unittest.main()
