import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN_MODEL = ROOT / "model" / "run_model.py"
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402

# a line that the sign-off tool reads as a figure
FIGURE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")


def parameters(name):
    values = {}
    for line in (CASES / name).read_text().split("\n"):
        line = line.strip()
        if line and line[0] not in "#*":
            key, value = line.split("=")
            values[key.strip()] = float(value)
    return values


def ideal(values):
    a, b, c = values["weight_input"], values["weight_band"], values["weight_low"]
    w1, w2 = 2 * math.pi * values["unity_band_hz"], 2 * math.pi * values["unity_low_hz"]
    w0 = math.sqrt(c * w1 * w2)
    q = w0 / (b * w1)
    sigma = w0 / (2 * q)
    damped = math.sqrt(w0 ** 2 - sigma ** 2)
    # first band-pass peak of a unit input step, a w1 exp(-sigma t) sin(wd t) / wd
    peak_time = math.atan2(damped, sigma) / damped
    step_peak = a * w1 / damped * math.exp(-sigma * peak_time) * math.sin(damped * peak_time)
    return {"f0_hz": w0 / (2 * math.pi), "q": q, "gain_bp": a / b, "gain_lp": -a / c, "gain_hp": -a,
            "bp_step_peak": step_peak}


def band_pass(values, frequency):
    """BP over input of the KHN loop with each integrator's excess phase as a delay."""
    a, b, c = values["weight_input"], values["weight_band"], values["weight_low"]
    s = 2j * math.pi * np.asarray(frequency)
    band = -2 * math.pi * values["unity_band_hz"] * np.exp(-s * values["excess_band_s"]) / s
    low = -2 * math.pi * values["unity_low_hz"] * np.exp(-s * values["excess_low_s"]) / s
    return -a * band / (1 - b * band + c * band * low)


def phasors(values, omega, drive, sources):
    """HP, BP and LP phasors at omega for an input phasor and a source phasor at each cell."""
    a, b, c = values["weight_input"], values["weight_band"], values["weight_low"]
    band = -2 * math.pi * values["unity_band_hz"] / (1j * omega)
    low = -2 * math.pi * values["unity_low_hz"] / (1j * omega)
    matrix = np.array([[1, -b, c], [-band, 1, 0], [0, -low, 1]], dtype=complex)
    right = [-a * (drive + sources["input"]) + b * sources["summer_band"] - c * sources["summer_low"] - sources["summer"],
             band * sources["band"], low * sources["low"]]
    return np.linalg.solve(matrix, right)


def harmonic_vpp(values, order, threshold):
    """BP Vpp at which HD2 (order 2) or HD3 (order 3) of the ideal filter reaches threshold, to first order."""
    omega = 2 * math.pi * ideal(values)["f0_hz"]
    silent = dict.fromkeys(["input", "summer_band", "summer_low", "summer", "band", "low"], 0)
    drive = 0.01
    hp, bp, lp = phasors(values, omega, drive, silent)
    # a cell's residue k v^n of a phasor V has its nth harmonic at k V^2 / 2 or k V^3 / 4
    k = values["cell_k2_per_v"] if order == 2 else values["cell_k3_per_v2"]
    residue = lambda phasor: k * phasor ** order / (2 if order == 2 else 4)  # noqa: E731
    # the crossed g4 cells flip the sign of an even order, and the g6 cells' inverse takes the residue off hp
    sources = {"input": residue(drive), "summer_band": residue(bp) * (-1) ** (order + 1), "summer_low": residue(lp),
               "summer": residue(hp), "band": residue(hp), "low": residue(bp)}
    harmonic = phasors(values, order * omega, 0, sources)[1]
    ratio = abs(harmonic) / abs(bp)
    vpp = 2 * abs(bp)
    return vpp * (threshold / ratio) ** (1 / (order - 1))


def run(*arguments):
    done = subprocess.run([sys.executable, str(RUN_MODEL), *map(str, arguments)], capture_output=True, text=True)
    figures = dict((match[1], float(match[2])) for match in map(FIGURE.match, done.stdout.split("\n")) if match)
    return done.returncode, figures, done.stdout + done.stderr


class ResponseTest(unittest.TestCase):
    def measure(self, case, *extra):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, output = run(CASES / case, "--measure", "f0", "--work", folder, *extra)
        self.assertEqual(code, 0, output)
        return figures

    def check(self, figures, expected, tolerances):
        for name, tolerance in tolerances.items():
            self.assertIn(name, figures)
            self.assertLess(abs(figures[name] / expected[name] - 1), tolerance,
                            f"{name} {figures[name]:.6g} against {expected[name]:.6g}")

    def test_ideal(self):
        figures = self.measure("model_ideal.params")
        expected = ideal(parameters("model_ideal.params"))
        self.assertAlmostEqual(expected["f0_hz"], 100e3)
        self.assertAlmostEqual(expected["q"], 10)
        self.check(figures, expected, {"f0_hz": 1e-4, "q": 2e-3, "gain_bp": 1e-3, "gain_lp": 1e-3, "gain_hp": 1e-3,
                                       "bp_step_peak": 2e-3})

    def test_unequal_weights(self):
        figures = self.measure("model_unequal.params")
        expected = ideal(parameters("model_unequal.params"))
        self.check(figures, expected, {"f0_hz": 1e-4, "q": 2e-3, "gain_bp": 1e-3, "gain_lp": 1e-3, "gain_hp": 1e-3,
                                       "bp_step_peak": 2e-3})

    def test_excess_phase_raises_q(self):
        values = parameters("model_excess.params")
        figures = self.measure("model_excess.params")
        frequency = np.linspace(90e3, 110e3, 200001)
        magnitude = np.abs(band_pass(values, frequency))
        top = int(np.argmax(magnitude))
        inside = frequency[magnitude >= magnitude[top] / math.sqrt(2)]
        expected = {"f0_hz": frequency[top], "q": frequency[top] / (inside[-1] - inside[0]), "gain_bp": magnitude[top]}
        self.assertGreater(expected["q"], 10.5)
        self.check(figures, expected, {"f0_hz": 1e-4, "q": 3e-3, "gain_bp": 3e-3})
        # the delay holds BP at zero for a few steps, which is not its first peak
        self.assertGreater(figures["bp_step_peak"], 0.5)

    def test_offset_is_removed(self):
        figures = self.measure("model_offset.params")
        expected = ideal(parameters("model_offset.params"))
        self.check(figures, expected, {"f0_hz": 1e-4, "q": 2e-3, "gain_bp": 1e-3, "gain_lp": 1e-3, "gain_hp": 1e-3})

    def test_short_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, output = run(CASES / "model_ideal.params", "--measure", "f0", "--work", folder,
                                        "--record", "100e-6")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("not decayed", output)


def settled_levels(values, drive):
    """HP, BP and LP where the linear model settles, each op-amp's offset times its gain."""
    a, b, c = values["weight_input"], values["weight_band"], values["weight_low"]
    summer, source = values["offset_summer_v"], values["offset_input_v"]
    band, low = values["offset_band_v"], values["offset_low_v"]
    return band, low, ((1 + a + b + c) * summer + source - band + b * low - a * drive) / c


# the control logic's bias_en at the second clock edge after the release and run N1 = 8 edges later
SEQUENCE = 9.5025e-6
# damp falls N3 = 16 edges after run
DAMPED = 16e-6


def linear_wake(values, drive, damped_for, span=250e-6, step=10e-9):
    """Time after the start until HP, BP and LP of the linear loop stay within 2 mV of where they settle,
    damped by weight_damp for damped_for after the start, and LP's final value."""
    b, c, d = values["weight_band"], values["weight_low"], values["weight_damp"]
    w1, w2 = 2 * math.pi * values["unity_band_hz"], 2 * math.pi * values["unity_low_hz"]
    final = settled_levels(values, drive)[2]
    time = np.arange(0, span, step)
    state = np.array([0.0, -final])
    pieces = []
    for weight, since, until in ((b + d, 0.0, damped_for), (b, damped_for, span)):
        roots, vectors = np.linalg.eig(np.array([[-w1 * weight, w1 * c], [-w2, 0.0]]))
        start = np.linalg.solve(vectors, state.astype(complex))
        inside = time[(time >= since) & (time < until)] - since
        band, low = np.real(vectors @ (start[:, None] * np.exp(np.outer(roots, inside))))
        pieces.append(np.vstack([weight * band - c * low, band, low]))
        state = np.real(vectors @ (start * np.exp(roots * (until - since))))
    outside = np.abs(np.hstack(pieces)) > 2e-3
    return time[np.nonzero(outside.any(axis=0))[0][-1] + 1], final


class WakeTest(unittest.TestCase):
    def simulate(self, case, folder, drive, bias_at, run_at, stop):
        bench = run_model.Bench(CASES / case, folder, 10e-9, 300)
        time, (trace,), woken = bench.simulate("wake", [drive], stop, 0.0, bias_at=bias_at, run_at=run_at)
        return time, trace, woken

    def test_power_down_holds_zero(self):
        values = parameters("model_offset.params")
        startup = values["startup_s"]
        for bias_at, run_at in ((30e-6, 50e-6), (50e-6, 30e-6)):
            with self.subTest(bias_at=bias_at, run_at=run_at), tempfile.TemporaryDirectory() as folder:
                time, trace, woken = self.simulate("model_offset.params", folder, 0.05, bias_at, run_at, 600e-6)
                released = max(bias_at, run_at)
                self.assertLess(abs(woken[0] - (released + startup)), 20e-9)
                asleep = time < woken[0]
                for name in run_model.OUTPUTS:
                    self.assertTrue(np.all(trace[name][asleep] == 0), name)
                    self.assertGreater(np.max(np.abs(trace[name][~asleep])), 1e-3, name)
                self.assertTrue(np.all(trace["awake"][asleep] == 0))
                self.assertTrue(np.all(trace["awake"][~asleep] == 1))
                for name, level in zip(run_model.OUTPUTS, settled_levels(values, 0.05)):
                    self.assertLess(abs(trace[name][-1] - level), 1e-6, name)

    def test_each_offset_reaches_low_pass(self):
        values = parameters("model_offset.params")
        with tempfile.TemporaryDirectory() as folder:
            time, trace, woken = self.simulate("model_offset.params", folder, 0.0, 1e-6, 9e-6, 500e-6)
        hp, bp, lp = settled_levels(values, 0.0)
        # 3.1 x 2 + 3 + 4 + 0.1 x 5 mV
        self.assertAlmostEqual(lp, 0.0137, places=9)
        self.assertLess(abs(trace["lp"][-1] - lp), 1e-6)
        self.assertLess(abs(trace["hp"][-1] - hp), 1e-6)
        self.assertLess(abs(trace["bp"][-1] - bp), 1e-6)

    def test_wake_time(self):
        values = parameters("model_wake.params")
        a, b, c = values["weight_input"], values["weight_band"], values["weight_low"]
        w1, w2 = 2 * math.pi * values["unity_band_hz"], 2 * math.pi * values["unity_low_hz"]
        startup = values["startup_s"]
        matrix = np.array([[-w1 * b, w1 * c], [-w2, 0.0]])
        roots, vectors = np.linalg.eig(matrix)
        time = np.arange(0, 250e-6, 10e-9)

        def ring(drive):
            """States band and low from zero toward (0, final) after the start, and the time they stay within 2 mV."""
            final = settled_levels(values, drive)[2]
            start = np.linalg.solve(vectors, np.array([0.0, -final]))
            band, low = np.real(vectors @ (start[:, None] * np.exp(np.outer(roots, time))))
            high = b * band - c * low
            outside = np.abs(np.vstack([high, band, low])) > 2e-3
            return (SEQUENCE + startup + time[np.nonzero(outside.any(axis=0))[0][-1] + 1]) * 1e6, final

        with tempfile.TemporaryDirectory() as folder:
            code, figures, output = run(CASES / "model_wake.params", "--measure", "wake", "--work", folder)
        self.assertEqual(code, 0, output)
        zero, zero_final = ring(0.0)
        driven, driven_final = ring(0.0167)
        self.assertGreater(driven, zero + 10)
        for name, expected in (("t_wake_zero_us", zero), ("t_wake_offset_us", driven), ("t_wake_us", driven)):
            self.assertLess(abs(figures[name] - expected), 0.2, f"{name} {figures[name]} against {expected}")
        self.assertAlmostEqual(figures["vos_lp_mv"], 1e3 * zero_final, places=3)
        self.assertAlmostEqual(figures["lowpass_final_mv"], 1e3 * driven_final, places=3)

    def test_damped_start(self):
        values = parameters("model_damped.params")
        startup = values["startup_s"]
        w0 = 2 * math.pi * math.sqrt(values["unity_band_hz"] * values["unity_low_hz"] * values["weight_low"])
        self.assertAlmostEqual(w0 / (2 * math.pi * values["unity_band_hz"] * (values["weight_band"] + values["weight_damp"])), 1)
        expected = {}
        for name, drive in (("t_wake_zero_us", 0.0), ("t_wake_offset_us", 0.0167)):
            settled, _ = linear_wake(values, drive, DAMPED - startup)
            self.assertLess(settled, DAMPED - startup - 2e-6, "the damped start has not settled before damp falls")
            expected[name] = (SEQUENCE + startup + settled) * 1e6
        expected["t_wake_us"] = max(expected.values())
        undamped = dict(values, weight_damp=0.0)
        slow = (SEQUENCE + startup + linear_wake(undamped, 0.0167, 0.0)[0]) * 1e6
        with tempfile.TemporaryDirectory() as folder:
            code, figures, output = run(CASES / "model_damped.params", "--measure", "wake", "--work", folder)
            self.assertEqual(code, 0, output)
            path = Path(folder) / "undamped.params"
            path.write_text("".join(f"{name} = {value!r}\n" for name, value in undamped.items()))
            code, reference, output = run(path, "--measure", "wake", "--work", folder)
            self.assertEqual(code, 0, output)
        for name, value in expected.items():
            self.assertLess(abs(figures[name] - value), 0.2, f"{name} {figures[name]} against {value}")
        self.assertLess(abs(reference["t_wake_offset_us"] - slow), 0.2)
        # from the start, Q 1 settles in about a ninth of the time that Q 10 takes
        start = (SEQUENCE + startup) * 1e6
        self.assertLess(figures["t_wake_offset_us"] - start, 0.2 * (reference["t_wake_offset_us"] - start))

    def test_damped_decay(self):
        """LP's extremes while damp is high fall as exp(-t/tau), tau = 2 Qd / w0, half a damped period apart."""
        values = parameters("model_damped.params")
        w0 = 2 * math.pi * math.sqrt(values["unity_band_hz"] * values["unity_low_hz"] * values["weight_low"])
        q = w0 / (2 * math.pi * values["unity_band_hz"] * (values["weight_band"] + values["weight_damp"]))
        tau = 2 * q / w0
        half = math.pi / (w0 * math.sqrt(1 - 1 / (4 * q ** 2)))
        with tempfile.TemporaryDirectory() as folder:
            bench = run_model.Bench(CASES / "model_damped.params", folder, 10e-9, 300)
            time, (trace,), woken = bench.simulate("wake", [0.0167], 100e-6, 0.0, release=run_model.RELEASE)
        final = settled_levels(values, 0.0167)[2]
        start = woken[0]
        fall = run_model.RELEASE + SEQUENCE + DAMPED
        window = (time >= start) & (time < fall)
        moment, away = time[window], trace["lp"][window] - final
        slope = np.diff(away)
        turning = np.nonzero(slope[:-1] * slope[1:] < 0)[0] + 1
        self.assertGreaterEqual(len(turning), 1, "LP has no extreme while damp is high")
        first, second = abs(away[0]), abs(away[turning[0]])
        self.assertGreater(first, 0.02)
        self.assertLess(abs((moment[turning[0]] - moment[0]) / half - 1), 0.01)
        self.assertLess(abs((moment[turning[0]] - moment[0]) / math.log(first / second) / tau - 1), 0.01)

    def test_wake_of_an_ideal_filter_is_the_sequence(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, output = run(CASES / "model_ideal.params", "--measure", "wake", "--work", folder)
        self.assertEqual(code, 0, output)
        self.assertLess(abs(figures["t_wake_zero_us"] - SEQUENCE * 1e6), 0.02)
        self.assertGreater(figures["t_wake_offset_us"], figures["t_wake_zero_us"] + 10)
        self.assertEqual(figures["t_wake_us"], figures["t_wake_offset_us"])


class DistortionTest(unittest.TestCase):
    def search(self, case):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, output = run(CASES / case, "--measure", "thd", "--work", folder)
        self.assertEqual(code, 0, output)
        return figures, output

    def test_second_harmonic(self):
        values = parameters("model_hd2.params")
        figures, _ = self.search("model_hd2.params")
        # the first-order answer drifts with amplitude, so 1 % is held more loosely
        self.assertLess(abs(figures["bp_vpp_thd_50db"] / harmonic_vpp(values, 2, 10 ** (-50 / 20)) - 1), 0.015)
        self.assertLess(abs(figures["bp_vpp_thd_1pct"] / harmonic_vpp(values, 2, 0.01) - 1), 0.05)

    def test_third_harmonic(self):
        values = parameters("model_hd3.params")
        figures, _ = self.search("model_hd3.params")
        # the g6 inverse and the band-pass cell cancel to first order, which leaves the estimate 6 % off,
        # where a factor of 2 in k3 moves the Vpp by 41 %
        self.assertLess(abs(figures["bp_vpp_thd_50db"] / harmonic_vpp(values, 3, 10 ** (-50 / 20)) - 1), 0.1)

    # listed miss: the model reaches 1 % at 15 % below the first-order estimate, where k3 v^2 is 0.16
    @unittest.expectedFailure
    def test_third_harmonic_at_one_percent(self):
        values = parameters("model_hd3.params")
        figures, _ = self.search("model_hd3.params")
        self.assertLess(abs(figures["bp_vpp_thd_1pct"] / harmonic_vpp(values, 3, 0.01) - 1), 0.1)

    def test_linear_filter_gives_notes(self):
        figures, output = self.search("model_ideal.params")
        self.assertEqual(figures, {})
        self.assertEqual(len([line for line in output.split("\n") if line.startswith("note: ")]), 2)


class LowpassTest(unittest.TestCase):
    def measure(self, case):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, output = run(CASES / case, "--measure", "lowpass", "--work", folder)
        return code, figures, output

    def test_third_harmonic(self):
        values = parameters("model_lowpass.params")
        a, c, k3 = values["weight_input"], values["weight_low"], values["cell_k3_per_v2"]
        frequency = 10e3
        # at 10 kHz the loop is nearly static, c g(lp) = -a g(in), solved over a period
        amplitude = 0.5 / run_model.lowpass_gain(values, frequency)
        phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
        drive = amplitude * np.sin(phase)
        target = -a / c * (drive + k3 * drive ** 3)
        low = target.copy()
        for _ in range(20):
            low -= (low + k3 * low ** 3 - target) / (1 + 3 * k3 * low ** 2)
        spectrum = np.abs(np.fft.rfft(low))
        # the residue enters at the summer, and the loop passes its third harmonic by |H(3f)/H(f)|
        w0 = 2 * np.pi * 100e3
        h = lambda f: abs(w0 ** 2 / ((2j * np.pi * f) ** 2 + 0.1 * w0 * 2j * np.pi * f + w0 ** 2))  # noqa: E731
        expected = 20 * math.log10(spectrum[3] / spectrum[1] * h(3 * frequency) / h(frequency))
        self.assertLess(expected, -40)
        code, figures, output = self.measure("model_lowpass.params")
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(figures["lp_vpp"], 1.0, delta=0.02)
        self.assertLess(abs(figures["hd3_lp_db"] - expected), 0.5, f"{figures['hd3_lp_db']} against {expected}")
        self.assertLess(abs(figures["thd_lp_db"] - expected), 0.5)
        self.assertNotIn("hd2_lp_db", figures)
        self.assertIn("note: the cells are symmetric and no offset reaches 1 uV", output)

    def test_second_harmonic_from_an_even_term(self):
        code, figures, output = self.measure("model_hd2.params")
        self.assertEqual(code, 0, output)
        self.assertIn("hd2_lp_db", figures)
        self.assertGreater(figures["hd2_lp_db"], -80)

    def test_clipped_output_fails(self):
        code, figures, output = self.measure("model_clipped.params")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("Vpp where 1 Vpp was aimed at", output)


class MeasurementTest(unittest.TestCase):
    def test_thd_of_known_harmonics(self):
        # 1 V fundamental off the sampling grid, harmonics 2 to 5, a 7th that thd leaves out, and a constant
        frequency = 99873.0
        time = np.arange(0, 8 / frequency, 10e-9)
        phase = 2 * np.pi * frequency * time
        levels = {1: 1.0, 2: 0.01, 3: 0.004, 4: 0.02, 5: 0.005, 7: 0.3}
        signal = 0.05 + sum(level * np.sin(order * phase + order) for order, level in levels.items())
        vpp, ratio = run_model.thd(time, signal, frequency)
        self.assertAlmostEqual(vpp, 2.0, places=9)
        self.assertAlmostEqual(ratio, math.sqrt(0.01 ** 2 + 0.004 ** 2 + 0.02 ** 2 + 0.005 ** 2), places=9)
        growing = signal * (1 + 1e-3 * time / time[-1])
        with self.assertRaises(run_model.ModelError):
            run_model.thd(time, growing, frequency)

    def test_settling_takes_the_later_output(self):
        time = np.arange(0, 200e-6, 10e-9)
        fast = 0.01 * np.exp(-time / 5e-6)
        slow = 0.01 * np.exp(-time / 10e-6)
        expected = 10e-6 * math.log(10)
        for signals in ((fast, slow), (slow, fast)):
            settled = run_model.settling(time, signals, 0.0, 1e-3, 20e-6)
            self.assertLess(abs(settled - expected), 20e-9)
        self.assertEqual(run_model.settling(time, (fast, slow), 60e-6, 1e-3, 20e-6), 60e-6)
        with self.assertRaises(run_model.ModelError):
            run_model.settling(time, (fast, 0.01 * np.exp(-time / 100e-6)), 0.0, 1e-3, 20e-6)


class InputTest(unittest.TestCase):
    def test_bad_parameter_files_fail(self):
        for case, message in (("model_missing_name.params", "missing weight_low"),
                               ("model_garbled.params", "not a line of name = value"),
                               ("model_bad_number.params", "has no number"),
                               ("model_unknown_name.params", "unknown parameter weight_bandpass"),
                               ("model_twice.params", "weight_input given twice"),
                               ("model_absent.params", "no such parameter file")):
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                code, figures, output = run(CASES / case, "--measure", "f0", "--work", folder)
                self.assertNotEqual(code, 0)
                self.assertEqual(figures, {})
                self.assertIn(message, output)

    def test_missing_damping_weight_fails(self):
        text = (CASES / "model_ideal.params").read_text()
        self.assertIn("weight_damp = 0\n", text)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "undamped.params"
            path.write_text(text.replace("weight_damp = 0\n", ""))
            code, figures, output = run(path, "--measure", "f0", "--work", folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("missing weight_damp", output)

    def test_vvp_exit_status(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = run_model.Bench(CASES / "model_ideal.params", folder, 10e-9, 300)
            image = bench.compile(1)
            common = ["vvp", "-n", str(image), "+mode=wake", f"+out={folder}/wake.txt", "+stop=1e-6"]
            for plusargs, message in (([], "no +model_params"),
                                      ([f"+model_params={folder}/absent.params"], "cannot open"),
                                      ([f"+model_params={CASES / 'model_garbled.params'}"], "not a line")):
                with self.subTest(plusargs=plusargs):
                    done = subprocess.run(common + plusargs, capture_output=True, text=True)
                    self.assertNotEqual(done.returncode, 0)
                    self.assertIn(message, done.stdout + done.stderr)
            done = subprocess.run(common + [f"+model_params={CASES / 'model_ideal.params'}"], capture_output=True,
                                  text=True)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.txt"
            header = "time in0 hp0 bp0 lp0 awake0\n"
            for text in ("", header, header + "0 0 0 0 0 1\n1e-8 0 0 x 0 1\n", header + "0 0 0 0 0 1\n1e-8 0 0 0 0\n",
                         "time in0 hp0 bp0 lp0\n0 0 0 0 0\n1e-8 0 0 0 0\n"):
                with self.subTest(text=text):
                    path.write_text(text)
                    with self.assertRaises(run_model.ModelError):
                        run_model.read_record(path, 1)
            path.write_text(header + "0 0 0 0 0 1\n1e-8 0 0 0 0 1\n")
            time, traces = run_model.read_record(path, 1)
            self.assertEqual(len(time), 2)
            path.unlink()
            with self.assertRaises(run_model.ModelError):
                run_model.read_record(path, 1)


if __name__ == "__main__":
    unittest.main()
