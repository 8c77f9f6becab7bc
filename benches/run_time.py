import os
import sys
from collections import defaultdict
from pathlib import Path


def runs(folder):
    """Each run folder under a sign-off output, with the seconds from its first command line to its last file."""
    for path, _, files in os.walk(folder):
        commands = [name for name in files if name.endswith(".cmd")]
        if not commands:
            continue
        started = min(os.path.getmtime(os.path.join(path, name)) for name in commands)
        ended = max(os.path.getmtime(os.path.join(path, name)) for name in files)
        yield Path(path).relative_to(folder), ended - started


def main(folder):
    folder = Path(folder)
    if not folder.is_dir():
        sys.exit(f"run_time.py: {folder} is not a folder")
    seconds, counts = defaultdict(float), defaultdict(int)
    for relative, spent in runs(folder):
        # spec/BENCH/CORNER for the rows, anything else under its first two parts
        key = "/".join(relative.parts[:2])
        seconds[key] += spent
        counts[key] += 1
    if not seconds:
        sys.exit(f"run_time.py: no run under {folder}")
    print("| part | runs | minutes |")
    print("|---|---|---|")
    for key in sorted(seconds, key=seconds.get, reverse=True):
        print(f"| {key} | {counts[key]} | {seconds[key] / 60:.1f} |")
    print(f"| all | {sum(counts.values())} | {sum(seconds.values()) / 60:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: run_time.py FOLDER")
    main(sys.argv[1])
