import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

RTL = ROOT / "rtl" / "tonebiquad_ctrl.sv"
REJECTED = ({"N1": 0}, {"N2": 0}, {"N3": 0}, {"N2": 16, "N3": 17}, {"N3": -1})
ACCEPTED = ({}, {"N1": 1, "N2": 1, "N3": 1}, {"N2": 16, "N3": 16}, {"N1": 20, "N2": 4, "N3": 2})
MESSAGE = "needs N1, N2 and N3 of at least 1"


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise AssertionError(f"{name} is not on PATH")
    return path


def icarus(counts, folder):
    overrides = [f"-Ptonebiquad_ctrl.{name}={value}" for name, value in counts.items()]
    return subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "tonebiquad_ctrl", *overrides,
                           "-o", str(Path(folder) / "ctrl.vvp"), str(RTL)], capture_output=True, text=True, timeout=60)


def slang(counts):
    # the flow's read_slang arguments
    overrides = " ".join(f"-G {name}={value}" for name, value in counts.items())
    script = (f"read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top tonebiquad_ctrl "
              f"{overrides} {RTL}")
    return subprocess.run([tool("yosys"), "-m", "slang", "-p", script], capture_output=True, text=True, timeout=120)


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


class CountsTest(unittest.TestCase):
    def test_bench_counts_are_the_rtl_defaults(self):
        defaults = dict(re.findall(r"parameter int (N\d) = (\d+)", RTL.read_text()))
        counts = dict(re.findall(r"localparam int (N\d) = (\d+)", logic.COUNTS.read_text()))
        self.assertEqual(sorted(defaults), ["N1", "N2", "N3"])
        self.assertEqual(counts, defaults)


class ElaborationTest(unittest.TestCase):
    def test_icarus_rejects_wrong_counts(self):
        with tempfile.TemporaryDirectory() as folder:
            for counts in REJECTED:
                with self.subTest(counts=counts):
                    done = icarus(counts, folder)
                    self.assertNotEqual(done.returncode, 0)
                    self.assertIn(MESSAGE, done.stdout + done.stderr)
            for counts in ACCEPTED:
                with self.subTest(counts=counts):
                    done = icarus(counts, folder)
                    self.assertEqual(done.returncode, 0, done.stdout + done.stderr)

    def test_slang_rejects_wrong_counts(self):
        for counts in REJECTED:
            with self.subTest(counts=counts):
                done = slang(counts)
                self.assertNotEqual(done.returncode, 0)
                self.assertIn(MESSAGE, done.stdout + done.stderr)
        for counts in ACCEPTED:
            with self.subTest(counts=counts):
                done = slang(counts)
                self.assertEqual(done.returncode, 0, done.stdout[-2000:] + done.stderr)


if __name__ == "__main__":
    unittest.main()
