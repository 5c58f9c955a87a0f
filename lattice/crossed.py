"""Crossed-corner sweep: each block bench's figures against the rows that bind them."""

import argparse
import csv
import io
import math
import pathlib
import sys
import tomllib
from dataclasses import dataclass

from lattice.conv import MeasureError, read_values

# Figures printed beside the rows, with no limit of their own, and their units
EXTRA = {
    "levels_dc": {"vdi_v": "V", "vcmi_v": "V", "vcmo_v": "V", "vdump_drop_mv": "mV", "pd_10na_v": "V"},
    "levels_vdi": {"vdi_settle_12p_us": "us", "vdi_settle_40p_us": "us"},
    "readout_trim": {"trim_step_mv": "mV", "trim_range_mv": "mV"},
    "bias_ramp": {"ramp_code": "", "wake_code": ""},
}


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    locked: bool = False
    corners: tuple = ()


@dataclass
class Entry:
    corner: str
    bench: str
    figure: str
    row: Row            # None for a figure printed without a limit
    value: float        # None where the run printed no number
    netlist: str
    unit: str = ""


# CONFIGURATION

def load_config(path, seen=None):
    """Corners and rows of a configuration and of every file that it includes."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise MeasureError(f"{path} is included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")

    corners, rows = [], []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        more_corners, more_rows = load_config(name, seen)
        corners += more_corners
        rows += more_rows
    corners += data.get("corner", [])

    locked = path.name.endswith(".limits.toml")
    for spec in data.get("spec", []):
        try:
            bench, figure = spec["figure"].split(".")
            row = Row(spec["name"], bench, figure.lower(), spec.get("min"), spec.get("max"),
                      spec.get("unit", ""), locked, tuple(spec.get("corners", ())))
        except (KeyError, ValueError, AttributeError):
            raise MeasureError(f"{path}: row {spec.get('name')} has no BENCH.NAME figure")
        rows.append(row)
    return corners, rows


def binding_rows(rows, bench):
    """Rows on a bench that hold away from typical, the locked ones first."""
    found = [row for row in rows if row.bench == bench and row.corners != ("tt",)]
    return sorted(found, key=lambda row: not row.locked)


# RUNS

def read_run(folder):
    """Figures of one run folder and the netlist that its pixel came from.

    The run log and the post script's log are read, so a figure printed by either
    is found. A missing run log is an error, a missing post log is not.
    """
    folder = pathlib.Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    text = log.read_text(errors="replace")
    post = folder / "post.log"
    if post.is_file():
        text += "\n" + post.read_text(errors="replace")
    values = read_values(text)

    netlist = "schematic"
    cells = folder / "cells.spice"
    if cells.is_file():
        for line in cells.read_text(errors="replace").splitlines():
            if line.startswith("* pixel"):
                netlist = "extracted pixel" if "extracted" in line else "schematic pixel"
                break
    return values, netlist


def collect(rows, folder, benches, corners):
    """One entry for every row and extra figure of every bench at every corner.

    A run that is missing gives entries with no value, so the sweep fails on it.
    """
    entries = []
    for bench in benches:
        wanted = [(row.figure, row) for row in binding_rows(rows, bench)]
        wanted += [(name, None) for name in EXTRA.get(bench, {})]
        if not wanted:
            raise MeasureError(f"{bench} has no row and no figure to print")
        for corner in corners:
            try:
                values, netlist = read_run(pathlib.Path(folder) / "spec" / bench / corner)
            except MeasureError:
                values, netlist = {}, "no run"
            for figure, row in wanted:
                value = values.get(figure)
                if value is not None and not math.isfinite(value):
                    value = None
                unit = row.unit if row else EXTRA[bench][figure]
                entries.append(Entry(corner, bench, figure, row, value, netlist, unit))
    return entries


# JUDGEMENT

def has_limit(row):
    return row is not None and (row.low is not None or row.high is not None)


def margin(row, value):
    """Distance inside the row's limits, negative outside, None with no limit.

    A value that meets a lone maximum only by being negative has no margin.
    """
    if not has_limit(row):
        return None
    if value is None:
        return float("-inf")
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
        if row.low is None and value < 0:
            sides.append(float("-inf"))
    return min(sides)


def verdict(entry):
    if entry.value is None:
        return "no value"
    held = margin(entry.row, entry.value)
    if held is None:
        return "no limit"
    return "met" if held >= 0 else "missed"


def worst(entries):
    """The entry with the least margin, or for a figure with no limit, the first."""
    if not entries:
        raise MeasureError("no entries to pick a worst from")
    missing = [entry for entry in entries if entry.value is None]
    if missing:
        return missing[0]
    if not has_limit(entries[0].row):
        return entries[0]
    return min(entries, key=lambda entry: margin(entry.row, entry.value))


# TABLES

def limit_text(row):
    if not has_limit(row):
        return "no limit"
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.low is not None:
        return f"at least {row.low:g}"
    return f"at most {row.high:g}"


def value_text(entry):
    if entry.value is None:
        return "**none**"
    text = f"{entry.value:.4g}"
    return f"**{text}**" if verdict(entry) == "missed" else text


def csv_table(title, header, lines):
    """An RST csv-table, one line a row."""
    def line(cells):
        buffer = io.StringIO()
        csv.writer(buffer, lineterminator="").writerow(cells)
        return buffer.getvalue()

    out = [f".. csv-table:: {title}", f"   :header: {line(header)}", ""]
    return out + [f"   {line(cells)}" for cells in lines] + [""]


def grouped(entries):
    """Entries by bench and figure, in the order first met."""
    groups = {}
    for entry in entries:
        key = (entry.bench, entry.figure, entry.row.name if entry.row else None)
        groups.setdefault(key, []).append(entry)
    return groups


def rst(entries, groups_of_corners):
    """The worst of each figure over the corners, then a table of values for each group of corners."""
    groups = grouped(entries)
    lines = []
    for (bench, figure, _), found in groups.items():
        pick = worst(found)
        row = pick.row
        unit = pick.unit
        source = "" if row is None else (" (locked)" if row.locked else " (project)")
        met = sum(verdict(entry) == "met" for entry in found)
        result = f"met at {met} of {len(found)}" if has_limit(row) else "no limit"
        name = f"{row.name}{source}" if row else "printed"
        shown = value_text(pick)
        if result == "no limit" and pick.value is not None:
            numbers = [entry.value for entry in found if entry.value is not None]
            shown = f"{min(numbers):.4g} to {max(numbers):.4g}"
        lines.append([f"``{bench}.{figure}``", name, limit_text(row), unit, shown,
                      "" if result == "no limit" else pick.corner, result, pick.netlist])
    out = csv_table("Worst over the crossed corners",
                    ["Figure", "Row", "Limit", "Unit", "Worst", "At", "Result", "Netlist"], lines)

    for group in groups_of_corners:
        lines = []
        for (bench, figure, _), found in groups.items():
            by_corner = {entry.corner: entry for entry in found}
            lines.append([f"``{bench}.{figure}``"] + [value_text(by_corner[corner]) for corner in group])
        out += csv_table(f"Values at {', '.join(group)}", ["Figure"] + list(group), lines)
    return "\n".join(out)


def summary(entries):
    """One line for every entry that missed its row or printed no value."""
    bad = [entry for entry in entries if verdict(entry) in ("missed", "no value")]
    return [f"{entry.corner} {entry.bench}.{entry.figure}: {verdict(entry)}"
            f" {'' if entry.value is None else f'{entry.value:g}'} ({limit_text(entry.row)})"
            for entry in bad]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", action="append", required=True,
                        help="a group of crossed corners, with commas between them; one table a group")
    parser.add_argument("--runs", nargs="+", action="append", required=True,
                        metavar="CONFIG FOLDER BENCH", help="a configuration, its sim folder and benches")
    parser.add_argument("--rst", type=pathlib.Path, help="write the tables here")
    args = parser.parse_args(argv)
    groups = [[name for name in given.split(",") if name] for given in args.corners]
    corners = [name for group in groups for name in group]

    try:
        if not all(groups):
            raise MeasureError("an empty group of corners")
        if len(set(corners)) != len(corners):
            raise MeasureError("a corner is named twice")
        entries = []
        for given in args.runs:
            if len(given) < 3:
                raise MeasureError("--runs takes a configuration, a folder and at least one bench")
            config, folder, benches = given[0], given[1], given[2:]
            declared, rows = load_config(config)
            names = {corner.get("name") for corner in declared}
            unknown = [corner for corner in corners if corner not in names]
            if unknown:
                raise MeasureError(f"{config} declares no corner {', '.join(unknown)}")
            entries += collect(rows, folder, benches, corners)
        text = rst(entries, groups)
    except MeasureError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1

    if args.rst:
        args.rst.write_text(text + "\n")
    print(text)
    bad = summary(entries)
    for line in bad:
        print(f"crossed: {line}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
