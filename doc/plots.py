import math
import re
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import run_model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SIZE = (6.4, 3.6)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=80)
    plt.close(figure)


def response(spec):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, (magnitude, _) = measure.read_wrdata(str(spec / "tune" / corner / "response.txt"), 2)
        axis.semilogx(frequency / 1e3, 20 * np.log10(magnitude), label=corner)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("BP over input pins (dB)")
    axis.set_ylim(-30, 25)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, "plot_response.png")


def tuning(spec):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        text = (spec / "tune" / corner / "run.log").read_text()
        points = sorted((float(vtune), float(peak)) for vtune, peak in re.findall(r"^tune pass \d+ vtune (\S+) V peak (\S+) Hz", text, re.M))
        if len(points) < 2:
            raise SystemExit(f"{corner}: the tune log holds {len(points)} search passes")
        axis.plot([vtune for vtune, _ in points], [peak / 1e3 for _, peak in points], "o-", label=corner)
    axis.axhline(100, color="grey", linewidth=0.8)
    axis.set_xlabel("VTUNE (V)")
    axis.set_ylabel("band-pass peak (kHz)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, "plot_tuning.png")


def wakeup(spec):
    time, vectors = measure.read_wrdata(str(spec / "wakeup" / "tt" / "wake_zero.txt"), 8)
    shown = time <= 120e-6
    figure, (common, differential) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for index, name in enumerate(("HP", "BP", "LP")):
        plus, minus = vectors[2 * index][shown], vectors[2 * index + 1][shown]
        common.plot(time[shown] * 1e6, (plus + minus) / 2, label=name)
        differential.plot(time[shown] * 1e6, (plus - minus) * 1e3, label=name)
    common.plot(time[shown] * 1e6, vectors[6][shown], "k--", linewidth=0.8, label="RUN")
    common.set_ylabel("common mode (V)")
    differential.set_ylabel("differential (mV)")
    differential.set_xlabel("time (us), pd falls at 5 us")
    for axis in (common, differential):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    save(figure, "plot_wakeup.png")


def noise(spec):
    # the noise part of the model bench, which the sign-off runs at every corner
    frequency, (density,) = measure.read_wrdata(str(spec / "model" / "tt" / "noise_density.txt"), 1)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency / 1e3, density * 1e9)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("BP noise (nV/rtHz), as simulated")
    axis.grid(True, which="both", alpha=0.3)
    save(figure, "plot_noise.png")


def distortion(spec):
    with tempfile.TemporaryDirectory() as folder:
        bench = run_model.Bench(spec / "model" / "tt" / "model.params", folder, 10e-9, 300)
        small = run_model.response(bench, 1e-3, 300e-6, 500e-6)
        startup = small.pop("startup")
        targets = list(np.geomspace(0.1, 2.5, 10))
        points = run_model.distortion(bench, small["f0_hz"], small, startup, targets)
    inputs = [target / small["gain_bp"] for target in targets]
    kept = [(vin, vpp, ratio) for vin, (vpp, ratio) in zip(inputs, points) if math.isfinite(ratio)]
    figure, (gain, thd) = plt.subplots(1, 2, figsize=SIZE)
    gain.semilogx([vpp for _, vpp, _ in kept], [vpp / vin for vin, vpp, _ in kept], "o-")
    gain.set_xlabel("BP output (Vpp)")
    gain.set_ylabel("centre gain")
    thd.semilogx([vpp for _, vpp, _ in kept], [20 * math.log10(ratio) for _, _, ratio in kept], "o-")
    thd.set_xlabel("BP output (Vpp)")
    thd.set_ylabel("THD of BP (dB)")
    for axis in (gain, thd):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, "plot_distortion.png")


def main(folder):
    spec = Path(folder) / "spec"
    response(spec)
    tuning(spec)
    wakeup(spec)
    noise(spec)
    distortion(spec)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "tonebiquad")
