import contextlib
import io
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

# one thread for numpy, as the sign-off tool runs its scripts
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MEASURE = ROOT / "benches" / "measure.py"
TUNE = ROOT / "benches" / "common" / "tune.ctl"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

# the start-up file that the sign-off tool gives ngspice
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
# a line that the sign-off tool reads as a figure
FIGURE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")

K, VB, C, TARGET = 31e-6, 2.2, 20e-12, 100e3


def ngspice(deck, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def signoff_lines(text):
    """The deck as the sign-off tool passes it on: comment lines dropped, lines cut at ' $ ' and ';'."""
    lines = [line.strip() for line in text.split("\n")]
    return "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")


def khn_deck(inline=False, low=2.3, high=3.2, **parameters):
    text = (CASES / "khn_ideal.sp").read_text()
    text = text.replace("let tune_low = 2.3", f"let tune_low = {low}").replace("let tune_high = 3.2", f"let tune_high = {high}")
    include = ".include ../../benches/common/tune.ctl"
    assert include in text
    if inline:
        # the sign-off tool reads included files into the deck
        text = text.replace(include, TUNE.read_text())
        title, body = text.split("\n", 1)
        text = title + "\n" + signoff_lines(body) + "\n"
    else:
        text = text.replace(include, f".include {TUNE}")
    overrides = " ".join(f"{name}={value}" for name, value in parameters.items())
    if overrides:
        text = text.replace("\n.end\n", f"\n.param {overrides}\n.end\n")
    return text


def tuned(output):
    match = re.search(r"^tuned vtune (\S+) f0 (\S+) error (\S+) q (\S+) gain (\S+) steps (\S+)", output, re.M)
    return dict(zip(("vtune", "f0", "error", "q", "gain", "steps"), map(float, match.groups()))) if match else None


def write_pairs(path, time, vectors):
    """A wrdata file: each vector with its own scale column."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def run_measure(*arguments):
    done = subprocess.run([sys.executable, str(MEASURE), *map(str, arguments)], capture_output=True, text=True)
    figures = dict((match[1], float(match[2])) for match in map(FIGURE.match, done.stdout.split("\n")) if match)
    return done.returncode, figures, done.stderr


class TuneTest(unittest.TestCase):
    def check(self, ratio4, ratio5, ratio6, inline=False):
        with tempfile.TemporaryDirectory() as folder:
            code, output = ngspice(khn_deck(inline, ratio4=ratio4, ratio5=ratio5, ratio6=ratio6), folder)
            self.assertEqual(code, 0, output[-2000:])
            found = tuned(output)
            self.assertIsNotNone(found, output[-2000:])
            lp = measure.read_wrdata(Path(folder) / "khn_lp.txt", 1)
        conductance = 2 * math.pi * TARGET * C * math.sqrt(ratio6 / ratio5)
        vtune = VB + conductance / K
        self.assertLess(abs(found["vtune"] - vtune), 0.002 * (vtune - VB))
        self.assertLess(abs(found["f0"] / TARGET - 1), 0.002)
        self.assertLess(found["error"], 0.2)
        self.assertLess(abs(found["q"] / (math.sqrt(ratio5 * ratio6) / ratio4) - 1), 0.01)
        self.assertLess(abs(found["gain"] / (1 / ratio4) - 1), 0.01)
        self.assertLessEqual(found["steps"], 10)
        self.assertFalse([line for line in output.split("\n") if FIGURE.match(line)], "the tune block printed a figure")
        return found, lp

    def test_equal_cells(self):
        self.check(0.1, 1, 1)

    def test_strong_lowpass_feedback(self):
        self.check(0.1, 2, 0.5)

    def test_strong_highpass_feedback(self):
        self.check(0.125, 0.5, 2)

    def test_as_the_signoff_tool_reads_it(self):
        self.check(0.125, 0.5, 2, inline=True)

    def test_no_cut_characters(self):
        for number, line in enumerate(TUNE.read_text().split("\n"), 1):
            self.assertNotIn(";", line, f"line {number}")
            # ngspice itself cuts an included line at whitespace and a dollar
            self.assertIsNone(re.search(r"\s\$", line), f"line {number}")

    def test_target_out_of_range(self):
        for low, high, reason in ((2.3, 2.5, "below the target at tune_high"), (2.7, 3.2, "above the target at tune_low")):
            with tempfile.TemporaryDirectory() as folder:
                code, output = ngspice(khn_deck(low=low, high=high), folder)
                self.assertNotEqual(code, 0)
                self.assertIn(reason, output)
                self.assertIn("error: the tuning search did not converge", output)
                self.assertIsNone(tuned(output))
                self.assertFalse((Path(folder) / "khn_lp.txt").exists())

    def test_step_limit(self):
        # f0 jumps over the target at 2.6 V, so the bracket holds and no step converges
        with tempfile.TemporaryDirectory() as folder:
            code, output = ngspice(khn_deck(g="'k*0.4*(vtune > 2.6 ? 1.1 : 0.99)'"), folder)
        self.assertNotEqual(code, 0)
        self.assertIn("no convergence within the step limit", output)
        self.assertIn("error: the tuning search did not converge", output)
        self.assertEqual(len(re.findall(r"^tune pass ", output, re.M)), 9)

    def test_lowpass_transient(self):
        for ratio4, ratio5, ratio6 in ((0.1, 1, 1), (0.125, 2, 0.5)):
            found, (time, (signal,)) = self.check(ratio4, ratio5, ratio6)
            values = measure.thd(time, signal, 10e3, 5)
            # the khn low-pass at the tuned vtune, 0.5 V peak differential at the input
            conductance = K * (found["vtune"] - VB)
            f0 = conductance / C * math.sqrt(ratio5 / ratio6) / (2 * math.pi)
            q = math.sqrt(ratio5 * ratio6) / ratio4
            x = 10e3 / f0
            expected = 0.5 * (1 / ratio5) / abs(1 - x * x + 1j * x / q)
            self.assertLess(abs(values["amplitude_v"] / expected - 1), 0.01)
            self.assertLess(values["thd_db"], -90)


def tone(hd2_db, hd3_db, frequency=10e3, periods=8, seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.02e-6, 0.08e-6, int(periods / frequency / 0.05e-6) + 10)
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= periods / frequency]
    phase = 2 * np.pi * frequency * time
    signal = 0.5 * (np.sin(phase + 0.3) + 10 ** (hd2_db / 20) * np.sin(2 * phase + 1.1) + 10 ** (hd3_db / 20) * np.sin(3 * phase - 0.7))
    return time, signal + 0.6


class ThdTest(unittest.TestCase):
    def test_known_harmonics(self):
        for hd2, hd3 in ((-60, -55), (-55, -60)):
            time, signal = tone(hd2, hd3)
            values = measure.thd(time, signal, 10e3, 5)
            self.assertAlmostEqual(values["hd2_db"], hd2, delta=0.5)
            self.assertAlmostEqual(values["hd3_db"], hd3, delta=0.5)
            self.assertAlmostEqual(values["thd_db"], 10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10)), delta=0.5)
            self.assertAlmostEqual(values["amplitude_v"], 0.5, delta=0.0005)
            self.assertAlmostEqual(values["amplitude_vpp"], 1.0, delta=0.001)

    def test_command_line(self):
        time, signal = tone(-60, -55)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "lp.txt"
            write_pairs(path, time, [signal])
            code, figures, _ = run_measure("thd", path, "--frequency", 10e3, "--periods", 5)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["hd2_db"], -60, delta=0.5)
            # both sides in singlescale layout give the same
            np.savetxt(path, np.column_stack([time, signal, 1.2 - signal]), fmt="%.10e")
            code, figures, _ = run_measure("thd", path, "--frequency", 10e3, "--periods", 5)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["amplitude_vpp"], 2.0, delta=0.002)
            self.assertAlmostEqual(figures["hd3_db"], -55, delta=0.5)

    def test_too_short_or_sparse(self):
        time, signal = tone(-60, -55, periods=3)
        with self.assertRaises(measure.MeasureError):
            measure.thd(time, signal, 10e3, 5)
        with self.assertRaises(measure.MeasureError):
            measure.thd(time[::40], signal[::40], 10e3, 2)


def ring_down(taus, amplitudes, release=20e-6, end=300e-6, step=0.05e-6):
    """Six outputs at zero until release, then exponentials to their final values.

    taus and amplitudes hold, for hp bp lp, (common mode, differential) each.
    """
    time = np.arange(0, end + step / 2, step)
    since = np.maximum(time - release, 0)
    vectors = []
    for (tau_cm, tau_dm), (start_cm, start_dm), offset in zip(taus, amplitudes, (0.001, -0.004, 0.012)):
        common = 0.6 + start_cm * np.exp(-since / tau_cm)
        differential = offset + start_dm * np.exp(-since / tau_dm)
        positive, negative = common + differential / 2, common - differential / 2
        positive[time < release] = negative[time < release] = 0
        vectors += [positive, negative]
    return time, vectors


class SettleTest(unittest.TestCase):
    def test_slowest_output(self):
        amplitudes = ((-0.2, 0.3), (-0.3, 0.5), (-0.25, 0.4))
        for taus, name in ((((3e-6, 5e-6), (4e-6, 10e-6), (5e-6, 20e-6)), "lp differential"),
                           (((3e-6, 5e-6), (4e-6, 20e-6), (5e-6, 10e-6)), "bp differential"),
                           (((25e-6, 5e-6), (4e-6, 10e-6), (5e-6, 12e-6)), "hp common mode")):
            time, vectors = ring_down(taus, amplitudes)
            values, slowest = measure.settle(time, vectors, 20e-6)
            expected = max(max(tau_cm * math.log(abs(start_cm) / 10e-3), tau_dm * math.log(abs(start_dm) / 2e-3))
                           for (tau_cm, tau_dm), (start_cm, start_dm) in zip(taus, amplitudes))
            self.assertEqual(slowest, name)
            self.assertAlmostEqual(values["t_wake_us"], expected * 1e6, delta=0.01 * expected * 1e6)

    def test_command_line(self):
        time, vectors = ring_down(((3e-6, 5e-6), (4e-6, 10e-6), (5e-6, 20e-6)), ((-0.2, 0.3), (-0.3, 0.5), (-0.25, 0.4)))
        run, vcm = running(time)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "wake.txt"
            write_pairs(path, time, vectors + [run, vcm])
            code, figures, _ = run_measure("settle", path, "--release", 20e-6)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["t_wake_us"], 20 * math.log(0.4 / 2e-3), delta=0.2)
            # the outputs alone, without run and vcm, are refused
            write_pairs(path, time, vectors)
            code, figures, _ = run_measure("settle", path, "--release", 20e-6)
            self.assertNotEqual(code, 0)
            self.assertEqual(figures, {})

    def test_unsettled(self):
        time, vectors = ring_down(((3e-6, 5e-6), (4e-6, 10e-6), (5e-6, 20e-6)), ((-0.2, 0.3), (-0.3, 0.5), (-0.25, 0.4)), end=100e-6)
        with self.assertRaises(measure.MeasureError):
            measure.settle(time, vectors, 20e-6)
        with self.assertRaises(measure.MeasureError):
            measure.settle(time, vectors, 95e-6)


def running(time, release=20e-6, vccd=1.8, vcm=0.6):
    """RUN rising 8 us after release, and a steady VCM."""
    run = np.where(time >= release + 8e-6, vccd, 0.0)
    return run, np.full_like(time, vcm)


class WorkingTest(unittest.TestCase):
    """A filter that never starts, or latches, must not pass the wake-up or the active current."""

    def setUp(self):
        self.time, self.vectors = ring_down(((3e-6, 5e-6), (4e-6, 10e-6), (5e-6, 20e-6)), ((-0.2, 0.3), (-0.3, 0.5), (-0.25, 0.4)))
        self.run, self.vcm = running(self.time)

    def check(self, outputs, run, vcm, start=290e-6, stop=300e-6):
        measure.working(self.time, outputs, run, vcm, start, stop, 0.8 * 1.8)

    def test_working_filter_passes(self):
        self.check(self.vectors, self.run, self.vcm)
        self.check(self.vectors, self.run, self.vcm, 100e-6, 115e-6)

    def test_outputs_stuck_at_ground(self):
        stuck = [np.zeros_like(self.time)] * 6
        with self.assertRaisesRegex(measure.MeasureError, "hp common mode"):
            self.check(stuck, self.run, self.vcm)
        # the settling alone would pass them, with no wake-up time at all
        self.assertEqual(measure.settle(self.time, stuck, 20e-6)[0]["t_wake_us"], 0)

    def test_one_output_latched_at_vdda(self):
        for index, name in ((0, "hp"), (5, "lp")):
            latched = list(self.vectors)
            latched[index] = np.where(self.time >= 20e-6, 3.3, 0.0)
            with self.assertRaisesRegex(measure.MeasureError, f"{name} common mode"):
                self.check(latched, self.run, self.vcm)
            with self.assertRaisesRegex(measure.MeasureError, f"{name} common mode"):
                self.check(latched, self.run, self.vcm, 100e-6, 115e-6)

    def test_run_never_rises(self):
        low = np.zeros_like(self.time)
        with self.assertRaisesRegex(measure.MeasureError, "RUN"):
            self.check(self.vectors, low, self.vcm)
        # run at half the level, as an undriven logic output would sit
        with self.assertRaisesRegex(measure.MeasureError, "RUN"):
            self.check(self.vectors, low + 0.9, self.vcm, 100e-6, 115e-6)

    def test_bias_off(self):
        # with vcm at ground the outputs sit at vcm and only the vcm range catches it
        ground = [np.zeros_like(self.time)] * 6
        with self.assertRaisesRegex(measure.MeasureError, "VCM"):
            self.check(ground, self.run, np.zeros_like(self.time))

    def test_window_outside_the_record(self):
        with self.assertRaises(measure.MeasureError):
            self.check(self.vectors, self.run, self.vcm, 400e-6, 410e-6)


class BoundedTest(unittest.TestCase):
    """An output that touches a rail after RUN rises fails the wake-up, even when it recovers."""

    def setUp(self):
        self.time, self.vectors = ring_down(((3e-6, 5e-6), (4e-6, 10e-6), (5e-6, 20e-6)), ((-0.2, 0.3), (-0.3, 0.5), (-0.25, 0.4)))
        self.run, self.vcm = running(self.time)

    def latch(self, index, level, start=30e-6, stop=32e-6):
        latched = [vector.copy() for vector in self.vectors]
        latched[index][(self.time >= start) & (self.time <= stop)] = level
        return latched

    def test_inside_passes(self):
        values = measure.bounded(self.time, self.vectors, self.run, self.vcm, 1.44)
        # RUN rises 8 us into the ring-down, where lpn is lowest, and lpp peaks at 5 ln(5)/0.75 us
        since = np.array([8e-6, 5e-6 * math.log(5) / 0.75])
        common = 0.6 - 0.25 * np.exp(-since / 5e-6)
        differential = 0.012 + 0.4 * np.exp(-since / 20e-6)
        self.assertAlmostEqual(values["output_least_v"], common[0] - differential[0] / 2, delta=0.002)
        self.assertAlmostEqual(values["output_greatest_v"], common[1] + differential[1] / 2, delta=0.002)

    def test_rail_after_run_fails(self):
        for index, level, name in ((2, 3.3, "bpp"), (5, 3.3, "lpn"), (3, 1.25, "bpn")):
            with self.assertRaisesRegex(measure.MeasureError, name):
                measure.bounded(self.time, self.latch(index, level), self.run, self.vcm, 1.44)
        # the low edge lies at VSSA when VCM is 0.6 V, so the low rail is caught above that
        with self.assertRaisesRegex(measure.MeasureError, "hpp reaches 0 V"):
            measure.bounded(self.time, self.latch(0, 0.0), self.run, self.vcm + 0.02, 1.44)

    def test_window_follows_vcm(self):
        # 1.15 V passes at a VCM of 0.6 V and fails when VCM dips to 0.5 V under it
        measure.bounded(self.time, self.latch(4, 1.15), self.run, self.vcm, 1.44)
        dipped = np.where((self.time >= 30e-6) & (self.time <= 32e-6), 0.5, self.vcm)
        with self.assertRaisesRegex(measure.MeasureError, "lpp"):
            measure.bounded(self.time, self.latch(4, 1.15), self.run, dipped, 1.44)

    def test_rail_before_run_passes(self):
        # the clamps hold the outputs at VSSA until RUN, and the shorts may move them before it
        values = measure.bounded(self.time, self.latch(2, 3.3, 21e-6, 27e-6), self.run, self.vcm, 1.44)
        self.assertLess(values["output_greatest_v"], 0.7)

    def test_run_never_rises(self):
        with self.assertRaisesRegex(measure.MeasureError, "RUN never"):
            measure.bounded(self.time, self.vectors, self.run * 0.5, self.vcm, 1.44)

    def test_garbled(self):
        broken = [vector.copy() for vector in self.vectors]
        broken[3][500] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.bounded(self.time, broken, self.run, self.vcm, 1.44)
        with self.assertRaises(measure.MeasureError):
            measure.bounded(self.time, self.vectors[:5], self.run, self.vcm, 1.44)
        with self.assertRaises(measure.MeasureError):
            measure.bounded(self.time, [vector[:-3] for vector in self.vectors], self.run, self.vcm, 1.44)

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "wake.txt"
            write_pairs(path, self.time, self.vectors + [self.run, self.vcm])
            code, figures, _ = run_measure("settle", path, "--release", 20e-6)
            self.assertEqual(code, 0)
            self.assertGreater(figures["output_greatest_v"], figures["output_least_v"])
            write_pairs(path, self.time, self.latch(2, 3.3) + [self.run, self.vcm])
            code, figures, error = run_measure("settle", path, "--release", 20e-6)
            self.assertNotEqual(code, 0)
            self.assertEqual(figures, {})
            self.assertIn("bpp reaches 3.3 V", error)
            # a garbled line in an otherwise good record
            write_pairs(path, self.time, self.vectors + [self.run, self.vcm])
            lines = path.read_text().split("\n")
            lines[700] = lines[700].replace("e-", "x-", 1)
            path.write_text("\n".join(lines))
            code, figures, error = run_measure("settle", path, "--release", 20e-6)
            self.assertNotEqual(code, 0)
            self.assertEqual(figures, {})


class TriodeTest(unittest.TestCase):
    def test_worst_terminal(self):
        time = np.arange(1000) * 1e-7
        phase = 2 * np.pi * time / 1e-4
        gate = 2.2 - 0.01 * np.cos(phase)
        low = 0.6 + 0.25 * np.sin(phase)
        high = 0.6 - 0.3 * np.cos(phase)
        # the worst is high at half a period, 2.21 - 1.2 - 0.9
        for terminals, worst in (([low, high], 2), ([high, low], 1)):
            values, terminal, at = measure.triode(time, [gate, *terminals], 1.2)
            self.assertAlmostEqual(values["triode_mv"], 110, delta=1e-6)
            self.assertEqual(terminal, worst)
            self.assertAlmostEqual(at, 50e-6, delta=1e-9)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "triode.txt"
            write_pairs(path, time, [gate, high, low, low])
            code, figures, _ = run_measure("triode", path, "--vt", 1.2)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["triode_mv"], 110, delta=1e-3)
            # the threshold as wrdata writes one operating-point value
            (Path(folder) / "vt.txt").write_text(" 0.00000000e+00  1.20000000e+00 \n")
            code, figures, _ = run_measure("triode", path, "--vt", Path(folder) / "vt.txt")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["triode_mv"], 110, delta=1e-3)

    def test_mismatch_sample_without_full_swing(self):
        with tempfile.TemporaryDirectory() as folder:
            path, marker = Path(folder) / "triode.txt", Path(folder) / "skipped.txt"
            # neither the waveform nor the note: the run failed
            code, figures, error = run_measure("triode", path, "--vt", 1.2, "--skipped", marker)
            self.assertNotEqual(code, 0)
            self.assertIn("no such file", error)
            marker.write_text(measure.SKIPPED + "\n")
            code, figures, error = run_measure("triode", path, "--vt", 1.2, "--skipped", marker)
            self.assertEqual(code, 0, error)
            self.assertEqual(figures, {})
            # both: the bench wrote its note and ran anyway
            time = np.arange(1000) * 1e-7
            write_pairs(path, time, [np.full(1000, 2.2), np.full(1000, 0.6)])
            code, figures, error = run_measure("triode", path, "--vt", 1.2, "--skipped", marker)
            self.assertNotEqual(code, 0)
            self.assertIn("both there", error)
            marker.unlink()
            code, figures, error = run_measure("triode", path, "--vt", 1.2, "--skipped", marker)
            self.assertEqual(code, 0, error)
            self.assertAlmostEqual(figures["triode_mv"], 400, delta=1e-3)
            path.unlink()
            marker.write_text("mismatch sample\n")
            code, figures, error = run_measure("triode", path, "--vt", 1.2, "--skipped", marker)
            self.assertNotEqual(code, 0)
            self.assertIn("not the note", error)


def loop_analytic(gain, pole1, pole2):
    frequency = np.logspace(2, 9, 20001)
    value = gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    at = np.nonzero(np.abs(value) < 1)[0][0]
    low, high = frequency[at - 1], frequency[at]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if gain / abs((1 + 1j * middle / pole1) * (1 + 1j * middle / pole2)) >= 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2)), low


class LoopTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        code, output = ngspice((CASES / "loop_ideal.sp").read_text(), cls.folder.name)
        assert code == 0, output[-2000:]

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def files(self, mode):
        return [Path(self.folder.name) / f"loop_{mode}_{run}.txt" for run in (1, 2)]

    def test_margins(self):
        r1, c1, cx, rout, c2 = 1e3, 3.979e-9, 5.968e-9, 100, 79.58e-12
        pole2 = 1 / (2 * math.pi * rout * c2)
        for mode, capacitance in (("dm", c1 + 2 * cx), ("cm", c1)):
            margin, crossover = loop_analytic(1000, 1 / (2 * math.pi * r1 * capacitance), pole2)
            code, figures, error = run_measure("loop", *self.files(mode), "--mode", mode)
            self.assertEqual(code, 0, error)
            self.assertAlmostEqual(figures[f"pm_{mode}_deg"], margin, delta=1)
            self.assertAlmostEqual(figures[f"crossover_{mode}_mhz"], crossover / 1e6, delta=0.02 * crossover / 1e6)
            if mode == "dm":
                # unity feedback, so the open loop is the loop
                self.assertAlmostEqual(figures["a0_db"], 60, delta=0.1)
                self.assertAlmostEqual(figures["ugb_mhz"], crossover / 1e6, delta=0.02 * crossover / 1e6)
            else:
                self.assertNotIn("ugb_cm_mhz", figures)
        self.assertGreater(abs(loop_analytic(1000, 1 / (2 * math.pi * r1 * c1), pole2)[0] - loop_analytic(1000, 1 / (2 * math.pi * r1 * (c1 + 2 * cx)), pole2)[0]), 10)

    def test_crossover_above(self):
        # the crossover is the same sought from a decade below it, and none is found above it
        code, whole, error = run_measure("loop", *self.files("dm"), "--mode", "dm")
        self.assertEqual(code, 0, error)
        below = whole["crossover_dm_mhz"] * 1e5
        code, figures, error = run_measure("loop", *self.files("dm"), "--mode", "dm", "--above", str(below))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["pm_dm_deg"], whole["pm_dm_deg"], delta=0.01)
        self.assertAlmostEqual(figures["a0_db"], whole["a0_db"], delta=0.01)
        code, figures, error = run_measure("loop", *self.files("dm"), "--mode", "dm", "--above", str(below * 100))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_swapped_mode(self):
        code, figures, error = run_measure("loop", *self.files("cm"), "--mode", "dm")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("inject", error)

    def test_swapped_runs(self):
        code, figures, _ = run_measure("loop", *reversed(self.files("dm")), "--mode", "dm")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_two_port_with_reverse_transmission(self):
        # y parameters into the network at the driver side d and load side l, with reverse transmission
        generator = np.random.default_rng(3)
        for _ in range(5):
            y11, y12, y21, y22 = generator.normal(size=4) + 1j * generator.normal(size=4)
            matrix = np.array([[y11, y12], [y21, y22]])
            # run 1: v_l - v_d = 1, no net current into the network
            solved = np.linalg.solve(np.array([[-1, 1], [y11 + y21, y12 + y22]]), np.array([1, 0]))
            a, load1 = solved[0], (matrix @ solved)[1]
            # run 2: one node, 1 A into it
            b = 1 / (y11 + y12 + y21 + y22)
            load2 = (y21 + y22) * b
            # the files hold the probe current, which is minus the current into the load side
            first = [np.array([value]) for value in (a, -a, a + 1, -a - 1, -load1, load1)]
            second = [np.array([value]) for value in (b, -b, b, -b, -load2, load2)]
            gain = measure.tian(first, second, "dm")[0]
            self.assertAlmostEqual(abs(gain - (y12 + y21) / (y11 + y22)), 0, delta=1e-9)


class FailureTest(unittest.TestCase):
    options = {"thd": ["--frequency", "10e3"], "settle": ["--release", "20e-6"], "triode": ["--vt", "1.2"], "loop": ["--mode", "dm"]}

    def inputs(self, folder):
        folder = Path(folder)
        (folder / "empty.txt").write_text("")
        (folder / "blank.txt").write_text("\n\n")
        time, signal = tone(-60, -55)
        write_pairs(folder / "garbled.txt", time[:50], [signal[:50]] * 6)
        lines = (folder / "garbled.txt").read_text().split("\n")
        lines[20] = lines[20][:30] + " x1.0e-3" + lines[20][30:]
        (folder / "garbled.txt").write_text("\n".join(lines))
        write_pairs(folder / "short.txt", time[:1], [signal[:1]] * 6)
        return [folder / name for name in ("missing.txt", "empty.txt", "blank.txt", "garbled.txt", "short.txt")]

    def test_every_kind(self):
        with tempfile.TemporaryDirectory() as folder:
            for path in self.inputs(folder):
                for kind, options in self.options.items():
                    files = [path, path] if kind == "loop" else [path]
                    code, figures, error = run_measure(kind, *files, *options)
                    self.assertNotEqual(code, 0, f"{kind} {path.name}")
                    self.assertEqual(figures, {}, f"{kind} {path.name}")
                    self.assertIn(f"measure.py {kind}:", error)

    def test_reader(self):
        with tempfile.TemporaryDirectory() as folder:
            for path in self.inputs(folder):
                with self.assertRaises(measure.MeasureError):
                    measure.read_wrdata(path)

    def test_missing_option(self):
        with contextlib.redirect_stderr(io.StringIO()) as error:
            self.assertNotEqual(measure.main(["thd", "lp.txt"]), 0)
        self.assertIn("--frequency", error.getvalue())


if __name__ == "__main__":
    unittest.main()
