import argparse
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
CORNERS = ("slow", "fast")
# the slow Liberty is ss_100C_1v60, the hot end of the range
HOT_VOLTS = 1.60
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
POWER_HEADER = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$")
DRC_LINES = (re.compile(r"^violation type: \S.*$"), re.compile(r"^\s+srcs: .*$"),
             re.compile(rf"^\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+\s*$"))
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", re.M)


class FlowError(Exception):
    pass


def sections(text, corner):
    """The report's sections by name, after checking its corner and its end."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise FlowError(f"the report is not of the {corner} corner")
    found, name = {}, None
    for line in lines[1:]:
        match = re.fullmatch(r"section (\w+)", line.strip())
        if match:
            name = match[1]
            if name in found:
                raise FlowError(f"section {name} appears twice")
            found[name] = []
        elif name is None:
            raise FlowError(f"text before the first section: {line!r}")
        else:
            found[name].append(line)
    if "end" not in found or found["end"]:
        raise FlowError("the report has no end, so it was cut off")
    return found


def section(found, name):
    if name not in found:
        raise FlowError(f"the report has no {name} section")
    return found[name]


def worst_slack(lines, name):
    """The least slack of a section's paths, in ns."""
    slacks = []
    for line in lines:
        if "No paths found" in line:
            raise FlowError(f"the {name} section has no path")
        if "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"unreadable slack line in the {name} section: {line!r}")
            slacks.append(float(match[1]))
    if not slacks:
        raise FlowError(f"the {name} section has no slack")
    return min(slacks)


def leakage(lines):
    """The total leakage of report_power, in W."""
    if not any(POWER_HEADER.match(line) for line in lines):
        raise FlowError("the power section has no column header")
    if not any("(Watts)" in line for line in lines):
        raise FlowError("the power section is not in watts")
    totals = [line for line in lines if line.startswith("Total")]
    if len(totals) != 1:
        raise FlowError(f"the power section has {len(totals)} total lines")
    match = POWER_TOTAL.match(totals[0])
    if not match:
        raise FlowError(f"unreadable total line in the power section: {totals[0]!r}")
    return float(match[3])


def timing(text, corner):
    """Worst slack of setup and hold in ns, and the leakage in W."""
    found = sections(text, corner)
    unchecked = [line for line in section(found, "constraints") if line.strip()]
    if unchecked:
        raise FlowError(f"check_setup found a gap in the constraints: {unchecked[0]!r}")
    slack = min(worst_slack(section(found, name), name) for name in ("setup", "hold"))
    return slack, leakage(section(found, "power"))


def drc_count(text):
    """The router's DRC markers in a check_drc report."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if not any(pattern.match(line) for pattern in DRC_LINES):
            raise FlowError(f"unreadable line in the DRC report: {line!r}")
        count += line.startswith("violation type:")
    return count


def antenna_count(log):
    """Antenna violations that check_antennas logged, as nets."""
    nets, pins = ANTENNA_NETS.findall(log), ANTENNA_PINS.findall(log)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("the log has no single antenna count")
    return int(nets[0])


def run(command, environment, log, deadline, folder):
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise FlowError("out of time before " + " ".join(command[-2:]))
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=remaining)
        except subprocess.TimeoutExpired:
            # end make and every tool under it
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"timed out, see {log}")
    if status != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"exit status {status}, see {log}\n" + "\n".join(tail))


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser(description="the stock OpenROAD flow of tonebiquad_ctrl on sky130hd")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder, by default $SIGNOFF_DIR")
    parser.add_argument("--minutes", type=float, default=20, help="time limit of the whole run")
    arguments = parser.parse_args()
    if not arguments.out:
        parser.error("give --out, or run it from the sign-off with SIGNOFF_DIR set")
    deadline = time.monotonic() + 60 * arguments.minutes

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not pathlib.Path(os.environ[name]).is_dir():
            raise FlowError(f"{name} is not set to a folder")
    makefile = pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"
    read(makefile)

    out = pathlib.Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    # clear an earlier run, which make would take as up to date
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / name, ignore_errors=True)
    reports = {f"timing_{corner}": out / f"timing_{corner}.rpt" for corner in CORNERS}
    reports.update(drc=out / "drc.rpt", antennas=out / "antennas.rpt")
    for path in reports.values():
        path.unlink(missing_ok=True)

    cores = os.environ.get("NUM_CORES", "1")
    # keep TMPDIR short, yosys-abc hangs under a long one
    environment = dict(os.environ, NUM_CORES=cores, TMPDIR="/tmp")
    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={out}",
            f"NUM_CORES={cores}"]
    started = time.monotonic()
    run(make, environment, out / "flow.log", deadline, out)
    results = out / "results" / "sky130hd" / "tonebiquad_ctrl" / "base"
    for name in ("6_final.odb", "6_final.gds"):
        read(results / name)

    figures = {}
    for corner in CORNERS:
        report = reports[f"timing_{corner}"]
        run(make + ["run", f"RUN_SCRIPT={HERE / 'corner.tcl'}"],
            dict(environment, TIMING_CORNER=corner, TIMING_REPORT=str(report)),
            out / f"timing_{corner}.log", deadline, out)
        figures[corner] = timing(read(report), corner)
    run(make + ["run", f"RUN_SCRIPT={HERE / 'layout.tcl'}"],
        dict(environment, LAYOUT_DRC=str(reports["drc"]), LAYOUT_ANTENNAS=str(reports["antennas"])),
        out / "layout.log", deadline, out)
    read(reports["antennas"])
    violations = drc_count(read(reports["drc"])) + antenna_count(read(out / "layout.log"))
    print(f"flow and checks took {time.monotonic() - started:.0f} s", file=sys.stderr)

    leakage_watts = figures["slow"][1]
    print(f"slack_slow_ns = {figures['slow'][0]:.4f}")
    print(f"slack_fast_ns = {figures['fast'][0]:.4f}")
    print(f"violations = {violations}")
    print(f"leakage_hot_nw = {leakage_watts * 1e9:.4g}")
    print(f"leakage_hot_na = {leakage_watts * 1e9 / HOT_VOLTS:.4g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
