import pathlib
import re
import sys


def figures(folder):
    found = {}
    for log in sorted(folder.glob("*.log")):
        for name, value in re.findall(r"(?m)^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", log.read_text(errors="replace")):
            found.setdefault(name, value)
    return found


def main(out, bench, names):
    folders = sorted(path for path in (pathlib.Path(out) / "spec" / bench).glob("*") if "_sample_" not in path.name)
    if not folders:
        sys.exit(f"collect.py: no runs of {bench} under {out}")
    print("| corner | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for folder in folders:
        found = figures(folder)
        cells = [found.get(name, "failed") for name in names]
        print(f"| {folder.name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: collect.py OUT BENCH FIGURE...")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
