"""Wiring capacitance of the stage-1 timing nets, extracted against the schematic's estimate."""

import argparse
import re
import sys
from pathlib import Path

# estimated wire loads that the schematic carried before the stage was drawn, in fF
ESTIMATES = {
    "win_a": 2.0, "win_b": 2.0, "lose_a": 2.0, "lose_b": 2.0,
    "a_slow": 1.0, "b_slow": 1.0, "a_late": 2.0, "b_late": 2.0,
    "a_early": 2.0, "b_early": 2.0, "core_a": 2.0, "core_b": 2.0,
}

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpanum]?)$")


def parse_value(text):
    """A SPICE capacitance in farads, such as 2.4e-16 or 0.24f."""
    match = VALUE.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def wiring_caps(netlist_text):
    """Total wiring capacitance of each net in fF, coupling to any other net included."""
    totals = {}
    count = 0
    for number, line in enumerate(netlist_text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor without a value: {line!r}")
        value = parse_value(fields[3]) * 1e15
        for node in fields[1:3]:
            totals[node] = totals.get(node, 0.0) + value
        count += 1
    if count == 0:
        raise ValueError("the netlist holds no capacitor")
    return totals


def route_lengths(routes_text):
    """Route length of each net in um, summed over its layers."""
    lengths = {}
    for number, line in enumerate(routes_text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise ValueError(f"line {number}: expected net, layer and length: {line!r}")
        lengths[fields[0]] = lengths.get(fields[0], 0.0) + float(fields[2])
    return lengths


def mirror(net):
    """The net's image on the other side of the centre line."""
    for old, new in (("_a", "_b"), ("_b", "_a")):
        if net.endswith(old):
            return net[: -len(old)] + new
    for old, new in (("a_", "b_"), ("b_", "a_")):
        if net.startswith(old):
            return new + net[len(old):]
    raise ValueError(f"no mirror image for net {net}")


def table(caps, lengths):
    """Rows of net, extracted fF, estimate fF, extracted less its mirror fF, route um."""
    rows = []
    for net, estimate in ESTIMATES.items():
        if net not in caps:
            raise ValueError(f"net {net} is not in the extracted netlist")
        other = mirror(net)
        if other not in caps:
            raise ValueError(f"net {other} is not in the extracted netlist")
        if net not in lengths:
            raise ValueError(f"net {net} has no route length")
        rows.append((net, caps[net], estimate, caps[net] - caps[other], lengths[net]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/ta_stage1.spice")
    parser.add_argument("routes", nargs="?", default="build/layout/ta_stage1_routes.txt")
    args = parser.parse_args(argv)
    try:
        caps = wiring_caps(Path(args.netlist).read_text())
        lengths = route_lengths(Path(args.routes).read_text())
        rows = table(caps, lengths)
    except (OSError, ValueError) as error:
        print(f"extracted_caps: {error}", file=sys.stderr)
        return 1
    print(f"{'net':<8} {'extracted fF':>12} {'estimate fF':>11} {'a - b fF':>9} {'route um':>9}")
    for net, extracted, estimate, difference, length in rows:
        print(f"{net:<8} {extracted:12.3f} {estimate:11.1f} {difference:9.4f} {length:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
