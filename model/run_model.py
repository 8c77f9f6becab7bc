import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
SOURCES = [HERE / "tonebiquad_model.sv", HERE / "model_bench.sv", HERE.parent / "rtl" / "tonebiquad_ctrl.sv"]
COLUMNS = ("in", "hp", "bp", "lp", "awake")
OUTPUTS = ("hp", "bp", "lp")
BIAS_AT = 1e-6
RUN_AT = 9e-6
# the wakeup bench's power-down release, run length, final window and differential tolerance
RELEASE = 5e-6
WAKE_STOP = 260e-6
WAKE_WINDOW = 10e-6
WAKE_BAND = 2e-3
LADDER = 8
CEILING_VPP = 20.0
FLOOR_VPP = 0.01
THRESHOLDS = (("bp_vpp_thd_1pct", 0.01, "1 %"), ("bp_vpp_thd_50db", 10 ** (-50 / 20), "-50 dB"))


class ModelError(Exception):
    pass


class Bench:
    def __init__(self, params, work, step, timeout):
        self.params = Path(params).resolve()
        self.work = Path(work).resolve()
        self.step = step
        self.timeout = timeout
        self.runs = 0
        if not self.params.is_file():
            raise ModelError(f"{params}: no such parameter file")
        self.work.mkdir(parents=True, exist_ok=True)

    def compile(self, instances):
        image = self.work / f"model_bench_{instances}.vvp"
        command = ["iverilog", "-g2012", "-Wall", "-s", "model_bench", "-P", f"model_bench.INSTANCES={instances}",
                   "-P", f"model_bench.STEP_S={self.step!r}", "-o", str(image), *map(str, SOURCES)]
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=self.timeout)
        except FileNotFoundError:
            raise ModelError("iverilog is not on PATH")
        except subprocess.TimeoutExpired:
            raise ModelError("iverilog timed out")
        if done.returncode != 0 or not image.is_file():
            raise ModelError(f"iverilog failed:\n{(done.stdout + done.stderr).strip()}")
        return image

    def simulate(self, mode, amplitudes, stop, record, **settings):
        """One run of the bench. Returns its time column, each instance's columns and wake times."""
        image = self.compile(len(amplitudes))
        self.runs += 1
        out = self.work / f"{mode}_{self.runs}.txt"
        if out.exists():
            out.unlink()
        plusargs = {"model_params": self.params, "mode": mode, "out": out, "bias_at": BIAS_AT, "run_at": RUN_AT,
                    "record": record, "stop": stop, **settings}
        plusargs.update((f"amplitude{index}", value) for index, value in enumerate(amplitudes))
        command = ["vvp", "-n", str(image), *(f"+{name}={plusarg(value)}" for name, value in plusargs.items())]
        try:
            done = subprocess.run(command, cwd=self.work, capture_output=True, text=True, timeout=self.timeout)
        except FileNotFoundError:
            raise ModelError("vvp is not on PATH")
        except subprocess.TimeoutExpired:
            raise ModelError(f"vvp timed out after {self.timeout} s in {mode}")
        output = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", output):
            raise ModelError(f"vvp failed in {mode} (exit {done.returncode}):\n{output.strip()[-2000:]}")
        if "$finish called" not in output:
            raise ModelError(f"vvp ended {mode} without finishing:\n{output.strip()[-2000:]}")
        woken = {}
        for match in re.finditer(r"^awake (\d+) (\S+)", done.stdout, re.M):
            woken.setdefault(int(match[1]), float(match[2]))
        time, traces = read_record(out, len(amplitudes))
        if len(time) > 1 and not np.allclose(np.diff(time), self.step, rtol=1e-6):
            raise ModelError(f"{out}: rows are not one step of {self.step} s apart")
        return time, traces, woken


def plusarg(value):
    return repr(float(value)) if isinstance(value, (float, np.floating)) else str(value)


def read_record(path, instances):
    if not path.is_file():
        raise ModelError(f"{path}: the bench wrote no record")
    with open(path) as stream:
        lines = stream.read().split("\n")
    names = ["time"] + [f"{column}{index}" for index in range(instances) for column in COLUMNS]
    if lines[0].split() != names:
        raise ModelError(f"{path}: the header is not the bench's: {lines[0][:60]}")
    rows = [line for line in lines[1:] if line.strip()]
    if not rows:
        raise ModelError(f"{path}: no rows")
    try:
        table = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}")
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise ModelError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    traces = [{column: table[:, 1 + index * len(COLUMNS) + position] for position, column in enumerate(COLUMNS)}
              for index in range(instances)]
    return table[:, 0], traces


def dtft(samples, frequencies, step):
    """Sum of samples[k] exp(-j 2 pi f k step) for each frequency."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    index = np.arange(len(samples))
    values = np.empty(len(frequencies), dtype=complex)
    for start in range(0, len(frequencies), 16):
        chunk = frequencies[start:start + 16]
        values[start:start + 16] = np.exp(-2j * np.pi * step * np.outer(chunk, index)) @ samples
    return values


def golden_peak(function, low, high, tolerance=1e-8):
    ratio = (math.sqrt(5) - 1) / 2
    inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
    value_low, value_high = function(inner_low), function(inner_high)
    while high - low > tolerance * high:
        if value_low > value_high:
            high, inner_high, value_high = inner_high, inner_low, value_low
            inner_low = high - ratio * (high - low)
            value_low = function(inner_low)
        else:
            low, inner_low, value_low = inner_low, inner_high, value_high
            inner_high = low + ratio * (high - low)
            value_high = function(inner_high)
    return (low + high) / 2


def bisect(function, low, high, tolerance=1e-9):
    value_low = function(low)
    if value_low * function(high) > 0:
        raise ModelError(f"no crossing between {low:.6g} and {high:.6g} Hz")
    while high - low > tolerance * high:
        middle = (low + high) / 2
        value = function(middle)
        if (value > 0) == (value_low > 0):
            low, value_low = middle, value
        else:
            high = middle
    return (low + high) / 2


def response(bench, amplitude, settle, record):
    """Small-signal step of one filter against an undriven twin, so that offset and wake-up cancel."""
    start = RUN_AT + settle
    time, (still, driven), woken = bench.simulate("response", [0.0, amplitude], start + record,
                                                  start - 10 * bench.step, start=start)
    if len(woken) != 2:
        raise ModelError("a filter never woke in the response run")
    if not (np.all(still["awake"] == 1) and np.all(driven["awake"] == 1)):
        raise ModelError(f"a filter was not awake {settle * 1e6:.4g} us after run, raise --settle")

    # the model reads the input half a step after the bench sets it, so outputs lag by a row
    drive = driven["in"][:-1]
    change = {name: (driven[name] - still[name])[1:] for name in OUTPUTS}
    steps = np.nonzero(np.diff(drive))[0] + 1
    if len(steps) != 1 or drive[0] != 0 or not math.isclose(drive[-1], amplitude, rel_tol=1e-9):
        raise ModelError("the record does not hold exactly one input step")
    first = steps[0]
    if not all(np.all(np.isfinite(change[name])) for name in OUTPUTS):
        raise ModelError("an output is not finite")
    peak = np.max(np.abs(change["bp"]))
    if peak == 0:
        raise ModelError("the band-pass output did not respond to the step")
    tail = len(change["bp"]) // 10
    if np.max(np.abs(change["bp"][-tail:])) > 1e-4 * peak:
        raise ModelError("the band-pass step response has not decayed by the end of the record, raise --record")

    step = bench.step
    impulse = np.diff(change["bp"])

    def gain(frequency):
        return abs(dtft(impulse, frequency, step)[0]) / amplitude

    grid = np.geomspace(1e3, 0.05 / step, 600)
    magnitude = np.abs(dtft(impulse, grid, step)) / amplitude
    top = int(np.argmax(magnitude))
    if top in (0, len(grid) - 1):
        raise ModelError(f"the band-pass peak lies at the edge of {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    f0 = golden_peak(gain, grid[top - 1], grid[top + 1])
    centre = gain(f0)
    below = np.nonzero(magnitude[:top] < centre / math.sqrt(2))[0]
    above = np.nonzero(magnitude[top:] < centre / math.sqrt(2))[0]
    if not len(below) or not len(above):
        raise ModelError("the band-pass -3 dB points lie outside the grid")
    half = lambda frequency: gain(frequency) - centre / math.sqrt(2)  # noqa: E731
    low = bisect(half, grid[below[-1]], f0)
    high = bisect(half, f0, grid[top + above[0]])

    end = change["lp"][-tail:]
    if np.ptp(end) > 1e-4 * max(abs(np.mean(end)), amplitude):
        raise ModelError("the low-pass step response has not settled by the end of the record")
    # the first maximum, past the samples that an excess delay leaves at zero
    slope = np.diff(change["bp"][first:])
    turning = np.nonzero((slope[:-1] > 0) & (slope[1:] <= 0))[0]
    if not len(turning):
        raise ModelError("the band-pass step response has no peak")
    return {
        "f0_hz": f0,
        "q": f0 / (high - low),
        "gain_bp": centre,
        "gain_lp": np.mean(end) / amplitude,
        "gain_hp": change["hp"][first] / amplitude,
        "bp_step_peak": change["bp"][first + turning[0] + 1] / amplitude,
        "startup": woken[1] - RUN_AT,
    }


def harmonics(time, signal, frequency, count):
    """Amplitudes of the fundamental and its harmonics by a least-squares fit with a constant."""
    phase = 2 * np.pi * frequency * (time - time[0])
    basis = [np.ones_like(time)]
    for order in range(1, count + 1):
        basis += [np.cos(order * phase), np.sin(order * phase)]
    solution = np.linalg.lstsq(np.column_stack(basis), signal, rcond=None)[0]
    return np.hypot(solution[1::2], solution[2::2])


def distortion(bench, frequency, gain, startup, targets, periods=8):
    """BP Vpp and THD (harmonics 2 to 5) of one filter per target Vpp, driven at frequency."""
    tau = 1 / (math.pi * frequency) * gain["q"]
    start = RUN_AT + startup + 12 * tau
    length = periods / frequency
    amplitudes = [target / 2 / gain["gain_bp"] for target in targets]
    time, traces, _ = bench.simulate("thd", amplitudes, start + length, start, frequency=frequency)
    points = []
    for trace in traces:
        signal = trace["bp"]
        if not np.all(np.isfinite(signal)) or np.max(np.abs(signal)) > 1e3:
            points.append((math.inf, math.inf))
            continue
        # beyond the cells' cubic fit the loop may beat for ever, which also counts as above the threshold
        try:
            points.append(thd(time, signal, frequency))
        except ModelError as error:
            print(f"note: {error}, so it counts as above the threshold")
            points.append((math.inf, math.inf))
    return points


def thd(time, signal, frequency, highest=5):
    """Vpp of the fundamental and THD of harmonics 2 to highest, from whole records and their halves."""
    whole = harmonics(time, signal, frequency, 9)
    middle = len(time) // 2
    early = harmonics(time[:middle], signal[:middle], frequency, 9)[0]
    late = harmonics(time[middle:], signal[middle:], frequency, 9)[0]
    if abs(early - late) > 1e-4 * whole[0]:
        raise ModelError(f"the band-pass output at {2 * whole[0]:.4g} Vpp is still settling")
    return 2 * whole[0], math.sqrt(np.sum(whole[1:highest] ** 2)) / whole[0]


def crossing(ladder, threshold):
    """The first pair of ladder points that brackets threshold, in order of amplitude."""
    for index, (_, ratio) in enumerate(ladder):
        if ratio >= threshold:
            return index
    return None


def thd_search(bench, frequency, gain, startup):
    targets = list(np.geomspace(FLOOR_VPP, CEILING_VPP, LADDER))
    ladder = list(zip(targets, distortion(bench, frequency, gain, startup, targets)))
    if ladder[0][1][1] >= THRESHOLDS[-1][1]:
        level = 20 * math.log10(ladder[0][1][1])
        raise ModelError(f"THD is {level:.1f} dB at {FLOOR_VPP} Vpp, the bottom of the search")

    # refine each bracket with points between its ends
    refine = []
    for _, threshold, _ in THRESHOLDS:
        index = crossing([point for _, point in ladder], threshold)
        if index is not None:
            refine += list(np.geomspace(ladder[index - 1][0], ladder[index][0], 6)[1:-1])
    if refine:
        refine = sorted(set(refine))
        ladder += list(zip(refine, distortion(bench, frequency, gain, startup, refine)))
        ladder.sort()

    values, notes = {}, []
    points = [point for _, point in ladder]
    for name, threshold, label in THRESHOLDS:
        index = crossing(points, threshold)
        if index is None:
            notes.append(f"note: THD of BP stays below {label} up to {CEILING_VPP:g} Vpp, so {name} is not given")
            continue
        (vpp_low, thd_low), (vpp_high, thd_high) = points[index - 1], points[index]
        if not math.isfinite(thd_high):
            raise ModelError(f"the filter diverged between {ladder[index - 1][0]:.4g} and {ladder[index][0]:.4g} Vpp")
        if vpp_high <= vpp_low:
            raise ModelError(f"the band-pass output falls from {vpp_low:.4g} to {vpp_high:.4g} Vpp as the input rises")
        slope = math.log(thd_high / thd_low) / math.log(vpp_high / vpp_low)
        values[name] = vpp_low * math.exp(math.log(threshold / thd_low) / slope)
    return values, notes


def wake(bench, offset):
    """Time from the power-down release until every output settles, at zero input and at a fixed input."""
    time, traces, woken = bench.simulate("wake", [0.0, offset], WAKE_STOP, 0.0, release=RELEASE)
    if len(woken) != 2:
        raise ModelError("a filter never woke after the power-down release")
    settled = [settling(time, [trace[name] for name in OUTPUTS], woken[index], WAKE_BAND, WAKE_WINDOW)
               for index, trace in enumerate(traces)]
    final = time >= time[-1] - WAKE_WINDOW
    zero, driven = ((moment - RELEASE) * 1e6 for moment in settled)
    return {"t_wake_zero_us": zero, "t_wake_offset_us": driven, "t_wake_us": max(zero, driven),
            "vos_lp_mv": 1e3 * np.mean(traces[0]["lp"][final]), "lowpass_final_mv": 1e3 * np.mean(traces[1]["lp"][final])}


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().split("\n"):
        line = line.strip()
        if line and line[0] not in "#*":
            name, _, value = line.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise ModelError(f"{path}: {name.strip()} has no number")
    return values


def lowpass_gain(values, frequency):
    """LP over input of the linear loop, without excess phase."""
    a, b, c = values["weight_input"], values["weight_band"], values["weight_low"]
    w1, w2 = 2 * np.pi * values["unity_band_hz"], 2 * np.pi * values["unity_low_hz"]
    s = 2j * np.pi * frequency
    return abs(-a * w1 * w2 / (s ** 2 + b * w1 * s + c * w1 * w2))


def lowpass_distortion(bench, frequency=10e3, vpp=1.0, settle=300e-6, periods=2, highest=9):
    """LP THD at the thd bench's point, with the same settling time and whole periods."""
    values = read_parameters(bench.params)
    amplitude = vpp / 2 / lowpass_gain(values, frequency)
    start = RUN_AT + values["startup_s"] + settle
    time, (trace,), _ = bench.simulate("thd", [amplitude], start + periods / frequency, start, frequency=frequency)
    signal = trace["lp"]
    if not np.all(np.isfinite(signal)) or not np.all(trace["awake"] == 1):
        raise ModelError("the low-pass output is not finite or the filter is not awake in the record")
    levels = harmonics(time, signal, frequency, highest)
    if abs(2 * levels[0] / vpp - 1) > 0.02:
        raise ModelError(f"the low-pass output is {2 * levels[0]:.4g} Vpp where {vpp:g} Vpp was aimed at")
    figures = {"lp_vpp": 2 * levels[0], "thd_lp_db": 20 * math.log10(math.sqrt(np.sum(levels[1:] ** 2)) / levels[0]),
               "hd3_lp_db": 20 * math.log10(levels[2] / levels[0])}
    notes = []
    # an offset under 1 uV leaves HD2 below -130 dB
    if values["cell_k2_per_v"] == 0 and values["cell_k4_per_v3"] == 0 and all(
            abs(values[name]) < 1e-6 for name in ("offset_summer_v", "offset_input_v", "offset_band_v", "offset_low_v")):
        notes.append("note: the cells are symmetric and no offset reaches 1 uV, as with no mismatch, so the model has no HD2")
    else:
        figures["hd2_lp_db"] = 20 * math.log10(levels[1] / levels[0])
    return figures, notes


def settling(time, signals, awake, band, window):
    """The later of awake and the first sample after which every signal stays within band of its final value."""
    final_rows = time >= time[-1] - window
    late = awake
    for signal in signals:
        if not np.all(np.isfinite(signal)):
            raise ModelError("an output is not finite")
        final = np.mean(signal[final_rows])
        if np.ptp(signal[final_rows]) > 0.1 * band:
            raise ModelError(f"an output still moves over the last {window * 1e6:.3g} us, raise --wake-record")
        outside = np.nonzero(np.abs(signal - final) > band)[0]
        if len(outside):
            late = max(late, time[min(outside[-1] + 1, len(time) - 1)])
    if late > time[-1] - window:
        raise ModelError("the outputs settle inside the final window, raise --wake-record")
    return late


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_model.py", description="figures of the tonebiquad real-number model")
    parser.add_argument("params", help="parameter file, lines of name = value")
    parser.add_argument("--measure", nargs="+", choices=["f0", "thd", "wake", "lowpass"], required=True)
    parser.add_argument("--work", required=True, help="folder for the compiled bench and its records")
    parser.add_argument("--step", type=float, default=10e-9, help="model step in s")
    parser.add_argument("--amplitude", type=float, default=1e-3, help="f0: input step in V")
    parser.add_argument("--settle", type=float, default=300e-6, help="f0: time from run to the step in s")
    parser.add_argument("--record", type=float, default=500e-6, help="f0: record after the step in s")
    parser.add_argument("--wake-input", type=float, default=0.0167, help="wake: the second case's input in V")
    parser.add_argument("--timeout", type=float, default=300, help="limit of each tool run in s")
    arguments = parser.parse_args(argv)
    try:
        bench = Bench(arguments.params, arguments.work, arguments.step, arguments.timeout)
        values, notes = {}, []
        if "f0" in arguments.measure or "thd" in arguments.measure:
            small = response(bench, arguments.amplitude, arguments.settle, arguments.record)
            startup = small.pop("startup")
            if "f0" in arguments.measure:
                values.update(small)
        if "thd" in arguments.measure:
            found, notes = thd_search(bench, small["f0_hz"], small, startup)
            values.update(found)
        if "wake" in arguments.measure:
            values.update(wake(bench, arguments.wake_input))
        if "lowpass" in arguments.measure:
            found, more = lowpass_distortion(bench)
            values.update(found)
            notes += more
    except ModelError as error:
        print(f"run_model.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"run_model.py: {name} is not finite", file=sys.stderr)
            return 1
    for note in notes:
        print(note)
    for name, value in values.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
