import cmath
import contextlib
import io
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

    def test_damping(self):
        band = 0.1 * cmath.exp(-0.02j)
        lines = lambda damped: (f"summer_band_re = {band.real!r}\nsummer_band_im = {band.imag!r}\n"  # noqa: E731
                                f"summer_damped_re = {damped.real!r}\nsummer_damped_im = {damped.imag!r}\n")
        self.assertAlmostEqual(model.damping(lines(band + 1.0 * cmath.exp(-0.03j))), 1.0, places=12)
        # a band-pass gain that falls as the damping cells switch in
        for damped in (band - 0.9, band * 0.5):
            with self.subTest(damped=damped), self.assertRaises(sequence.BenchError):
                model.damping(lines(damped))
        # a figure missing, garbled, not a number or printed twice
        good = lines(band + 1)
        for text in (good.replace("summer_damped_im", "summer_damped_imag"), good.replace("summer_damped_re = ", "summer_damped_re = x"),
                     lines(complex("nan+nanj")), good + "summer_damped_re = 1.1\n"):
            with self.subTest(text=text), self.assertRaises(sequence.BenchError):
                model.damping(text)

    def sweep_files(self, folder, drive, vectors):
        up, down = drive >= 0, drive <= 0
        wrdata(folder / "sweep_up.txt", drive[up], *(vector[up] for vector in vectors))
        wrdata(folder / "sweep_down.txt", -drive[down][::-1], *(vector[down][::-1] for vector in vectors))

    def outputs(self, drive, limit, low=0.05):
        """A pair about 0.6 V that follows drive until it clips at limit, its lower side falling to low as it does."""
        difference = np.clip(drive, -limit, limit)
        common = 0.6 - (0.6 - low - limit / 2) * np.abs(difference) / limit
        return common + difference / 2, common - difference / 2

    def test_cell_curve_and_limits(self):
        drive = np.linspace(-1.3, 1.3, 53)
        voltage = drive * 0.8
        current = 13e-6 * (voltage + 0.03 * voltage ** 2 - 0.2 * voltage ** 3 + 0.01 * voltage ** 4 - 0.05 * voltage ** 5)
        hp = self.outputs(-drive, 0.9)
        bp = self.outputs(drive, 1.1)
        lp = self.outputs(drive, 1.0)
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.sweep_files(folder, drive, [current, voltage, *hp, *bp, *lp])
            swept, vectors = model.sweep(folder)
            self.assertTrue(np.all(np.diff(swept) > 0))
            self.assertEqual(len(swept), 53)
            k2, k3, k4, k5 = model.cell_curve(swept, vectors)
            for found, expected in ((k2, 0.03), (k3, -0.2), (k4, 0.01), (k5, -0.05)):
                self.assertAlmostEqual(found, expected, delta=1e-9)
            found = model.limits(swept, vectors)
            self.assertEqual(list(found), ["hp"])
            self.assertAlmostEqual(found["hp"][0], 0.9, places=9)
            self.assertAlmostEqual(found["hp"][1], 0.05, places=9)
            # the lower of the two sides is the limit
            uneven = tuple(np.where(drive >= 0, high, low) for high, low in zip(self.outputs(drive, 1.2), self.outputs(drive, 0.8)))
            self.sweep_files(folder, drive, [current, voltage, *uneven, *bp, *lp])
            self.assertAlmostEqual(model.limits(*model.sweep(folder))["hp"][0], 0.8, places=9)
            # a latched point, both sides high, is left out
            latched = [np.where(np.abs(drive) > 1.15, 3.3, side) for side in self.outputs(drive, 1.1)]
            self.sweep_files(folder, drive, [current, voltage, *latched, *bp, *lp])
            self.assertAlmostEqual(model.limits(*model.sweep(folder))["hp"][0], 1.1, places=9)
            # an output whose lower side never nears VSSA has not reached its limit
            self.sweep_files(folder, drive, [current, voltage, *self.outputs(drive, 1.1, low=0.3), *bp, *lp])
            with self.assertRaises(measure.MeasureError):
                model.limits(*model.sweep(folder))
            self.sweep_files(folder, drive, [-current, voltage, *hp, *bp, *lp])
            with self.assertRaises(measure.MeasureError):
                model.cell_curve(*model.sweep(folder))
            narrow = np.linspace(-0.5, 0.5, 41)
            self.sweep_files(folder, narrow, [13e-6 * narrow, narrow, *self.outputs(narrow, 0.1), *self.outputs(narrow, 0.1),
                                              *self.outputs(narrow, 0.1)])
            with self.assertRaises(measure.MeasureError):
                model.cell_curve(*model.sweep(folder))
            (folder / "sweep_up.txt").write_text("0 1\n1 x\n")
            with self.assertRaises(measure.MeasureError):
                model.sweep(folder)
            (folder / "sweep_up.txt").unlink()
            with self.assertRaises(measure.MeasureError):
                model.sweep(folder)

    def tone_files(self, folder, band_low, low_low, band_stop=True):
        """Half a period each way, the lower side falling toward its least value and the upper side going on."""
        time = np.linspace(0, 6e-6, 601)
        swing = 0.9 * (1 - np.cos(2 * np.pi * 100e3 * time))
        vcm = np.full_like(time, 0.6)
        for side, sign in (("up", 1), ("down", -1)):
            columns = []
            for low, stops in ((band_low, band_stop), (low_low, True)):
                lower = np.maximum(0.6 - swing / 2, low) if stops else 0.6 - swing / 2
                upper = 0.6 + swing - (0.6 - lower)
                columns += [upper, lower] if sign > 0 else [lower, upper]
            wrdata(folder / f"limit_{side}.txt", time, *columns, vcm)

    def test_integrator_limits(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.tone_files(folder, 0.04, 0.05)
            found = model.integrator_limits(folder)
            self.assertAlmostEqual(found["bp"][0], 2 * 0.56, places=9)
            self.assertAlmostEqual(found["lp"][0], 2 * 0.55, places=9)
            self.assertAlmostEqual(found["bp"][1], 0.04, places=9)
            # a lower side that stops short of VSSA, or one that never stops, is no limit
            self.tone_files(folder, 0.2, 0.05)
            with self.assertRaises(measure.MeasureError):
                model.integrator_limits(folder)
            self.tone_files(folder, 0.04, 0.05, band_stop=False)
            with self.assertRaises(measure.MeasureError):
                model.integrator_limits(folder)
            (folder / "limit_down.txt").unlink()
            with self.assertRaises(measure.MeasureError):
                model.integrator_limits(folder)

    def test_mismatch_from_header(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "header.spice"
            path.write_text("* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
            self.assertTrue(model.mismatched(path))
            path.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n")
            self.assertFalse(model.mismatched(path))

    def test_offsets_side_by_side(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = Path(folder) / "spec"
            for bench, sample, text in (("offset", "tt_sample_1", "vos_lp_mv = 3.25\n"),
                                        ("model", "tt_sample_1", "vos_lp_mv = -1.5\noffset_lp_summer_mv = -1.2\n"),
                                        ("offset", "tt_sample_2", "vos_lp_mv = -7\n"), ("model", "tt_sample_2", "vos_lp_mv = 6\n"),
                                        ("offset", "tt", "vos_lp_mv = 0\n")):
                (spec / bench / sample).mkdir(parents=True, exist_ok=True)
                (spec / bench / sample / "run.log").write_text(text)
            # the same figure in two logs of one run counts once
            (spec / "model" / "tt_sample_1" / "model_wake.log").write_text("vos_lp_mv = -1.5\n")
            self.assertEqual(model.logged(spec / "model" / "tt_sample_1", "vos_lp_mv"), -1.5)
            self.assertEqual(model.logged(spec / "offset" / "tt_sample_2", "vos_lp_mv"), -7)
            self.assertIsNone(model.logged(spec / "model" / "tt_sample_2", "offset_lp_summer_mv"))
            with contextlib.redirect_stdout(io.StringIO()) as printed:
                model.offsets(folder)
            rows = printed.getvalue().split("\n")
            self.assertIn("| tt_sample_1 | 3.25 | -1.5 | -1.2, failed, failed, failed |", rows)
            self.assertIn("| tt_sample_2 | -7 | 6 | failed, failed, failed, failed |", rows)
            self.assertFalse(any(row.startswith("| tt |") for row in rows))
            (spec / "model" / "tt_sample_2" / "model_wake.log").write_text("vos_lp_mv = 5\n")
            with contextlib.redirect_stdout(io.StringIO()), self.assertRaises(sequence.BenchError):
                model.offsets(folder)
            with self.assertRaises(sequence.BenchError):
                model.offsets(Path(folder) / "absent")

    def test_startup(self):
        time = np.linspace(0, 16e-6, 1601)
        enable = np.where(time > 1e-6, 3.3, 0.0)
        vcm = np.full_like(time, 0.6)
        settled = np.where(time > 4e-6, 0.6, 0.0)
        late = np.where(time > 6e-6, 0.6, 3.3)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "start.txt"
            wrdata(path, time, enable, settled, settled, late, late, settled + 0.05, settled - 0.05, vcm)
            self.assertAlmostEqual(model.startup(str(path)), 6e-6 - 1.0025e-6, delta=2e-8)
            wrdata(path, time, enable, settled, settled, late, late, settled + 0.1, settled + 0.1, vcm)
            with self.assertRaises(measure.MeasureError):
                model.startup(str(path))
            # a common mode that ends 13 mV off VCM counts from where it ends
            wrdata(path, time, enable, settled, settled, late + 0.013, late + 0.013, settled, settled, vcm)
            self.assertAlmostEqual(model.startup(str(path)), 6e-6 - 1.0025e-6, delta=2e-8)
            # one still moving at the end
            drifting = settled + np.where(time > 14.5e-6, 0.02, 0.0)
            wrdata(path, time, enable, drifting, drifting, late, late, settled, settled, vcm)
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
                      "xdut.xcore.xsummer.vgp = 5.9e-01", "bpn = 5.93e-01", "hpx = 1"]
            path.write_text("\n".join(lines) + "\n")
            found = model.block_nodesets(path)
            self.assertEqual(len(found), 124)
            self.assertIn(".nodeset v(band_outn)=5.93e-01", found)
            self.assertIn(".nodeset v(run_on)=3.3", found)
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
