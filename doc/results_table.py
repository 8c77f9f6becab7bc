import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def cell(values, notes):
    if len(values) == 1:
        text = f"{values[0]:.4g}"
    else:
        text = f"{min(values):.4g} to {max(values):.4g}"
    samples = sum(note.startswith("sample") for note in notes)
    others = sorted({note for note in notes if note and not note.startswith("sample")})
    if samples:
        others.append(f"{samples} samples")
    return text + (f" ({', '.join(others)})" if others else "")


def drawn_cells(config, bench):
    """The cells with a layout that a bench simulates: every one for a deck, those listed for a command."""
    drawn = [entry["name"] for entry in config.get("cell", []) if "layout" in entry]
    listed = next((entry.get("cell") for entry in config.get("bench", []) if entry["name"] == bench), None)
    return [name for name in drawn if listed is None or name in listed]


# benches that run no transistor netlist of the filter, or not only one
KINDS = {"model": "model, from the extracted {drawn}", "model_q": "model, from the extracted {drawn}", "logic": "RTL and model", "flow": "routed logic"}


def kind(config, spec, netlists):
    bench = spec.get("figure", "").partition(".")[0]
    drawn = drawn_cells(config, bench)
    if bench in KINDS:
        return KINDS[bench].format(drawn=", ".join(drawn))
    kinds = sorted(netlists)
    if kinds == ["schematic"] and drawn:
        kinds = [f"extracted {', '.join(drawn)}"]
    return ", ".join(kinds)


def limit(spec):
    bounds = ([f">= {spec['min']:g}"] if "min" in spec else []) + ([f"<= {spec['max']:g}"] if "max" in spec else [])
    return " and ".join(bounds) + (" (stretch)" if spec.get("stretch") else "")


def specifications(limits_path, config_path):
    """The specification's rows, then the project's own rows of the configuration, by name, and the configuration."""
    with open(limits_path, "rb") as stream:
        specs = {spec["name"]: spec for spec in tomllib.load(stream)["spec"]}
    with open(config_path, "rb") as stream:
        config = tomllib.load(stream)
    for spec in config.get("spec", []):
        specs[spec["name"]] = {**spec, "project": True}
    return specs, config


def pending(path):
    """The rows of the pending list with their reasons, by row name."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows[parts[2]] = reason.strip()
    return rows


def identity(path):
    """The run named on the first line of a values.csv that make datasheet wrote."""
    with open(path) as stream:
        first = stream.readline().strip()
    if not first.startswith("# ") or "commit" not in first:
        raise SystemExit(f"{path}: the first line does not name the run (commit and date); copy it with make datasheet")
    return first[2:]


def lines(path, limits_path, config_path, pending_path):
    values, notes, order, netlists = defaultdict(list), defaultdict(list), [], defaultdict(set)
    with open(path) as stream:
        for record in csv.DictReader(line for line in stream if not line.startswith("#")):
            corner, _, rest = record["where"].replace(",", "").partition(" ")
            key = (record["row"], corner)
            if record["row"] not in order:
                order.append(record["row"])
            values[key].append(float(record["value"]))
            netlists[record["row"]].add(record["netlist"])
            notes[key].append(rest)
    specs, config = specifications(limits_path, config_path)
    waiting = pending(pending_path)
    out = [f"From {identity(path)}.", "",
           "| row | limit | " + " | ".join(CORNERS) + " | netlist |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name in order + [name for name in specs if name not in order]:
        spec = specs.get(name, {})
        bound = limit(spec) + (f" {spec['unit']}" if spec.get("unit") else "")
        if name not in order:
            if name not in waiting:
                raise SystemExit(f"the run has no figure for row {name}, which is not pending")
            out.append(f"| {name} | {bound} | not run: {waiting[name]} |" + " |" * len(CORNERS))
            continue
        cells = [cell(values[(name, corner)], notes[(name, corner)]) if (name, corner) in values else "" for corner in CORNERS]
        label = f"{name} (project)" if spec.get("project") else name
        out.append(f"| {label} | {bound} | " + " | ".join(cells) + f" | {kind(config, spec, netlists[name])} |")
    return out


BEGIN = "<!-- results table, written by make datasheet from doc/values.csv with doc/results_table.py -->"
END = "<!-- end of the results table -->"


def block(path, limits_path, config_path, pending_path):
    return "\n".join([BEGIN, *lines(path, limits_path, config_path, pending_path), END])


def replace(readme, text):
    """The README with its results block replaced by text."""
    content = Path(readme).read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1:
        raise SystemExit(f"{readme}: the results block's markers are not there once each")
    before, rest = content.split(BEGIN)
    _, after = rest.split(END)
    return before + text + after


def main(path, limits_path, config_path, pending_path, readme=None):
    text = block(path, limits_path, config_path, pending_path)
    if readme:
        Path(readme).write_text(replace(readme, text))
    else:
        print(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
