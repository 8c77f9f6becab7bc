import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "tonebiquad_ctrl.sv", ROOT / "model" / "tonebiquad_model.sv"]
# the counts that both testbenches include
COUNTS = ROOT / "tests" / "logic" / "tonebiquad_counts.svh"
PARAMETERS = ROOT / "tests" / "cases" / "logic_model.params"
# name, testbench, top module, the count it prints
RUNS = [
    ("bench", ROOT / "tests" / "logic" / "tonebiquad_bench.sv", "tonebiquad_bench", "failures"),
    ("reset", ROOT / "tests" / "logic" / "tonebiquad_reset.sv", "tonebiquad_reset", "unknown_outputs"),
]
TIMEOUT_S = 600
# what icarus prints for $error, $fatal and its own run-time faults
ICARUS_ERROR = re.compile(r"^\s*(ERROR|FATAL|VVP ERROR|internal error)\b", re.M)


class BenchError(Exception):
    pass


def count(text, name):
    """The whole number printed as 'name = N' on the one line that starts with name."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"{name} was printed {len(lines)} times, not once")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"can't read {lines[0]!r} as '{name} = N'")
    return int(match[1])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def execute(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{pathlib.Path(command[0]).name} ran past {TIMEOUT_S} s") from None
    text = done.stdout + done.stderr
    log.write_text(" ".join(map(str, command)) + "\n" + text)
    if done.returncode:
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {done.returncode}, see {log}:\n{text}")
    return text


def simulate(name, testbench, top, figure, folder):
    for path in [*SOURCES, testbench, COUNTS, PARAMETERS]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    image = folder / f"{name}.vvp"
    execute([tool("iverilog"), "-g2012", "-Wall", "-I", str(COUNTS.parent), "-s", top, "-o", str(image),
             *map(str, SOURCES), str(testbench)],
            folder, folder / f"{name}_compile.log")
    text = execute([tool("vvp"), "-n", str(image), f"+model_params={PARAMETERS}"], folder, folder / f"{name}.log")
    # name each line by its run, since the sign-off takes a line that starts with error as a failed run
    for line in text.splitlines():
        if line.startswith(("error", "note", "case")):
            print(f"{name}: {line}")
    found = ICARUS_ERROR.search(text)
    if found:
        raise BenchError(f"{name}: icarus printed {found[0].strip()}, see {folder / (name + '.log')}")
    return count(text, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="logic.py", description="the control logic's self-checking bench and reset test in Icarus")
    parser.add_argument("--folder", help="run folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or arguments.folder
    if not folder:
        print("error: set SIGNOFF_DIR or give --folder", file=sys.stderr)
        return 1
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for name, testbench, top, figure in RUNS:
        try:
            value = simulate(name, testbench, top, figure, folder)
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
        else:
            print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
