"""Takes the model's parameters from block simulations at the corner, runs the model and compares its f0.

The noise part runs last, so that a failed noise-cell check leaves f0_err_pct standing.
"""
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
    if ideal.real <= 0:
        raise sequence.BenchError(f"the summer's {name} weight has the wrong sign (gain {gain:.4g})")
    return abs(gain), -math.atan2(ideal.imag, ideal.real)


def distortion(path):
    """Second and third order of a cell's differential current, relative to its first."""
    drive, vectors = measure.read_wrdata(path, 1)
    current = vectors[0]
    if len(drive) < 20:
        raise measure.MeasureError(f"{path}: {len(drive)} points where a sweep is needed")
    fit = np.polynomial.polynomial.polyfit(drive, current, 5)
    if fit[1] <= 0:
        raise measure.MeasureError(f"{path}: the cell conducts with the wrong sign")
    return fit[2] / fit[1], fit[3] / fit[1]


def startup(path, release=1.005e-6, tolerance=10e-3):
    """Time from the enable's release until every output's common mode stays within tolerance of VCM."""
    time, vectors = measure.read_wrdata(path, 8)
    enable, outputs, vcm = vectors[0], vectors[1:7], vectors[7]
    # the enables run at VDDA, at least 3.0 V
    if enable[0] > 0.5 or enable[-1] < 2.5:
        raise measure.MeasureError(f"{path}: the enable did not rise")
    if abs(vcm[-1] - 0.6) > 0.05:
        raise measure.MeasureError(f"{path}: VCM ends at {vcm[-1]:.4g} V, off its 0.6 V working point")
    worst = 0.0
    for plus, minus in zip(outputs[0::2], outputs[1::2]):
        off = np.abs((plus + minus) / 2 - vcm) > tolerance
        if off[-1]:
            raise measure.MeasureError(f"{path}: an output's common mode is off VCM at the end")
        if off.any():
            worst = max(worst, time[np.nonzero(off)[0][-1] + 1])
    return max(worst - release, 0.0)


def block_nodesets(path):
    """The whole filter's operating point at the corner on the lone blocks' nets, which keeps the lone integrators off their VDDA latch."""
    blocks = {"xdut.xcore.xband.": "xband.", "xdut.xcore.xlow.": "xlow.", "xdut.xcore.xsummer.": "xsummer.", "xdut.xcore.xbias.": "xbias."}
    shared = ("xdut.xcore.vbp", "xdut.xcore.vbpc", "xdut.xcore.vbn", "xdut.xcore.vcm", "xdut.xcore.vtune_i", "xdut.xcore.vb_i")
    if not path.is_file():
        raise sequence.BenchError(f"{path} is missing")
    lines = []
    for name, value in re.findall(r"(?m)^(xdut\.xcore\.[\w.]+) = (\S+)$", path.read_text()):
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


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    search = sequence.simulate("search", "search.sp", {})
    vtune, f0 = sequence.figure(search, "tuned_vtune"), sequence.figure(search, "tuned_f0_hz")
    nodesets = block_nodesets(folder / "filter_op.txt")
    blocks = sequence.simulate("blocks", "model_blocks.sp", {"vtune": vtune, "tone": f0}, nodesets)
    unity_band, delay_band = integrator(phasor(blocks, "band"), f0, "band-pass")
    unity_low, delay_low = integrator(phasor(blocks, "low"), f0, "low-pass")
    weight_input, _ = weight(phasor(blocks, "summer_input"), -1, "input")
    weight_band, _ = weight(phasor(blocks, "summer_band"), 1, "band-pass")
    weight_low, summer_lag = weight(phasor(blocks, "summer_low"), -1, "low-pass")
    k2, k3 = distortion(str(folder / "cell.txt"))
    sequence.simulate("start", "model_start.sp", {"vtune": vtune, "enabled": 0}, nodesets)
    parameters = {
        "unity_band_hz": unity_band,
        "unity_low_hz": unity_low,
        # the summer's lag acts in the loop as the band-pass integrator's
        "excess_band_s": delay_band + summer_lag / (2 * math.pi * f0),
        "excess_low_s": delay_low,
        "weight_input": weight_input,
        "weight_band": weight_band,
        "weight_low": weight_low,
        "offset_lp_v": sequence.figure(search, "tuned_lp_offset_v"),
        "cell_k2_per_v": k2,
        "cell_k3_per_v2": k3,
        "startup_s": startup(str(folder / "start.txt")),
    }
    path = folder / "model.params"
    write_parameters(path, parameters)
    for name, value in parameters.items():
        print(f"parameter {name} {value:.6g}")
    model = run_model(path, "f0")
    model_f0 = sequence.figure(model, "f0_hz")
    print(f"f0_err_pct = {100 * abs(model_f0 - f0) / f0:.6g}")
    print(f"model_f0_hz = {model_f0:.6g}")
    print(f"transistor_f0_hz = {f0:.6g}")
    try:
        noise(path)
    except (sequence.BenchError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"note: the noise part failed, so no dynamic range is given: {error}")


if __name__ == "__main__":
    try:
        main()
    except (sequence.BenchError, measure.MeasureError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        sys.exit(1)
