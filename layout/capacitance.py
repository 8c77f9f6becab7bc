import re
import sys

# each p-side figure against its n-side twin
TOTALS = [("vgn", "vgp"), ("OUTP", "OUTN")]
COUPLINGS = [(("vgn", "VSSA"), ("vgp", "VSSA")), (("vgn", "OUTN"), ("vgp", "OUTP"))]
LIMIT_PERCENT = 5.0
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def farads(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?", text, re.IGNORECASE)
    if not found:
        raise NetlistError(f"unreadable capacitance {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def couplings(text):
    """Capacitance in farads between each pair of nets, summed over the netlist's capacitors."""
    between = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise NetlistError(f"short capacitor line {line!r}")
        if fields[1] != fields[2]:
            pair = frozenset(fields[1:3])
            between[pair] = between.get(pair, 0.0) + farads(fields[3])
    if not between:
        raise NetlistError("no capacitors")
    return between


def total(between, net):
    return sum(value for pair, value in between.items() if net in pair)


def rows(between):
    """Each figure beside its twin, in fF, with their difference over their mean in percent."""
    found = []
    for left, right in TOTALS:
        found.append((left, total(between, left), right, total(between, right)))
    for left, right in COUPLINGS:
        values = [between.get(frozenset(pair), 0.0) for pair in (left, right)]
        if any(values):
            found.append(("-".join(left), values[0], "-".join(right), values[1]))
    result = []
    for left, left_value, right, right_value in found:
        if left_value <= 0 or right_value <= 0:
            raise NetlistError(f"{left} or {right} carries no capacitance")
        percent = 200 * abs(left_value - right_value) / (left_value + right_value)
        result.append((left, left_value * 1e15, right, right_value * 1e15, percent))
    return result


def main(path):
    try:
        with open(path) as netlist:
            table = rows(couplings(netlist.read()))
    except (OSError, NetlistError) as error:
        sys.exit(f"capacitance.py: {path}: {error}")
    print(f"{'p side':12} {'fF':>10} {'n side':12} {'fF':>10} {'apart %':>8}")
    for left, left_value, right, right_value, percent in table:
        print(f"{left:12} {left_value:10.2f} {right:12} {right_value:10.2f} {percent:8.2f}")
    worst = max(table, key=lambda row: row[4])
    if worst[4] > LIMIT_PERCENT:
        sys.exit(f"capacitance.py: {worst[0]} and {worst[2]} are {worst[4]:.1f}% apart, more than {LIMIT_PERCENT:g}%")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: capacitance.py NETLIST")
    main(sys.argv[1])
