import cmath
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import measure  # noqa: E402
import sequence  # noqa: E402


def wrdata(path, scale, *vectors):
    path.write_text("".join(" ".join(f"{value:.12e}" for value in (x, *row)) + "\n" for x, *row in zip(scale, *vectors)))


class ParameterTest(unittest.TestCase):
    def test_integrator(self):
        # unity at 120 kHz, 0.01 rad of lag at 100 kHz
        gain = 1j * 1.2 * cmath.exp(-0.01j)
        unity, delay = model.integrator(gain, 100e3, "test")
        self.assertAlmostEqual(unity, 120e3, delta=1e-6)
        self.assertAlmostEqual(delay, 0.01 / (2 * math.pi * 100e3), delta=1e-15)
        with self.assertRaises(sequence.BenchError):
            model.integrator(-gain, 100e3, "test")

    def test_weight(self):
        magnitude, lag = model.weight(-2 * cmath.exp(-0.02j), -1, "test")
        self.assertAlmostEqual(magnitude, 2, places=12)
        self.assertAlmostEqual(lag, 0.02, places=12)
        self.assertAlmostEqual(model.weight(0.1 * cmath.exp(0.03j), 1, "test")[1], -0.03, places=12)
        with self.assertRaises(sequence.BenchError):
            model.weight(-2, 1, "test")

    def test_distortion(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cell.txt"
            drive = np.linspace(-0.5, 0.5, 101)
            wrdata(path, drive, 13e-6 * (drive + 0.03 * drive ** 2 - 0.2 * drive ** 3))
            k2, k3 = model.distortion(str(path))
            self.assertAlmostEqual(k2, 0.03, delta=1e-9)
            self.assertAlmostEqual(k3, -0.2, delta=1e-9)
            wrdata(path, drive, -13e-6 * drive)
            with self.assertRaises(measure.MeasureError):
                model.distortion(str(path))
            path.write_text("0 1\n1 x\n")
            with self.assertRaises(measure.MeasureError):
                model.distortion(str(path))
            with self.assertRaises(measure.MeasureError):
                model.distortion(str(Path(folder) / "missing.txt"))

    def test_startup(self):
        time = np.linspace(0, 20e-6, 2001)
        enable = np.where(time > 1e-6, 3.3, 0.0)
        vcm = np.full_like(time, 0.6)
        settled = np.where(time > 4e-6, 0.6, 0.0)
        late = np.where(time > 6e-6, 0.6, 3.3)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "start.txt"
            wrdata(path, time, enable, settled, settled, late, late, settled + 0.05, settled - 0.05, vcm)
            self.assertAlmostEqual(model.startup(str(path)), 6e-6 - 1.005e-6, delta=2e-8)
            wrdata(path, time, enable, settled, settled, late, late, settled + 0.1, settled + 0.1, vcm)
            with self.assertRaises(measure.MeasureError):
                model.startup(str(path))
            wrdata(path, time, np.zeros_like(time), settled, settled, late, late, settled, settled, vcm)
            with self.assertRaises(measure.MeasureError):
                model.startup(str(path))
            # bias off, so VCM and every output sit at 0 V
            zero = np.zeros_like(time)
            wrdata(path, time, enable, zero, zero, zero, zero, zero, zero, zero)
            with self.assertRaises(measure.MeasureError):
                model.startup(str(path))

    def test_block_nodesets(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "filter_op.txt"
            lines = [f"xdut.xcore.xband.node{index} = 0.{index:03d}" for index in range(120)]
            lines += ["xdut.xcore.vcm = 6.0e-01", "xdut.xcore.run_on = 3.3", "m.xdut.xcore.xband.x0.msky130_fd_pr__pfet_g5v0d10v5#body = 1.9",
                      "xdut.xcore.xsummer.vgp = 5.9e-01"]
            path.write_text("\n".join(lines) + "\n")
            found = model.block_nodesets(path)
            self.assertEqual(len(found), 122)
            self.assertIn(".nodeset v(xband.node7)=0.007", found)
            self.assertIn(".nodeset v(vcm)=6.0e-01", found)
            self.assertIn(".nodeset v(xsummer.vgp)=5.9e-01", found)
            path.write_text("\n".join(lines[:50]) + "\n")
            with self.assertRaises(sequence.BenchError):
                model.block_nodesets(path)
            with self.assertRaises(sequence.BenchError):
                model.block_nodesets(Path(folder) / "missing.txt")


if __name__ == "__main__":
    unittest.main()
