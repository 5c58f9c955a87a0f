"""Stock flow figures of trim_sar: worst slacks over the Liberty corners and routing violations."""

import argparse
import pathlib
import re
import sys

from lattice.conv import MeasureError, report

CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# OpenSTA gives 1e30 as the slack of a corner without a constrained path.
UNCONSTRAINED_NS = 1e20

# check_setup prints these for a missing input delay, an unconstrained endpoint,
# a loop or a clock problem, any of which leaves the slack unjudged.
SETUP_WARNING = re.compile(r"(?m)^Warning: There (?:are|is) \d+ .*$")


def one(pattern, text, what):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise MeasureError(f"{what} found {len(found)} times")
    return found[0]


def read_timing(text):
    """Corner name, worst setup slack and worst hold slack of one timing session's log."""
    if SETUP_WARNING.search(text):
        raise MeasureError("check_setup is not clean: " + SETUP_WARNING.search(text).group(0).strip())
    corner, setup = one(rf"(?m)^corner (\w+) setup_slack_ns {NUMBER}$", text, "setup slack")
    corner_hold, hold = one(rf"(?m)^corner (\w+) hold_slack_ns {NUMBER}$", text, "hold slack")
    if corner != corner_hold:
        raise MeasureError(f"setup slack of {corner} and hold slack of {corner_hold} in one log")
    slacks = float(setup), float(hold)
    if max(abs(slack) for slack in slacks) >= UNCONSTRAINED_NS:
        raise MeasureError(f"no constrained path at the {corner} corner")
    return corner, slacks


def worst_slacks(texts):
    """Worst setup and hold slack over exactly the slow and the fast corner."""
    by_corner = {}
    for text in texts:
        corner, slacks = read_timing(text)
        if corner in by_corner:
            raise MeasureError(f"two timing logs of the {corner} corner")
        by_corner[corner] = slacks
    if sorted(by_corner) != sorted(CORNERS):
        raise MeasureError(f"timing of corners {sorted(by_corner)}, not {list(CORNERS)}")
    setup = min(slacks[0] for slacks in by_corner.values())
    hold = min(slacks[1] for slacks in by_corner.values())
    return setup, hold


def route_violations(drc_report, route_log):
    """Routing DRC and antenna net violations left after detailed routing.

    The DRC report lists each violation and is empty when there is none, so its
    count must agree with the router's own last count in the log.
    """
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?", route_log)
    if not counts:
        raise MeasureError("the route log gives no violation count")
    if int(counts[-1]) != listed:
        raise MeasureError(f"the route log counts {counts[-1]} violations, its report lists {listed}")
    last_route = route_log.rfind("[INFO DRT-0199]")
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log[last_route:])
    if not antenna:
        raise MeasureError("no antenna check after the last routing pass")
    return listed + int(antenna[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", type=pathlib.Path, nargs="+", required=True)
    parser.add_argument("--drc", type=pathlib.Path, required=True)
    parser.add_argument("--route-log", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)

    def figures():
        setup, hold = worst_slacks([path.read_text() for path in args.timing])
        violations = route_violations(args.drc.read_text(), args.route_log.read_text())
        return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}

    return report("sar_flow", figures)


if __name__ == "__main__":
    sys.exit(main())
