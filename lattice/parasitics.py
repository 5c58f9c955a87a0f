"""Wiring capacitance of the extracted pixel, per net, per array node and per steering line."""

import argparse
import collections
import pathlib
import re
import sys

from lattice.conv import MeasureError

# offset of the pixel whose capacitor a net is, rows from north to south
OFFSETS = {"CP": (0, 0), "CN": (0, 0)}
for _k in (0, 1, 2, 3, 5, 6, 7, 8):
    OFFSETS[f"DP{_k}"] = OFFSETS[f"DN{_k}"] = (_k // 3 - 1, _k % 3 - 1)
POSITIVE = {net for net in OFFSETS if net[1] == "P"}
NEGATIVE = {net for net in OFFSETS if net[1] == "N"}

CHANNEL = ["SEL"] + [f"SP{k}" for k in range(9)] + [f"SN{k}" for k in range(9)] + ["SDUMP", "RSTR"]
CONTROL = CHANNEL + ["RSTC"]
SUPPLIES = {"VSS", "VDD", "VDI", "DUMP"}


NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(word):
    match = NUMBER.match(word)
    if not match:
        raise ValueError(word)
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def read_caps(text):
    """Capacitors of the extracted subcircuit, summed by unordered pair of nets."""
    caps = collections.defaultdict(float)
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            if len(words) < 4:
                raise MeasureError(f"unreadable capacitor: {line}")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise MeasureError(f"unreadable capacitor value: {line}") from None
            a, b = words[1], words[2]
            if a != b:
                caps[tuple(sorted((a, b)))] += value
    if not caps:
        raise MeasureError("no capacitors found in the netlist")
    return caps


def net_total(caps, net):
    return sum(value for pair, value in caps.items() if net in pair)


def group_to_others(caps, group, exclude=()):
    """Capacitance from a set of nets to every net outside it and outside exclude."""
    return sum(value for (a, b), value in caps.items()
               if (a in group) != (b in group) and not {a, b} & set(exclude))


def node_couplings(caps):
    """Coupling per pixel between two different array capacitor nodes.

    Nets of one pixel belong to the nodes of their offsets, so every pair of
    nets whose offsets differ by the same step adds to one pair of nodes. A
    P net and an N net of the same offset are one pixel's pair and left out.
    """
    pairs = collections.defaultdict(float)
    for (a, b), value in caps.items():
        if a not in OFFSETS or b not in OFFSETS:
            continue
        step = (OFFSETS[a][0] - OFFSETS[b][0], OFFSETS[a][1] - OFFSETS[b][1])
        sides = (a[1], b[1])
        if sides == ("N", "P") or (sides[0] == sides[1] and step < (0, 0)):
            sides, step = sides[::-1], (-step[0], -step[1])
        if step == (0, 0):
            continue
        pairs[(sides, step)] += value
    return pairs


def measure(caps):
    for net in ("CP", "CN", "d"):
        if not any(net in pair for pair in caps):
            raise MeasureError(f"net {net} is missing")
    positive = group_to_others(caps, POSITIVE, NEGATIVE)
    negative = group_to_others(caps, NEGATIVE, POSITIVE)
    couplings = node_couplings(caps)
    worst = max(couplings.items(), key=lambda item: item[1]) if couplings else (None, 0.0)
    figures = {
        "cp_net_ff": net_total(caps, "CP") * 1e15,
        "cn_net_ff": net_total(caps, "CN") * 1e15,
        "cp_node_ff": group_to_others(caps, POSITIVE) * 1e15,
        "cn_node_ff": group_to_others(caps, NEGATIVE) * 1e15,
        "node_difference_ff": (positive - negative) * 1e15,
        "node_coupling_max_ff": worst[1] * 1e15,
        "d_ff": net_total(caps, "d") * 1e15,
    }
    for net in CONTROL:
        figures[f"{net.lower()}_ff"] = net_total(caps, net) * 1e15
        figures[f"{net.lower()}_supplies_ff"] = sum(
            value for pair, value in caps.items() if net in pair and set(pair) & SUPPLIES) * 1e15
    for upper, lower in zip(CHANNEL, CHANNEL[1:]):
        figures[f"{upper.lower()}_{lower.lower()}_ff"] = caps.get(tuple(sorted((upper, lower))), 0.0) * 1e15
    return figures, worst[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path, nargs="?", default=pathlib.Path("build/extracted/pixel.spice"))
    args = parser.parse_args(argv)
    try:
        figures, worst = measure(read_caps(args.netlist.read_text()))
    except (OSError, MeasureError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if worst is not None:
        (side_a, side_b), step = worst
        print(f"# largest node coupling: C{side_a} of a pixel against C{side_b} of the pixel "
              f"{-step[0]:+d} rows and {-step[1]:+d} columns from it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
