import math
import os
import pathlib
import sys

import measure
import sequence

LEVELS = 9
PERIODS = 4
THRESHOLD = 0.01


def crossing(levels, ratios, threshold=THRESHOLD):
    """The level at which the ratio first reaches threshold, log-log between the points around it, or None."""
    if len(levels) != len(ratios) or len(levels) < 2:
        raise measure.MeasureError(f"{len(levels)} levels and {len(ratios)} ratios, where two or more pairs are needed")
    if any(not math.isfinite(value) or value <= 0 for value in [*levels, *ratios]):
        raise measure.MeasureError("a level or ratio is not a positive number")
    if any(high <= low for low, high in zip(levels, levels[1:])):
        raise measure.MeasureError("the levels do not rise")
    if ratios[0] >= threshold:
        raise measure.MeasureError(f"the ratio is {ratios[0]:.3g} at the lowest level {levels[0]:.4g}, already at {threshold:g}")
    for index in range(1, len(levels)):
        if ratios[index] >= threshold:
            low, high = levels[index - 1], levels[index]
            slope = math.log(ratios[index] / ratios[index - 1]) / math.log(high / low)
            return low * math.exp(math.log(threshold / ratios[index - 1]) / slope)
    return None


def sweep(folder, frequency):
    """Each output's differential Vpp and THD ratio at each level of the sweep."""
    points = []
    for level in range(LEVELS):
        time, vectors = measure.read_wrdata(str(folder / f"range_{level}.txt"), 7)
        vcm = vectors[6]
        if abs(vcm.mean() - 0.6) > 0.05:
            raise sequence.BenchError(f"VCM is {vcm.mean():.4g} V at level {level}, off its 0.6 V working point")
        row = {}
        for index, name in enumerate(measure.OUTPUTS):
            figures = measure.thd(time, vectors[2 * index] - vectors[2 * index + 1], frequency, PERIODS)
            row[name] = (figures["amplitude_vpp"], 10 ** (figures["thd_db"] / 20))
        points.append(row)
    return points


def noise():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    text = sequence.simulate("noise", "noise.sp", {})
    ratio = measure.noise_ratio(text)
    if ratio is None:
        raise sequence.BenchError("the noise-cell check failed, so there is no noise to divide by")
    corrected, _, _ = measure.corrected_noise(str(folder / "noise_parts.txt"), [os.environ["SIGNOFF_NETLIST"], str(folder / "noise.sp")], ratio)
    return corrected


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    text = sequence.simulate("range", "dynamic_range.sp", {})
    points = sweep(folder, sequence.figure(text, "range_f0_hz"))
    bp = [point["bp"][0] for point in points]
    for name in measure.OUTPUTS:
        for level, point in zip(bp, points):
            print(f"{name}: bp {level:.4g} Vpp, {name} {point[name][0]:.4g} Vpp, thd {20 * math.log10(point[name][1]):.2f} dB")
    reached = {name: crossing(bp, [point[name][1] for point in points]) for name in measure.OUTPUTS}
    if reached["bp"] is None:
        raise sequence.BenchError(f"BP stays under 1 % THD up to {bp[-1]:.4g} Vpp, the top of the sweep")
    first = min((level, name) for name, level in reached.items() if level is not None)
    corrected = noise()
    print(f"vn_bp_corrected_uv = {corrected * 1e6:.6g}")
    print(f"bp_vpp_1pct = {reached['bp']:.6g}")
    print(f"first_output_1pct = {first[1]}")
    print(f"bp_vpp_first_1pct = {first[0]:.6g}")
    print(f"dr_bp_db = {20 * math.log10(reached['bp'] / (2 * math.sqrt(2)) / corrected):.6g}")
    print(f"dr_first_db = {20 * math.log10(first[0] / (2 * math.sqrt(2)) / corrected):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sequence.BenchError, measure.MeasureError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
