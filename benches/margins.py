import os
import pathlib
import re
import sys

import measure
import sequence

# run on the schematic (signoff sim --schematic), where the devices keep their names

HERE = pathlib.Path(__file__).resolve().parent
STAGES = {"summer": ("xdut.xcore.xsummer.xopamp", "tbq_opamp_summer"),
          "band": ("xdut.xcore.xband.xopamp", "tbq_opamp"),
          "low": ("xdut.xcore.xlow.xopamp", "tbq_opamp")}
SWITCHES = re.compile(r"x(clamp|off|pass|null)_")
# sigma of VCM from the 30 offset samples at tt, and the divider's Thevenin resistance
VCM_SIGMA_V = 0.0007
DIVIDER_OHMS = 404e3


class MarginError(Exception):
    pass


def devices(netlist, cell):
    """The MOS instances of a cell in the netlist, with their kind, less the switches."""
    text = pathlib.Path(netlist).read_text()
    found = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\s.*?^\s*\.ends", text)
    if not found:
        raise MarginError(f"the netlist has no subcircuit {cell}; run on the schematic with --schematic")
    listed = re.findall(r"(?im)^\s*(x\w+)\s.*?sky130_fd_pr__([np]fet_g5v0d10v5)\s", found[0])
    kept = [(name.lower(), kind) for name, kind in listed if not SWITCHES.match(name.lower())]
    if len(kept) < 10:
        raise MarginError(f"only {len(kept)} devices found in {cell}")
    return kept


def deck(netlist):
    lines = list(sequence.inline(HERE / "tune.sp", sequence.given(netlist)))
    text = "\n".join(lines)
    shift = f"ivcm_raise 0 xdut.xcore.vcm dc {3 * VCM_SIGMA_V / DIVIDER_OHMS:.6g}"
    text = text.replace("\n.control\n", f"\n* vcm at +3 sigma\n{shift}\n\n.control\n", 1)
    saves, lets, echoes = [], [], []
    for stage, (path, cell) in STAGES.items():
        for name, kind in devices(netlist, cell):
            device = f"@m.{path}.{name}.msky130_fd_pr__{kind}"
            label = f"{stage}_{name[1:]}"
            saves.append(f"save {device}[vds] {device}[vdsat]")
            lets.append(f"let saturation_{label} = 1e3*vecmin(abs({device}[vds]) - abs({device}[vdsat]))")
            echoes.append(f"echo saturation_{label}_mv = $&saturation_{label}")
    block = ["* every op-amp device over the last full-swing periods", "alterparam amplitude=$&source_amplitude",
             "alterparam tone=$&tune_f0", "reset", "save xdut.xcore.vcm", *saves, "tran 50n 300u 260u 50n", *lets,
             "let vcm_raised = mean(v(xdut.xcore.vcm))", "echo vcm_raised_v = $&vcm_raised", *echoes]
    end = text.rindex(".endc")
    return text[:end] + "\n".join(block) + "\n" + text[end:]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    path = folder / "margins_deck.sp"
    path.write_text(deck(netlist))
    text = sequence.simulate("margins", path, {})
    values = {}
    for name, value in re.findall(r"(?m)^saturation_(\w+)_mv\s*=\s*(\S+)\s*$", text):
        values[name] = float(value)
    expected = sum(len(devices(netlist, cell)) for _, cell in STAGES.values())
    if len(values) != expected:
        raise MarginError(f"{len(values)} margins printed where {expected} devices were saved")
    time, vectors = measure.read_wrdata(str(folder / "triode.txt"))
    threshold = measure.threshold(str(folder / "threshold.txt"))
    triode, _, _ = measure.triode(time, vectors, threshold)
    for stage in STAGES:
        mine = {name: value for name, value in values.items() if name.startswith(stage + "_")}
        worst = min(mine, key=mine.get)
        print(f"least_saturation_{stage}_mv = {mine[worst]:.4g}")
        print(f"{stage}: least at {worst[len(stage) + 1:]}")
    print(f"triode_raised_mv = {triode['triode_mv']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MarginError, sequence.BenchError, measure.MeasureError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
