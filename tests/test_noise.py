import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure.py"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

NETLIST = """.subckt cell a b x y vt vb vss
xm1 a vt x vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=14
xm2 b vb
+ y vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=14
.ends
.subckt core in out
xcell in out n1 n2 vtune_i vb_i 0 cell
xamplifier out vbias n3 0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends
.subckt filter in out
xcore in out core
.ends
xdut in out filter
* a replica on the same gate nets, outside the filter
xreplica p q r s xdut.xcore.vtune_i xdut.xcore.vb_i 0 cell
"""

DEVICE = "onoise_total.m.{}.msky130_fd_pr__{}fet_g5v0d10v5 = {}\n"


def parts(total=5e-6, first=3e-6, second=0.0, amplifier="4e-6"):
    return (f"onoise_total = {total}\n" + DEVICE.format("xdut.xcore.xcell.xm1", "n", first)
            + DEVICE.format("xdut.xcore.xcell.xm1", "n", first).replace(" = ", ".id = ")
            + DEVICE.format("xdut.xcore.xcell.xm2", "n", second) + DEVICE.format("xdut.xcore.xamplifier", "p", amplifier))


class NoiseTest(unittest.TestCase):
    def corrected(self, text, ratio=0.5):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "parts.txt").write_text(text)
            (Path(folder) / "netlist.spice").write_text(NETLIST)
            return measure.corrected_noise(str(Path(folder) / "parts.txt"), [str(Path(folder) / "netlist.spice")], ratio)

    def test_cells_by_their_gates(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "netlist.spice").write_text(NETLIST)
            found = measure.tuned_devices([str(Path(folder) / "netlist.spice")])
        self.assertEqual(found, {"xdut.xcore.xcell.xm1", "xdut.xcore.xcell.xm2", "xreplica.xm1", "xreplica.xm2"})

    def test_known_correction(self):
        # 25 of total power, 9 of it the cells', read at half their true power
        corrected, share, count = self.corrected(parts())
        self.assertAlmostEqual(corrected, math.sqrt(25e-12 + 9e-12), delta=1e-9)
        self.assertAlmostEqual(share, 0.36, places=9)
        self.assertEqual(count, 2)
        self.assertAlmostEqual(self.corrected(parts(), ratio=2)[0], math.sqrt(25e-12 - 4.5e-12), delta=1e-9)

    def test_nan_outside_the_cells(self):
        corrected, share, _ = self.corrected(parts(total=3e-6, amplifier="-nan"))
        self.assertAlmostEqual(corrected, math.sqrt(18e-12), delta=1e-9)
        self.assertAlmostEqual(share, 1.0, places=9)

    def test_broken_inputs(self):
        cases = {
            "no total": parts().split("\n", 1)[1],
            "garbled total": parts().replace("onoise_total = 5e-06", "onoise_total = five"),
            "nan total": parts().replace("onoise_total = 5e-06", "onoise_total = nan"),
            "cell missing": parts().replace(DEVICE.format("xdut.xcore.xcell.xm2", "n", 0.0), ""),
            "cell nan": parts(second="-nan"),
            "negative": parts(second=-1e-6),
            "cells above the total": parts(total=1e-6),
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(measure.MeasureError):
                self.corrected(text)
        with self.assertRaises(measure.MeasureError):
            measure.corrected_noise("/nonexistent/parts.txt", [], 0.8)

    def test_ratio_window(self):
        self.assertEqual(measure.noise_ratio("cell_noise_ratio = 0.82\n"), 0.82)
        for text in ("cell_noise_ratio = -0.4\n", "cell_noise_ratio = nan\n", "cell_noise_ratio = 1.64\n", "cell_noise_ratio = 0.41\n",
                     "cell noise check: the ratio is not a number\n", "cell_noise_ratio = 0.8\ncell_noise_ratio = 0.8\n"):
            with self.subTest(text):
                self.assertIsNone(measure.noise_ratio(text))

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "parts.txt").write_text(parts())
            (folder / "netlist.spice").write_text(NETLIST)
            command = [sys.executable, str(MEASURE), "noise", str(folder / "parts.txt"), str(folder / "netlist.spice"), "--log", str(folder / "run.log")]
            (folder / "run.log").write_text("cell_noise_ratio = 0.8\n")
            done = subprocess.run(command, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn(f"vn_bp_corrected_uv = {math.sqrt(27.25e-12) * 1e6:.6g}", done.stdout)
            (folder / "run.log").write_text("cell noise check: the ratio is not a number\n")
            self.assertEqual(subprocess.run(command, capture_output=True, text=True).returncode, 1)
            (folder / "run.log").unlink()
            self.assertEqual(subprocess.run(command, capture_output=True, text=True).returncode, 1)


if __name__ == "__main__":
    unittest.main()
