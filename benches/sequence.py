import os
import pathlib
import re
import subprocess
import sys
import tomllib

import measure

# d_cosim acts only in a run's first analysis, so the search and the transient run as two ngspice processes

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
VVP = ROOT / "build" / "tonebiquad_ctrl.vvp"
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|\bfailed!|no such vector|^undefined parameter", re.I | re.M)
SETTINGS = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def given(netlist, config=ROOT / "signoff" / "tonebiquad.toml"):
    """The cells that the sign-off's netlist defines, after checking that it holds every drawn cell.

    A cell that signoff/tonebiquad.toml gives a layout must come from that netlist, extracted,
    and never from the deck's own include of its schematic.
    """
    names = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", pathlib.Path(netlist).read_text()))
    with open(config, "rb") as stream:
        cells = tomllib.load(stream).get("cell", [])
    for cell in cells:
        if cell.get("layout") and cell["name"] not in names:
            raise BenchError(f"{cell['name']} is drawn, but the bench's netlist lacks it and would simulate its schematic; "
                             "add it to the bench's cell list")
    return {name.lower() for name in names}


def inline(path, skip=frozenset()):
    """The lines of a deck file with the project's includes read in, as the sign-off tool reads a deck.

    An include of a cell that the sign-off's netlist already defines is dropped, as the sign-off
    drops a plain deck's own copy of a listed cell.
    """
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            target = (path.parent / match[1]).resolve()
            if target.parent == ROOT / "spice" and target.stem.lower() in skip:
                continue
            yield from inline(target, skip)
        else:
            # ngspice lowers the case of sim_args, so the vvp is linked into the run folder
            yield line.replace(f'"{VVP}"', '"./control.vvp"')


def compose(deck, header, netlist, params, extra=()):
    """The deck with the corner's header and cells, its includes read in, and params and extra lines set last."""
    title, *lines = list(inline(deck, given(netlist)))
    body = [title, f".include {header}", f".include {netlist}", *lines]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    body += [f".param {name}={value}" for name, value in params.items()] + list(extra) + [".end", ""]
    return "\n".join(body)


def simulate(name, deck, params, extra=()):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (folder / ".spiceinit").write_text(SETTINGS)
    # a bench parameter that signoff sim --at sets reaches this deck too
    if "SIGNOFF_REFERENCE_CURRENT" in os.environ:
        params = {"reference_current": os.environ["SIGNOFF_REFERENCE_CURRENT"], **params}
    text = compose(HERE / deck, header, netlist, params, extra)
    link = folder / "control.vvp"
    if '"./control.vvp"' in text:
        if not VVP.is_file():
            raise BenchError(f"{VVP} is missing; run make build")
        if not link.exists():
            link.symlink_to(VVP)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    print(text)
    found = FAILURE.search(text)
    if done.returncode or found:
        raise BenchError(f"{name}: ngspice {'exited with ' + str(done.returncode) if done.returncode else 'printed ' + found[0].strip()}")
    return text


def figure(text, name):
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise BenchError(f"{name} was printed {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{name} = {values[0]} is not a number") from None


def tuned(text):
    """The VTUNE that the search deck found, after checking that it printed a converged search."""
    converged = figure(text, "tuned_converged")
    if converged != 1:
        raise BenchError(f"the tuning search did not converge (tuned_converged = {converged:g})")
    return figure(text, "tuned_vtune")


def run_high():
    """The least level of RUN that counts as high, from the corner's VCCD."""
    return 0.8 * float(os.environ["SIGNOFF_VCCD"])


def settle(name):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    time, vectors = measure.read_wrdata(str(folder / "wake.txt"), 8)
    os.replace(folder / "wake.txt", folder / f"{name}.txt")
    outputs, run, vcm = vectors[:6], vectors[6], vectors[7]
    # the final values are only a wake-up if the filter runs at its working point
    measure.working(time, outputs, run, vcm, time[-1] - 10e-6, time[-1], run_high())
    # a start that latches an output at a rail and recovers must not pass
    swing = measure.bounded(time, outputs, run, vcm, run_high())
    values, slowest = measure.settle(time, outputs, 5e-6)
    print(f"{name}: slowest output {slowest}, outputs {swing['output_least_v']:.4g} to {swing['output_greatest_v']:.4g} V after RUN")
    return values["t_wake_us"], swing


def supply(vtune):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    text = simulate("supply", "supply.sp", {"vtune": vtune})
    time, vectors = measure.read_wrdata(str(folder / "supply.txt"), 8)
    outputs, run, vcm = vectors[:6], vectors[6], vectors[7]
    # the active current counts only while the op-amps run at their working point
    measure.working(time, outputs, run, vcm, 100e-6, 115e-6, run_high())
    down = (time >= 200e-6) & (time <= 240e-6)
    if run[down].max() > 0.25 * run_high():
        raise BenchError(f"RUN reaches {run[down].max():.3g} V in the power-down window")
    for name in ("i_active_ma", "i_pd_na", "i_pins_pd_na"):
        print(f"{name} = {figure(text, 'supply_' + name):.6g}")


def main(bench):
    vtune = tuned(simulate("search", "search.sp", {}))
    if bench == "wakeup":
        # zero input, then a differential input that leaves about 15 mV at low-pass behind the summer's input load
        simulate("wakeup_zero", "wakeup.sp", {"vtune": vtune, "offset": 0})
        zero, zero_swing = settle("wake_zero")
        simulate("wakeup_offset", "wakeup.sp", {"vtune": vtune, "offset": 0.0167})
        offset, offset_swing = settle("wake_offset")
        print(f"t_wake_zero_us = {zero:.6g}")
        print(f"t_wake_offset_us = {offset:.6g}")
        print(f"t_wake_us = {max(zero, offset):.6g}")
        print(f"output_least_v = {min(zero_swing['output_least_v'], offset_swing['output_least_v']):.6g}")
        print(f"output_greatest_v = {max(zero_swing['output_greatest_v'], offset_swing['output_greatest_v']):.6g}")
    elif bench == "supply":
        supply(vtune)
    elif bench == "func":
        simulate(bench, f"{bench}.sp", {"vtune": vtune})
    else:
        raise BenchError(f"no bench {bench}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (BenchError, measure.MeasureError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
