"""Prints the README's results table from a sign-off run's values.csv, one row a line, a corner a column, with the cells that ran extracted."""
import csv
import sys
import tomllib
from collections import defaultdict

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
KINDS = {"model": "model, from the extracted {drawn}", "logic": "RTL and model", "flow": "routed logic"}


def kind(config, spec, netlists):
    bench = spec.get("figure", "").partition(".")[0]
    drawn = drawn_cells(config, bench)
    if bench in KINDS:
        return KINDS[bench].format(drawn=", ".join(drawn))
    kinds = sorted(netlists)
    if kinds == ["schematic"] and drawn:
        kinds = [f"extracted {', '.join(drawn)}"]
    return ", ".join(kinds)


def main(path, limits_path, config_path):
    values, notes, order, netlists = defaultdict(list), defaultdict(list), [], defaultdict(set)
    with open(path) as stream:
        for record in csv.DictReader(stream):
            corner, _, rest = record["where"].replace(",", "").partition(" ")
            key = (record["row"], corner)
            if record["row"] not in order:
                order.append(record["row"])
            values[key].append(float(record["value"]))
            netlists[record["row"]].add(record["netlist"])
            notes[key].append(rest)
    with open(limits_path, "rb") as stream:
        specs = {spec["name"]: spec for spec in tomllib.load(stream)["spec"]}
    with open(config_path, "rb") as stream:
        config = tomllib.load(stream)
    print("| row | limit | " + " | ".join(CORNERS) + " | netlist |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for name in order:
        spec = specs.get(name, {})
        bounds = ([f">= {spec['min']:g}"] if "min" in spec else []) + ([f"<= {spec['max']:g}"] if "max" in spec else [])
        limit = " and ".join(bounds) + (f" {spec['unit']}" if spec.get("unit") else "")
        cells = [cell(values[(name, corner)], notes[(name, corner)]) if (name, corner) in values else "" for corner in CORNERS]
        print(f"| {name} | {limit} | " + " | ".join(cells) + f" | {kind(config, spec, netlists[name])} |")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
