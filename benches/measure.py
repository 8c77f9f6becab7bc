import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


OUTPUTS = ("hp", "bp", "lp")


def number(word):
    try:
        return float(word)
    except ValueError:
        return None


def read_rows(path):
    """The numeric rows of a wrdata file, after the line of names that wr_vecnames adds."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows, named = [], False
    with open(path, errors="replace") as stream:
        for line_number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            values = [number(word) for word in words]
            if None in values:
                if not rows and not named and values.count(None) == len(values):
                    named = True
                    continue
                raise MeasureError(f"{path}:{line_number}: not a row of numbers: {line.strip()[:60]}")
            if not all(map(math.isfinite, values)):
                raise MeasureError(f"{path}:{line_number}: a value is not finite")
            if rows and len(values) != len(rows[0]):
                raise MeasureError(f"{path}:{line_number}: {len(values)} columns where the file has {len(rows[0])}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    if len(rows) < 2:
        raise MeasureError(f"{path}: one row only")
    return np.array(rows)


def read_wrdata(path, count=None, complex_values=False):
    """The scale and vectors of a wrdata file, in either layout.

    wrdata writes each vector with its own scale column (x y x y, or x re im for complex
    vectors), or one scale column first when wr_singlescale is set. count is the number of
    vectors expected, or None to take what the file holds.
    """
    table = read_rows(path)
    columns = table.shape[1]
    width = 3 if complex_values else 2
    inner = width - 1
    layouts = []
    if columns % width == 0 and np.array_equal(table[:, ::width], np.repeat(table[:, :1], columns // width, axis=1)):
        layouts.append(("each", columns // width))
    if (columns - 1) % inner == 0 and columns > 1:
        layouts.append(("single", (columns - 1) // inner))
    if count is not None:
        layouts = [layout for layout in layouts if layout[1] == count]
    if not layouts:
        kind = "complex" if complex_values else "real"
        wanted = f"{count} {kind} vectors" if count is not None else f"{kind} vectors"
        raise MeasureError(f"{path}: {columns} columns do not hold {wanted} in wrdata's layout")
    layout, found = layouts[0]
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale column does not rise")
    vectors = []
    for index in range(found):
        start = index * width + 1 if layout == "each" else index * inner + 1
        vector = table[:, start]
        if complex_values:
            vector = vector + 1j * table[:, start + 1]
        vectors.append(vector)
    return scale, vectors


def harmonics(time, signal, frequency, periods, count=9):
    """Complex amplitudes (volts peak) of harmonics 1..count over the last whole periods."""
    if frequency <= 0 or periods < 1:
        raise MeasureError("the frequency and the number of periods must be positive")
    period = 1 / frequency
    end = time[-1]
    start = end - periods * period
    if start < time[0] - 1e-3 * period:
        raise MeasureError(f"the record lasts {(time[-1] - time[0]) * 1e6:.4g} us, less than {periods} periods")
    inside = (time >= start - 1e-9 * period) & (time <= end)
    steps = np.diff(time[inside]) if inside.sum() > 1 else np.array([period])
    # resampling needs at least 100 points a period to keep interpolation errors below -100 dB
    if steps.max() > period / 100:
        raise MeasureError(f"time step {steps.max() * 1e6:.3g} us is over 1/100 of a period; set the transient's largest step")
    points = 1024 * int(periods)
    grid = start + np.arange(points) * (periods * period / points)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * (grid - start)
    orders = np.arange(1, count + 1)
    return np.array([2 / points * np.sum(values * np.exp(-1j * order * phase)) for order in orders])


def thd(time, signal, frequency, periods, count=9):
    amplitudes = np.abs(harmonics(time, signal, frequency, periods, count))
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise MeasureError("no fundamental")

    def ratio_db(value):
        return 20 * math.log10(max(value, 1e-300) / fundamental)

    return {
        "thd_db": ratio_db(math.sqrt(np.sum(amplitudes[1:] ** 2))),
        "hd2_db": ratio_db(amplitudes[1]),
        "hd3_db": ratio_db(amplitudes[2]),
        "amplitude_v": fundamental,
        "amplitude_vpp": 2 * fundamental,
    }


def settle(time, vectors, release, window=10e-6, common_tolerance=10e-3, differential_tolerance=2e-3):
    """Wake-up time from the six outputs hpp hpn bpp bpn lpp lpn, and the output that set it."""
    if len(vectors) != 6:
        raise MeasureError(f"{len(vectors)} vectors where hpp hpn bpp bpn lpp lpn are needed")
    end = time[-1]
    if end - window <= release:
        raise MeasureError(f"the run ends {(end - release) * 1e6:.4g} us after release, within the {window * 1e6:.4g} us final window")
    last = time >= end - window
    if last.sum() < 2:
        raise MeasureError("fewer than two points in the final window")
    after = time >= release
    latest, slowest = release, None
    for index, name in enumerate(OUTPUTS):
        positive, negative = vectors[2 * index], vectors[2 * index + 1]
        for label, signal, tolerance in (("common mode", (positive + negative) / 2, common_tolerance),
                                         ("differential", positive - negative, differential_tolerance)):
            final = signal[last].mean()
            away = np.abs(signal - final)
            if away[last].max() > tolerance / 2:
                raise MeasureError(f"{name} {label} moves {away[last].max() * 1e3:.3g} mV in the final window; run longer")
            outside = np.nonzero(after & (away > tolerance))[0]
            if not len(outside):
                continue
            at = outside[-1]
            # cross the tolerance between the last point outside and the next one
            fraction = (away[at] - tolerance) / (away[at] - away[at + 1])
            crossing = time[at] + fraction * (time[at + 1] - time[at])
            if crossing > latest:
                latest, slowest = crossing, f"{name} {label}"
    return {"t_wake_us": (latest - release) * 1e6}, slowest


# the bias works while VCM lies in this range, and an output while its common mode lies this near VCM
VCM_RANGE = (0.52, 0.68)
COMMON_WINDOW = 0.05


def working(time, outputs, run, vcm, start, stop, run_high):
    """Fails unless RUN is high, VCM is biased and every output sits at its working common mode from start to stop."""
    if len(outputs) != 6:
        raise MeasureError(f"{len(outputs)} vectors where hpp hpn bpp bpn lpp lpn are needed")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points from {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    span = f"from {start * 1e6:.4g} to {stop * 1e6:.4g} us"
    if run[inside].min() < run_high:
        raise MeasureError(f"RUN falls to {run[inside].min():.3g} V {span}, under {run_high:.3g} V; the op-amps are not running")
    if vcm[inside].min() < VCM_RANGE[0] or vcm[inside].max() > VCM_RANGE[1]:
        raise MeasureError(f"VCM spans {vcm[inside].min():.3g} to {vcm[inside].max():.3g} V {span}, outside "
                           f"{VCM_RANGE[0]:g} to {VCM_RANGE[1]:g} V; the bias is not working")
    for index, name in enumerate(OUTPUTS):
        common = (outputs[2 * index] + outputs[2 * index + 1]) / 2 - vcm
        away = np.abs(common[inside]).max()
        if away > COMMON_WINDOW:
            raise MeasureError(f"{name} common mode lies {away * 1e3:.4g} mV from VCM {span}, more than "
                               f"{COMMON_WINDOW * 1e3:g} mV; the output is not at its working point")


# an output farther than this from VCM has left its working swing on the way to a rail
SWING_WINDOW = 0.6


def bounded(time, outputs, run, vcm, run_high, window=SWING_WINDOW):
    """Least and greatest output from RUN's rise to the end, failing when one leaves VCM +- window."""
    if len(outputs) != 6:
        raise MeasureError(f"{len(outputs)} vectors where hpp hpn bpp bpn lpp lpn are needed")
    vectors = [*outputs, run, vcm]
    if any(len(vector) != len(time) for vector in vectors) or not np.all(np.isfinite(vectors)):
        raise MeasureError("the outputs, RUN and VCM are not finite vectors on the time scale")
    high = np.nonzero(run >= run_high)[0]
    if not len(high):
        raise MeasureError(f"RUN never reaches {run_high:.3g} V; the op-amps never start")
    after = slice(high[0], None)
    if len(time[after]) < 2:
        raise MeasureError("fewer than two points after RUN rises")
    least, greatest = np.inf, -np.inf
    for index, name in enumerate(OUTPUTS):
        for side, signal in (("p", outputs[2 * index]), ("n", outputs[2 * index + 1])):
            away = signal[after] - vcm[after]
            worst = int(np.argmax(np.abs(away)))
            if abs(away[worst]) > window:
                raise MeasureError(f"{name}{side} reaches {signal[after][worst]:.3g} V at {time[after][worst] * 1e6:.4g} us, "
                                   f"{away[worst] * 1e3:+.4g} mV from VCM, beyond +-{window * 1e3:g} mV after RUN rises")
            least, greatest = min(least, signal[after].min()), max(greatest, signal[after].max())
    return {"output_least_v": least, "output_greatest_v": greatest}


def threshold(text):
    """A threshold in volts, or the last number on the first line of a file that holds it."""
    try:
        return float(text)
    except ValueError:
        pass
    if not os.path.isfile(text):
        raise MeasureError(f"--vt {text}: neither a number nor a file")
    with open(text, errors="replace") as stream:
        words = next((line.split() for line in stream if line.split()), [])
    try:
        return float(words[-1])
    except (IndexError, ValueError):
        raise MeasureError(f"{text}: no threshold on its first line") from None


# what the tune bench writes in a mismatch sample, which it judges on Q alone
SKIPPED = "mismatch sample without the full-swing runs"


def skipped_triode(waveform, marker):
    """True when the bench skipped its full-swing runs and said so in the marker file, False when it ran them."""
    if not marker or not os.path.exists(marker):
        return False
    if os.path.exists(waveform):
        raise MeasureError(f"{waveform} and {marker} are both there; a run either has its full-swing runs or skips them")
    text = pathlib.Path(marker).read_text(errors="replace").strip()
    if text != SKIPPED:
        raise MeasureError(f"{marker}: {text[:60]!r} is not the note of a mismatch sample")
    return True


def triode(time, vectors, threshold):
    """Least gate overdrive over the highest terminal: vectors are the gate, then every terminal."""
    if len(vectors) < 2:
        raise MeasureError("the gate and at least one terminal are needed")
    gate, terminals = vectors[0], np.array(vectors[1:])
    margin = gate[None, :] - threshold - terminals
    terminal, at = np.unravel_index(np.argmin(margin), margin.shape)
    return {"triode_mv": margin[terminal, at] * 1e3}, int(terminal) + 1, time[at]


def tian(first, second, mode):
    """Loop gain T from the two Tian runs.

    Each run holds the complex vectors v(dp) v(dn) v(lp) v(ln) i(vprobep) i(vproben), and may
    add the op-amp inputs v(ip) v(in): d is the driver side of the break, l the load side, and
    the probe sources are written vprobe l d (plus terminal at the load side). Run 1 injects
    1 V through the probe sources, run 2 injects 1 A into the driver nodes, with opposite signs
    on the two sides for dm and equal ones for cm. With a and b the driver node voltage of runs
    1 and 2, and p and q the current into the load side, Tian's return ratio is
    T = 1/(1 + a - q + 2(p b - a q)) - 1.
    """
    sign = {"dm": -1, "cm": 1}[mode]

    def combine(positive, negative):
        return (positive + sign * negative) / 2

    a = combine(first[0], first[1])
    injected = combine(first[2], first[3]) - a
    if np.max(np.abs(injected - 1)) > 1e-3:
        raise MeasureError(f"run 1 does not inject 1 V in mode {mode} (found {np.abs(injected).mean():.3g} V); check the probe signs and the mode")
    b = combine(second[0], second[1])
    if np.max(np.abs(combine(second[2], second[3]) - b)) > 1e-6 * max(1.0, np.max(np.abs(b))):
        raise MeasureError("run 2 has a voltage across the probe sources; it must inject current only")
    p = -combine(first[4], first[5])
    q = -combine(second[4], second[5])
    return 1 / (1 + a - q + 2 * (p * b - a * q)) - 1


def unity(frequency, gain):
    """Index and fraction of the first fall of |gain| through 1, on log frequency and dB."""
    level = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if not len(falls):
        return None
    at = falls[0]
    fraction = level[at] / (level[at] - level[at + 1])
    crossing = math.exp(math.log(frequency[at]) + fraction * (math.log(frequency[at + 1]) - math.log(frequency[at])))
    return at, fraction, crossing


def loop(frequency, first, second, mode, above=0.0):
    """Phase margin and crossover of the loop, and the loaded open-loop gain where the op-amp inputs are given.

    The crossover is sought from the frequency above on, where an outer loop (the biquad's own,
    whose return ratio is negative real below f0) no longer adds to the op-amp's local loop.
    """
    full = tian(first, second, mode)
    start = int(np.searchsorted(frequency, above))
    if start >= len(frequency) - 1:
        raise MeasureError(f"no frequencies above {above:.3g} Hz")
    gain = full[start:]
    # a reversed probe turns T by 180 deg, into the second quadrant where no stable loop starts
    if gain[0].real <= 0 and gain[0].imag >= 0:
        raise MeasureError("the loop gain at the lowest frequency is not in the right half or below the axis; check the probe direction and the mode")
    lowest = frequency
    frequency = frequency[start:]
    found = unity(frequency, gain)
    if found is None:
        raise MeasureError(f"|T| never falls through 1 in {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    at, fraction, crossing = found
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margin = 180 + phase[at] + fraction * (phase[at + 1] - phase[at])
    values = {f"pm_{mode}_deg": margin, f"crossover_{mode}_mhz": crossing / 1e6}
    if len(first) == 8 and mode == "dm":
        # loaded open-loop gain A = T/beta, with beta = v(input)/v(load side). Below f0 the
        # biquad's outer loop feeds the input as well and beta grows past 1, where T/beta is
        # no longer the op-amp's own gain, so a0 is read at the first frequency with |beta| <= 1
        load = (first[2] - first[3]) / 2
        feedback = (first[6] - first[7]) / 2 / load
        open_loop = full / feedback
        passive = np.nonzero(np.abs(feedback) <= 1)[0]
        if not len(passive):
            raise MeasureError("the feedback factor exceeds 1 at every frequency")
        found = unity(lowest, open_loop)
        if found is None:
            raise MeasureError("the open-loop gain never falls through 1")
        values["a0_db"] = 20 * math.log10(abs(open_loop[passive[0]]))
        values["a0_khz"] = lowest[passive[0]] / 1e3
        values["ugb_mhz"] = found[2] / 1e6
    return values


# the kit's triode nfet_g5v0d10v5 reads about 0.82 of 4kT(ga + gb) at Vds = 0; outside this window the check fails
CELL_RATIO = (0.6, 1.05)
TUNING_NETS = ("xdut.xcore.vtune_i", "xdut.xcore.vb_i")


def noise_ratio(text):
    """The cell's noise over 4kT(ga + gb) as the noise deck printed it, or None with a note when it is implausible."""
    values = re.findall(r"(?m)^cell_noise_ratio\s*=\s*(\S+)\s*$", text)
    ratio = number(values[0]) if len(values) == 1 else None
    if ratio is None or not math.isfinite(ratio):
        print("note: the noise deck printed no cell noise ratio")
        return None
    if not CELL_RATIO[0] <= ratio <= CELL_RATIO[1]:
        print(f"note: the cell noise ratio {ratio:.4g} is outside {CELL_RATIO[0]} to {CELL_RATIO[1]}")
        return None
    return ratio


def statements(path):
    """A netlist's statements in lower case, continuation lines joined and comments dropped."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    lines = []
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        line = line.split(";")[0].rstrip().lower()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def tuned_devices(paths, nets=TUNING_NETS):
    """Paths of the MOS devices whose gate lies on one of the given top-level nets."""
    subckts, top, current = {}, [], None
    for path in paths:
        for line in statements(path):
            words = line.split()
            if words[0] == ".subckt":
                current = [word for word in words[2:] if "=" not in word and word != "params:"], []
                subckts[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("x"):
                (current[1] if current else top).append([word for word in words if "=" not in word])
    found = set()

    def walk(instances, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError("the netlist nests more than 20 levels")
        for words in instances:
            name, nodes, model = words[0], words[1:-1], words[-1]
            actual = [node if node == "0" else mapping.get(node, prefix + node) for node in nodes]
            if model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(actual):
                    raise MeasureError(f"{prefix}{name}: {len(actual)} nodes on {model}, which has {len(ports)} ports")
                walk(body, f"{prefix}{name}.", dict(zip(ports, actual)), depth + 1)
            elif "fet" in model and len(actual) == 4 and actual[1] in nets:
                found.add(prefix + name)

    walk(top, "", {}, 0)
    return found


def corrected_noise(parts, netlists, ratio, nets=TUNING_NETS):
    """Integrated output noise with the cells' share divided by the kit's ratio, from ngspice's noise2 vectors."""
    totals, overall = {}, None
    if not os.path.isfile(parts):
        raise MeasureError(f"{parts}: no such file")
    for line_number, line in enumerate(pathlib.Path(parts).read_text(errors="replace").splitlines(), 1):
        match = re.match(r"^onoise_total(?:\.m\.(\S+)\.msky130_fd_pr__[np]fet_\w+)?\s*=\s*(\S+)$", line.strip())
        if not match:
            continue
        value = number(match[2].replace("-nan", "nan"))
        if value is None or value < 0 or (match[1] is None and not math.isfinite(value)):
            raise MeasureError(f"{parts}:{line_number}: not a noise figure: {line.strip()[:80]}")
        if match[1] is None:
            overall = value
        else:
            totals[match[1]] = value
    if overall is None:
        raise MeasureError(f"{parts}: no onoise_total")
    cells = {cell for cell in tuned_devices(netlists, nets) if cell.startswith("xdut.")}
    if not cells:
        raise MeasureError("no device has its gate on the tuning nets")
    missing = sorted(cell for cell in cells if cell not in totals or not math.isfinite(totals[cell]))
    if missing:
        raise MeasureError(f"{len(missing)} cell devices have no finite noise figure, {missing[0]} first")
    # fully-on switches elsewhere read nan, and ngspice leaves them out of the total
    unread = sorted(name for name, value in totals.items() if not math.isfinite(value))
    if unread:
        print(f"note: {len(unread)} devices outside the cells read nan noise, {unread[0]} first")
    share = sum(totals[cell] ** 2 for cell in cells)
    if share > overall ** 2 * (1 + 1e-6):
        raise MeasureError("the cells' noise exceeds the total")
    return math.sqrt(overall ** 2 + share * (1 / ratio - 1)), share / overall ** 2, len(cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.py", description="measurements of the tonebiquad benches")
    parser.add_argument("kind", choices=["thd", "settle", "triode", "loop", "noise"])
    parser.add_argument("files", nargs="+", help="wrdata files (settle: hpp hpn bpp bpn lpp lpn run vcm; loop: run 1, then run 2; noise: the noise2 vectors, then the netlists)")
    parser.add_argument("--frequency", type=float, help="thd: fundamental in Hz")
    parser.add_argument("--periods", type=int, default=5, help="thd: whole periods at the end of the run")
    parser.add_argument("--harmonics", type=int, default=9, help="thd: highest harmonic")
    parser.add_argument("--release", type=float, help="settle: time in s at which the release reaches the filter")
    parser.add_argument("--window", type=float, default=10e-6, help="settle: final window in s")
    parser.add_argument("--run-high", type=float, default=1.4, help="settle: least RUN level in V over the final window, and from which the outputs must stay near VCM")
    parser.add_argument("--vt", help="triode: replica threshold in V, or a wrdata file of it")
    parser.add_argument("--skipped", help="triode: the note that a mismatch sample writes in place of its full-swing runs")
    parser.add_argument("--mode", choices=["dm", "cm"], help="loop: differential or common-mode loop")
    parser.add_argument("--above", type=float, default=0.0, help="loop: lowest frequency in Hz for the crossover")
    parser.add_argument("--log", help="noise: the noise deck's log, with its cell noise ratio")
    arguments = parser.parse_args(argv)
    kind = arguments.kind
    try:
        if kind == "noise" and len(arguments.files) < 2 or kind != "noise" and len(arguments.files) != (2 if kind == "loop" else 1):
            raise MeasureError("loop takes two files, noise two or more, the other kinds one")
        needed = {"thd": "frequency", "settle": "release", "triode": "vt", "loop": "mode", "noise": "log"}[kind]
        if getattr(arguments, needed) is None:
            raise MeasureError(f"{kind} needs --{needed}")
        if kind == "thd":
            time, vectors = read_wrdata(arguments.files[0])
            if len(vectors) > 2:
                raise MeasureError(f"{len(vectors)} vectors where the differential output, or its two sides, is needed")
            signal = vectors[0] - vectors[1] if len(vectors) == 2 else vectors[0]
            values = thd(time, signal, arguments.frequency, arguments.periods, arguments.harmonics)
        elif kind == "settle":
            time, vectors = read_wrdata(arguments.files[0], 8)
            working(time, vectors[:6], vectors[6], vectors[7], time[-1] - arguments.window, time[-1], arguments.run_high)
            swing = bounded(time, vectors[:6], vectors[6], vectors[7], arguments.run_high)
            values, slowest = settle(time, vectors[:6], arguments.release, arguments.window)
            values.update(swing)
            print(f"slowest output: {slowest or 'none'}")
        elif kind == "triode" and skipped_triode(arguments.files[0], arguments.skipped):
            print("note: a mismatch sample, judged on Q alone, has no triode margin")
            values = {}
        elif kind == "triode":
            time, vectors = read_wrdata(arguments.files[0])
            values, terminal, at = triode(time, vectors, threshold(arguments.vt))
            print(f"worst terminal: column {terminal} at {at * 1e6:.4g} us")
        elif kind == "noise":
            if not os.path.isfile(arguments.log):
                raise MeasureError(f"{arguments.log}: no such file")
            ratio = noise_ratio(pathlib.Path(arguments.log).read_text(errors="replace"))
            if ratio is None:
                raise MeasureError("the cell noise check failed, so the cells' share can't be corrected")
            corrected, share, _ = corrected_noise(arguments.files[0], arguments.files[1:], ratio)
            values = {"vn_bp_corrected_uv": corrected * 1e6, "cell_share": share}
        else:
            runs = []
            for path in arguments.files:
                frequency, vectors = read_wrdata(path, complex_values=True)
                if len(vectors) not in (6, 8):
                    raise MeasureError(f"{path}: {len(vectors)} vectors where 6 or 8 are needed")
                runs.append((frequency, vectors))
            (frequency, first), (other, second) = runs
            if len(first) != len(second) or not np.allclose(frequency, other, rtol=1e-9):
                raise MeasureError("the two runs differ in vectors or frequencies")
            values = loop(frequency, first, second, arguments.mode, arguments.above)
    except MeasureError as error:
        print(f"measure.py {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"measure.py {kind}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
