import contextlib
import io
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

import measure
import sequence

ROOT = sequence.ROOT
BOLTZMANN = 1.380649e-23
# where the sweep gives no output limit, the model clips at the swing over which the cell's curve is known
UNCLIPPED = 1.0
# the q part's first point, the search's start, with the blocks taken at the filter's aim
POINT_VTUNE = 2.6
POINT_F0_HZ = 100e3
# f0 grows about as VTUNE less this, the search's own rule, up to the search's highest VTUNE
CUT_IN_V = 2.13
HIGHEST_V = 2.95


def phasor(text, name):
    return complex(sequence.figure(text, f"{name}_re"), sequence.figure(text, f"{name}_im"))


def integrator(gain, frequency, name):
    """Unity-gain frequency and excess delay of an inverting integrator, gain = j fi/f e^(-j phi)."""
    ideal = gain / 1j
    if ideal.real <= 0:
        raise sequence.BenchError(f"the {name} integrator does not integrate with the sign of the filter (gain {gain:.4g})")
    lag = -math.atan2(ideal.imag, ideal.real)
    return abs(gain) * frequency, lag / (2 * math.pi * frequency)


def weight(gain, sign, name):
    """A summer weight's magnitude and its phase lag, where sign is the weight's sign in the filter."""
    ideal = gain * sign
    # not greater, so that a gain of nan fails too
    if not ideal.real > 0:
        raise sequence.BenchError(f"the summer's {name} weight has the wrong sign (gain {gain:.4g})")
    return abs(gain), -math.atan2(ideal.imag, ideal.real)


def damping(text):
    """The start damping's band-pass weight, the summer's band-pass gain with DAMP_B low less that with it high."""
    return weight(phasor(text, "summer_damped") - phasor(text, "summer_band"), 1, "start damping")[0]


def sweep(folder):
    """Both halves of the blocks' sweep, in one list of vectors ordered by the sweep."""
    up, upper = measure.read_wrdata(str(folder / "sweep_up.txt"), 8)
    down, lower = measure.read_wrdata(str(folder / "sweep_down.txt"), 8)
    if up[0] != 0 or down[0] != 0:
        raise measure.MeasureError(f"{folder}: the sweep does not run from 0 outward on both sides")
    return np.concatenate([-down[:0:-1], up]), [np.concatenate([low[:0:-1], high]) for low, high in zip(lower, upper)]


def cell_curve(drive, vectors, swing=1.0):
    """Second to fifth order of the unit cell's differential current, relative to its first, over the swing used."""
    current, voltage = vectors[0], vectors[1]
    used = np.abs(voltage) <= swing * (1 + 1e-6)
    if used.sum() < 20 or voltage[used].min() > -0.9 * swing or voltage[used].max() < 0.9 * swing:
        raise measure.MeasureError(f"the cell's sweep does not span +-{swing:g} V with 20 points")
    fit = np.polynomial.polynomial.polyfit(voltage[used], current[used], 5)
    if fit[1] <= 0:
        raise measure.MeasureError("the cell conducts with the wrong sign")
    return tuple(fit[2:] / fit[1])


def limits(drive, vectors, floor=0.1):
    """The summer's differential limit, the largest it reaches while it works, and its lower side's least voltage there.

    Points where the output latches with both sides high are left out. The output must have stopped following the
    sweep, by latching or by flattening, with its lower side under floor.
    """
    found = {}
    for name, plus, minus in (("hp", vectors[2], vectors[3]),):
        output, lower = plus - minus, np.minimum(plus, minus)
        middle = np.argmin(np.abs(drive))
        working = lower < (plus[middle] + minus[middle]) / 2
        slope = np.abs(np.gradient(output, drive))
        ends = []
        for side in (drive > 0, drive < 0):
            inside = np.nonzero(side & working)[0]
            if not len(inside):
                raise measure.MeasureError(f"the {name} output latches on the first step of the sweep")
            last = inside[np.argmax(np.abs(output[inside]))]
            stopped = not np.all(working[side]) or slope[last] < 0.5 * slope[middle]
            if not stopped or lower[last] > floor:
                raise measure.MeasureError(f"the {name} output does not reach its limit within the sweep, its lower side at "
                                           f"{lower[last]:.3g} V")
            ends.append((abs(output[last]), lower[last]))
        found[name] = (min(ends)[0], min(lowest for _, lowest in ends))
    return found


def integrator_limits(folder, floor=0.1):
    """Each integrator's differential limit, twice VCM less the least voltage of its lower side, from the tone each way.

    The lower side must reach floor and stop there while the upper side goes on, which shows the output at its limit.
    """
    found = {}
    for index, name in ((0, "bp"), (2, "lp")):
        ends = []
        for side in ("up", "down"):
            _, vectors = measure.read_wrdata(str(folder / f"limit_{side}.txt"), 5)
            plus, minus, vcm = vectors[index], vectors[index + 1], vectors[4]
            lower, upper = np.minimum(plus, minus), np.maximum(plus, minus)
            fall, rise = vcm[-1] - lower.min(), upper.max() - vcm[-1]
            if lower.min() > floor or rise < 1.2 * fall:
                raise measure.MeasureError(f"the {name} output does not reach its limit in the tone, its lower side at "
                                           f"{lower.min():.3g} V and its upper side {rise:.3g} V above VCM")
            ends.append((2 * fall, lower.min()))
        found[name] = (min(ends)[0], min(lowest for _, lowest in ends))
    return found


def mismatched(header):
    return re.search(r"(?im)^\s*\.param\s+mc_mm_switch\s*=\s*1\b", pathlib.Path(header).read_text()) is not None


def startup(path, release=1.0025e-6, tolerance=10e-3, window=0.05):
    """Time from RUN's rise until every output's common mode stays within tolerance of where it ends, near VCM."""
    time, vectors = measure.read_wrdata(path, 8)
    run, outputs, vcm = vectors[0], vectors[1:7], vectors[7]
    # run_on swings to VDDA, at least 3.0 V
    if run[0] > 0.5 or run[-1] < 2.5:
        raise measure.MeasureError(f"{path}: RUN did not rise")
    if abs(vcm[-1] - 0.6) > 0.05:
        raise measure.MeasureError(f"{path}: VCM ends at {vcm[-1]:.4g} V, off its 0.6 V working point")
    worst = 0.0
    for plus, minus in zip(outputs[0::2], outputs[1::2]):
        # a lone block's common mode ends some mV off VCM under mismatch
        away = (plus + minus) / 2 - vcm
        if abs(away[-1]) > window:
            raise measure.MeasureError(f"{path}: an output's common mode ends {away[-1] * 1e3:.3g} mV off VCM")
        off = np.abs(away - away[-1]) > tolerance
        if off.any():
            worst = max(worst, time[np.nonzero(off)[0][-1] + 1])
    if worst > time[-1] - 2e-6:
        raise measure.MeasureError(f"{path}: an output's common mode still moves within 2 us of the end")
    return max(worst - release, 0.0)


def block_nodesets(path):
    """The whole filter's operating point at the corner on the lone blocks' nets, which keeps the lone integrators off their VDDA latch."""
    blocks = {"xdut.xcore.xband.": "xband.", "xdut.xcore.xlow.": "xlow.", "xdut.xcore.xsummer.": "xsummer.", "xdut.xcore.xbias.": "xbias.",
              "xdut.xcore.xshift_bias.": "xshift_bias.", "xdut.xcore.xshift_run.": "xshift_run."}
    shared = ("xdut.xcore.vbp", "xdut.xcore.vbpc", "xdut.xcore.vbn", "xdut.xcore.vcm", "xdut.xcore.vtune_i", "xdut.xcore.vb_i",
              "xdut.xcore.bias_on", "xdut.xcore.bias_off", "xdut.xcore.run_on", "xdut.xcore.run_off")
    outputs = {"hpp": "sum_outp", "hpn": "sum_outn", "bpp": "band_outp", "bpn": "band_outn", "lpp": "low_outp", "lpn": "low_outn"}
    if not path.is_file():
        raise sequence.BenchError(f"{path} is missing")
    text = path.read_text()
    # each lone block's outputs where the filter's are, since an output left free can start on the VDDA latch
    lines = [f".nodeset v({outputs[name]})={value}" for name, value in re.findall(r"(?m)^(hp[pn]|bp[pn]|lp[pn]) = (\S+)$", text)]
    for name, value in re.findall(r"(?m)^(xdut\.xcore\.[\w.]+) = (\S+)$", text):
        prefix = next((prefix for prefix in blocks if name.startswith(prefix)), None)
        if prefix:
            lines.append(f".nodeset v({blocks[prefix]}{name[len(prefix):]})={value}")
        elif name in shared:
            lines.append(f".nodeset v({name[len('xdut.xcore.'):]})={value}")
    if len(lines) < 100:
        raise sequence.BenchError(f"{path} gives {len(lines)} nodesets for the lone blocks")
    return lines


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))


def run_model(parameters, *measurements):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    done = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), str(parameters), "--work", str(folder / "model"),
                           "--measure", *measurements], capture_output=True, text=True, timeout=900)
    text = done.stdout + done.stderr
    (folder / f"model_{'_'.join(measurements)}.log").write_text(text)
    print(text)
    if done.returncode:
        raise sequence.BenchError(f"the model exited with {done.returncode}")
    return text


def noise(parameters):
    """Dynamic range from the model's 1 % THD point down to the corrected output noise, or a note."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    text = sequence.simulate("noise", "noise.sp", {})
    ratio = measure.noise_ratio(text)
    if ratio is None:
        print("note: the noise-cell check failed, so no dynamic range is given")
        return
    corrected, share, _ = measure.corrected_noise(str(folder / "noise_parts.txt"), [os.environ["SIGNOFF_NETLIST"], str(folder / "noise.sp")], ratio)
    print(f"vn_bp_corrected_uv = {corrected * 1e6:.6g}")
    print(f"cell_share = {share:.6g}")
    thd = run_model(parameters, "thd")
    for name in ("bp_vpp_thd_50db", "bp_vpp_thd_1pct"):
        if not any(line.startswith(f"{name} =") for line in thd.splitlines()):
            print(f"note: the model gives no {name}")
            continue
        level = sequence.figure(thd, name) / (2 * math.sqrt(2)) / corrected
        label = "dr_bp_db" if name.endswith("1pct") else "dr_bp_thd_50db_db"
        print(f"{label} = {20 * math.log10(level):.6g}")


def blocks(search, sweeps):
    """The model's parameters from the blocks alone at the corner, at the VTUNE that the search found."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vtune, f0 = sequence.figure(search, "tuned_vtune"), sequence.figure(search, "tuned_f0_hz")
    nodesets = block_nodesets(folder / "filter_op.txt")
    # a mismatch sample takes no tones, whose transient stalled in three of five samples at tt
    sample = mismatched(os.environ["SIGNOFF_HEADER"])
    tones = sweeps and not sample
    text = sequence.simulate("blocks", "model_blocks.sp", {"vtune": vtune, "tone": f0, "sweeps": int(sweeps), "tones": int(tones)},
                             nodesets)
    unity_band, delay_band = integrator(phasor(text, "band"), f0, "band-pass")
    unity_low, delay_low = integrator(phasor(text, "low"), f0, "low-pass")
    weight_input, _ = weight(phasor(text, "summer_input"), -1, "input")
    weight_band, _ = weight(phasor(text, "summer_band"), 1, "band-pass")
    weight_low, summer_lag = weight(phasor(text, "summer_low"), -1, "low-pass")
    weight_damp = damping(text)
    print(f"weight_damp = {weight_damp:.6g}")
    # q comes from a 1 mV step, where a linear cell serves
    k2 = k3 = k4 = k5 = 0.0
    limit = dict.fromkeys(("hp", "bp", "lp"), (UNCLIPPED, math.nan))
    measured = False
    if sweeps:
        drive, vectors = sweep(folder)
        k2, k3, k4, k5 = cell_curve(drive, vectors)
    if tones:
        try:
            limit.update(limits(drive, vectors))
            limit.update(integrator_limits(folder))
            measured = True
        except measure.MeasureError as error:
            print(f"note: {error}, so the model clips at the cell's fitted {UNCLIPPED:g} V and gives no dynamic range")
    elif sweeps:
        print(f"note: a mismatch sample measures no output limits, so the model clips at the cell's fitted {UNCLIPPED:g} V "
              f"and gives no dynamic range")
    # the lone summer's output is its op-amp's offset times its noise gain, and the input's common mode adds to it
    alone = sequence.figure(text, "summer_alone_v")
    parameters = {
        "unity_band_hz": unity_band,
        "unity_low_hz": unity_low,
        # the summer's lag acts in the loop as the band-pass integrator's
        "excess_band_s": delay_band + summer_lag / (2 * math.pi * f0),
        "excess_low_s": delay_low,
        "weight_input": weight_input,
        "weight_band": weight_band,
        "weight_low": weight_low,
        "weight_damp": weight_damp,
        "offset_summer_v": alone / (1 + weight_input + weight_band + weight_low),
        "offset_input_v": sequence.figure(text, "summer_hold_v") - alone,
        "offset_band_v": sequence.figure(text, "band_hold_v"),
        "offset_low_v": sequence.figure(text, "low_hold_v"),
        "cell_k2_per_v": k2,
        "cell_k3_per_v2": k3,
        "cell_k4_per_v3": k4,
        "cell_k5_per_v4": k5,
        "limit_hp_v": limit["hp"][0],
        "limit_bp_v": limit["bp"][0],
        "limit_lp_v": limit["lp"][0],
    }
    for name, (reached, lowest) in limit.items():
        if math.isfinite(lowest):
            print(f"limit_{name}_v = {reached:.6g}")
            print(f"{name}_lowest_v = {lowest:.6g}")
    if not sample:
        print(f"note: no mismatch in this run, so the cells are symmetric; their measured even orders "
              f"(largest {max(abs(k2), abs(k4)):.2g}) are numerical, and the model takes them as 0")
        parameters.update(cell_k2_per_v=0.0, cell_k4_per_v3=0.0)
    a, b, c = weight_input, weight_band, weight_low
    # each offset times its gain to LP, in mV
    parts = {"summer": (1 + a + b + c) * parameters["offset_summer_v"], "input": parameters["offset_input_v"],
             "band": -parameters["offset_band_v"], "low": b * parameters["offset_low_v"]}
    for name, value in parts.items():
        print(f"offset_lp_{name}_mv = {1e3 * value / c + 0.0:.6g}")
    return parameters, vtune, f0, nodesets, measured


def logged(folder, name):
    """The value printed as name in the logs of a run folder, or None where there is none or two differ."""
    values = {value for log in sorted(folder.glob("*.log"))
              for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"))}
    return float(values.pop()) if len(values) == 1 else None


def offsets(out):
    """The model's LP offset beside the offset bench's for every sample that both ran, from a signoff sim folder."""
    spec = pathlib.Path(out) / "spec"
    samples = sorted(folder.name for folder in (spec / "offset").glob("*sample*") if (spec / "model" / folder.name).is_dir())
    if not samples:
        raise sequence.BenchError(f"{out} holds no sample that both the offset and the model bench ran")
    print("| sample | offset bench vos_lp_mv | model vos_lp_mv | model from blocks, summer, input, band, low |")
    print("|---|---|---|---|")
    missing = 0
    for name in samples:
        transistors, model = logged(spec / "offset" / name, "vos_lp_mv"), logged(spec / "model" / name, "vos_lp_mv")
        parts = [logged(spec / "model" / name, f"offset_lp_{part}_mv") for part in ("summer", "input", "band", "low")]
        missing += transistors is None or model is None
        cells = ["failed" if value is None else f"{value:.4g}" for value in (transistors, model)]
        print(f"| {name} | {cells[0]} | {cells[1]} | {', '.join('failed' if value is None else f'{value:.4g}' for value in parts)} |")
    if missing:
        raise sequence.BenchError(f"{missing} of {len(samples)} samples lack an offset")


def model_q(folder):
    """The model's Q at a VTUNE estimated from its f0 at the first point, with no search of the filter.

    A fault that moves f0 out of the tuning range stops a search with no figure, and still leaves the model a Q here.
    """
    def model_at(vtune):
        sequence.simulate("point", "model_point.sp", {"vtune": vtune})
        parameters = blocks(f"tuned_vtune = {vtune}\ntuned_f0_hz = {POINT_F0_HZ}\n", False)[0]
        parameters["startup_s"] = 0.0
        path = folder / "model.params"
        write_parameters(path, parameters)
        for name, value in parameters.items():
            print(f"parameter {name} {value:.6g}")
        return sequence.figure(run_model(path, "f0"), "f0_hz")

    # the first point's figures go to their own log, so that each figure is printed once
    with contextlib.redirect_stdout(io.StringIO()) as first:
        try:
            f0 = model_at(POINT_VTUNE)
        finally:
            (folder / "estimate.log").write_text(first.getvalue())
    if not f0 > 0:
        raise sequence.BenchError(f"the model's f0 at {POINT_VTUNE} V is {f0:.4g} Hz")
    vtune = min(CUT_IN_V + (POINT_VTUNE - CUT_IN_V) * POINT_F0_HZ / f0, HIGHEST_V)
    print(f"first_f0_hz = {f0:.6g}")
    print(f"estimated_vtune = {vtune:.6g}")
    model_at(vtune)


def main(part):
    if part == "offsets" and len(sys.argv) == 3:
        return offsets(sys.argv[2])
    if part not in ("full", "q"):
        raise sequence.BenchError(f"no part {part}, only full or q")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    if part == "q":
        return model_q(folder)
    search = sequence.simulate("search", "search.sp", {})
    parameters, vtune, f0, nodesets, measured = blocks(search, True)
    sequence.simulate("start", "model_start.sp", {"vtune": vtune, "enabled": 0}, nodesets)
    parameters["startup_s"] = startup(str(folder / "start.txt"))
    path = folder / "model.params"
    write_parameters(path, parameters)
    for name, value in parameters.items():
        print(f"parameter {name} {value:.6g}")
    model = run_model(path, "f0")
    model_f0 = sequence.figure(model, "f0_hz")
    print(f"f0_err_pct = {100 * abs(model_f0 - f0) / f0:.6g}")
    print(f"model_f0_hz = {model_f0:.6g}")
    print(f"transistor_f0_hz = {f0:.6g}")
    for measurement in ("wake", "lowpass"):
        try:
            run_model(path, measurement)
        except (sequence.BenchError, subprocess.TimeoutExpired) as error:
            print(f"note: the model's {measurement} part failed, so it gives no figure: {error}")
    if not measured:
        return
    # last, so that a failed noise-cell check leaves f0_err_pct standing
    try:
        noise(path)
    except (sequence.BenchError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"note: the noise part failed, so no dynamic range is given: {error}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "full")
    except (sequence.BenchError, measure.MeasureError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        sys.exit(1)
