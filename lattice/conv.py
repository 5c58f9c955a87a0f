"""Convolution bench measurement: frame errors against the ideal charge sum."""

import argparse
import os
import pathlib
import re
import sys

from lattice import schedule

FULL_SCALE_V = 0.5          # ideal differential output at full scale
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MeasureError(RuntimeError):
    pass


def read_values(text):
    """Every 'name = number' line of an ngspice log; the last one wins."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            values[name.lower()] = float(value)
        except ValueError:
            values[name.lower()] = None
    return values


def need(values, name):
    if name not in values:
        raise MeasureError(f"{name} is missing from the log")
    if values[name] is None:
        raise MeasureError(f"{name} is not a number")
    return values[name]


def frame_errors(kernel, outputs):
    """Errors in percent of full scale after the one-point gain normalisation.

    The gain is taken on the positive full-scale frame, the first one.
    """
    images = schedule.frames(kernel)
    if len(outputs) != len(images):
        raise MeasureError(f"{len(outputs)} outputs for {len(images)} frames")
    ideal = [schedule.ideal_output(kernel, image) for _, image in images]
    if ideal[0] <= 0:
        raise MeasureError("the first frame must be the positive full-scale one")
    gain = outputs[0] / ideal[0]
    if gain <= 0:
        raise MeasureError(f"gain {gain:g} V/FS is not positive")
    errors = [100.0 * (out / gain - want) for out, want in zip(outputs, ideal)]
    return gain, errors


def change_over(values):
    """Steering edges at the tile and node D's dip at a change of destination.

    The overlap is the time for which both lines stand above half the supply,
    which is negative for a break before make.
    """
    on = [need(values, f"edge_on_{level}") for level in (10, 50, 90)]
    off = [need(values, f"edge_off_{level}") for level in (10, 50, 90)]
    if not on[0] < on[1] < on[2] or not off[2] < off[1] < off[0]:
        raise MeasureError("steering edge crossings out of order")
    dip = need(values, "d_change_after") - need(values, "d_change_min")
    return {
        "edge_rise_ns": (on[2] - on[0]) * 1e9,
        "edge_fall_ns": (off[0] - off[2]) * 1e9,
        "overlap_ns": (off[1] - on[1]) * 1e9,
        "d_dip_mv": dip * 1e3,
    }


def measure(name, values):
    kernel = schedule.KERNELS[name]
    count = len(schedule.frames(kernel))
    outputs = [need(values, f"vout_f{i + 1}") for i in range(count)]
    gain, errors = frame_errors(kernel, outputs)
    slots = [need(values, f"d_slot{i + 1}") for i in range(len(schedule.slot_list(kernel)))]
    slots.append(need(values, "d_dump"))
    idd = -need(values, "idd_avg")
    if idd <= 0:
        raise MeasureError(f"supply current {idd:g} A is not drawn from VDD")
    figures = {
        "err_max_pct": max(abs(e) for e in errors),
        "gain": gain / FULL_SCALE_V,
        "idd_active_ua": idd * 1e6,
        "d_spread_mv": (max(slots) - min(slots)) * 1e3,
    }
    figures.update(change_over(values))
    for (frame, _), error in zip(schedule.frames(kernel), errors):
        figures[f"err_{frame}_pct"] = error
    return figures


def table(name, values):
    """Centre output of every frame against the ideal, as text."""
    kernel = schedule.KERNELS[name]
    images = schedule.frames(kernel)
    outputs = [need(values, f"vout_f{i + 1}") for i in range(len(images))]
    gain, errors = frame_errors(kernel, outputs)
    lines = [f"{'frame':<22}{'ideal (FS)':>12}{'VOUTP-VOUTN (V)':>18}{'error (%FS)':>13}"]
    for (frame, image), out, error in zip(images, outputs, errors):
        ideal = schedule.ideal_output(kernel, image)
        lines.append(f"{frame:<22}{ideal:>12.4f}{out:>18.5f}{error:>13.3f}")
    lines.append(f"gain {gain:.4f} V per full scale ({gain / FULL_SCALE_V:.4f} of the ideal 0.5 V)")
    return "\n".join(lines)


def run_folder(given):
    """The bench's run folder: the one given, or signoff's SIGNOFF_DIR."""
    if given is not None:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no folder given and no SIGNOFF_DIR")
    return pathlib.Path(folder)


def report(tool, compute):
    """Print the figures that compute returns, or its error with exit 1."""
    try:
        figures = compute()
    except (OSError, MeasureError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def log_main(tool, measure, description, argv=None):
    """Command line of a post script that measures one run's log."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--log", type=pathlib.Path)
    args = parser.parse_args(argv)
    return report(tool, lambda: measure(read_values((args.log or run_folder(None) / "run.log").read_text())))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kernel", choices=sorted(schedule.KERNELS))
    parser.add_argument("--log", type=pathlib.Path)
    parser.add_argument("--table", action="store_true", help="print the frames as a table")
    args = parser.parse_args(argv)

    def values():
        log = args.log or run_folder(None) / "run.log"
        return read_values(log.read_text())

    if args.table:
        try:
            print(table(args.kernel, values()))
        except (OSError, MeasureError) as error:
            print(f"conv: {error}", file=sys.stderr)
            return 1
        return 0
    return report("conv", lambda: measure(args.kernel, values()))


if __name__ == "__main__":
    sys.exit(main())
