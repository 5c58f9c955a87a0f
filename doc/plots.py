"""Datasheet plots from the output folder of a sign-off run of the chain."""

import argparse
import csv
import io
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib                                       # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                         # noqa: E402
import numpy as np                                      # noqa: E402
from PIL import Image                                   # noqa: E402

from lattice import conv, schedule, wake                # noqa: E402

RUN = ROOT / "build" / "signoff" / "lattice"
OUT = ROOT / "doc"
LIMITS = ROOT / "signoff" / "lattice.limits.toml"
DPI = 80
COLOURS = 128
ENVELOPE = 5                # samples of the wake file in each step of the settling plot
PLOTS = ("conv", "model", "wake", "loop")

KERNELS = {"lap": "Laplacian", "vedge": "vertical edge", "corner": "lower-left corner"}
CONV_ROWS = {"lap": "conv_laplacian", "vedge": "conv_vedge", "corner": "conv_corner"}
MODEL_ROW = "model_laplacian_rms"
TYPICAL_LIMIT = 1.5         # %FS, the specification's typical bound
CORNER_LIMIT = 3.0          # %FS, at every corner

# The post script prints six significant digits, so a value recomputed from the
# same log agrees to well inside this. A log from another run does not.
AGREEMENT = 1e-3            # %FS

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LOOP_HEADER = ["frequency", "t_db", "t_ph"]


class PlotError(RuntimeError):
    pass


# READING
def read_values_csv(path):
    """Rows of signoff's values.csv as dicts, the value as a float or None when blank."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row = dict(zip(VALUES_HEADER, fields))
        try:
            row["value"] = float(row["value"]) if row["value"].strip() else None
        except ValueError:
            raise PlotError(f"{path}:{number}: value '{row['value']}' is not a number")
        rows.append(row)
    return rows


def row_value(rows, name, where):
    """The value of one row at one place, which must be there and measured."""
    found = [row["value"] for row in rows if row["row"] == name and row["where"] == where]
    if not found:
        raise PlotError(f"row {name} has no value at {where} in values.csv")
    if len(found) > 1:
        raise PlotError(f"row {name} appears {len(found)} times at {where} in values.csv")
    if found[0] is None:
        raise PlotError(f"row {name} was not measured at {where}")
    return found[0]


def worst_where(rows, name, higher_is_worse=True):
    """Where a row reads its worst value, and that value."""
    found = [row for row in rows if row["row"] == name]
    if not found:
        raise PlotError(f"row {name} is not in values.csv")
    missing = [row["where"] for row in found if row["value"] is None]
    if missing:
        raise PlotError(f"row {name} was not measured at {', '.join(missing)}")
    pick = max if higher_is_worse else min
    worst = pick(found, key=lambda row: row["value"])
    return worst["where"], worst["value"]


def corner_names(limits=LIMITS):
    """The corners of the chain, in the order of the locked limits."""
    with open(limits, "rb") as handle:
        names = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not names:
        raise PlotError(f"{limits} names no corner")
    return names


def run_dir(run, bench, where):
    """The folder of a nominal run, spec/BENCH/CORNER.

    values.csv names a mismatch run by its corner and sample ("tt sample 1"),
    which is no folder name, so such a run is refused here.
    """
    if " " in where:
        raise PlotError(f"{bench} at '{where}' is not a nominal corner")
    folder = pathlib.Path(run) / "spec" / bench / where
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    return folder


def run_log(folder):
    path = pathlib.Path(folder) / "run.log"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return conv.read_values(path.read_text())


def need(values, name, where):
    try:
        return conv.need(values, name)
    except conv.MeasureError as error:
        raise PlotError(f"{where}: {error}")


def save(figure, path):
    """Write a figure as a PNG of few colours, which keeps it small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=COLOURS).save(path, optimize=True)


# CONVOLUTION FRAMES
def conv_frames(kernel, values):
    """Ideal and normalised output of each frame in full scale, and its error in %FS.

    The output is divided by the gain of the positive full-scale frame, as the
    conv benches normalise it.
    """
    images = schedule.frames(schedule.KERNELS[kernel])
    outputs = [need(values, f"vout_f{i + 1}", kernel) for i in range(len(images))]
    try:
        gain, errors = conv.frame_errors(schedule.KERNELS[kernel], outputs)
    except conv.MeasureError as error:
        raise PlotError(f"{kernel}: {error}")
    ideal = np.array([schedule.ideal_output(schedule.KERNELS[kernel], image) for _, image in images])
    return ideal, np.array(outputs) / gain, np.array(errors)


def check_agreement(computed, recorded, what):
    if abs(computed - recorded) > AGREEMENT:
        raise PlotError(f"{what}: {computed:.6g} %FS from the log, {recorded:.6g} %FS in values.csv")


def conv_data(run, kernels, corners):
    """Frames of every kernel at every corner, each checked against its row in values.csv."""
    rows = read_values_csv(pathlib.Path(run) / "spec" / "values.csv")
    data = {}
    for kernel in kernels:
        bench = f"conv_{kernel}"
        for corner in corners:
            ideal, output, errors = conv_frames(kernel, run_log(run_dir(run, bench, corner)))
            recorded = row_value(rows, CONV_ROWS[kernel], corner)
            check_agreement(float(np.abs(errors).max()), recorded, f"{bench} at {corner}")
            data[kernel, corner] = (ideal, output, errors)
    return data


def plot_conv(data, kernels, corners, label, path):
    figure, axes = plt.subplots(2, len(kernels), figsize=(max(3.3 * len(kernels) + 0.6, 6.0), 6.0),
                                squeeze=False, sharey="row")
    markers = "osD^v<>"
    for column, kernel in enumerate(kernels):
        top, bottom = axes[0, column], axes[1, column]
        top.plot([-1, 1], [-1, 1], color="0.7", lw=1)
        for k, corner in enumerate(corners):
            ideal, output, errors = data[kernel, corner]
            top.plot(ideal, output, markers[k % len(markers)], ms=4, mfc="none", label=corner)
            bottom.plot(np.arange(1, len(errors) + 1), errors, markers[k % len(markers)] + "-",
                        ms=3, lw=0.8, mfc="none", label=corner)
        for limit, style in ((TYPICAL_LIMIT, ":"), (CORNER_LIMIT, "--")):
            bottom.axhline(limit, color="0.5", ls=style, lw=0.8)
            bottom.axhline(-limit, color="0.5", ls=style, lw=0.8)
        top.set_title(KERNELS[kernel], fontsize=10)
        top.set_xlabel("ideal (FS)")
        bottom.set_xlabel("frame")
        bottom.set_xticks(range(1, 11))
        top.grid(alpha=0.3)
        bottom.grid(alpha=0.3)
    axes[0, 0].set_ylabel("normalised output (FS)")
    axes[1, 0].set_ylabel("error (%FS)")
    axes[0, 0].legend(fontsize=8, loc="upper left")
    figure.suptitle(f"Centre pixel over the ten frames, gain set on frame 1\n({label})", fontsize=10)
    figure.tight_layout()
    save(figure, path)


# MODEL IMAGE
def model_errors(run):
    """The Laplacian error map at the worst corner of the model's RMS row."""
    rows = read_values_csv(pathlib.Path(run) / "spec" / "values.csv")
    where, rms = worst_where(rows, MODEL_ROW)
    path = run_dir(run, "model_image", where) / "errors_lap.npy"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        errors = np.load(path)
    except ValueError as error:
        raise PlotError(f"cannot read {path}: {error}")
    if errors.shape != (64, 64) or not np.all(np.isfinite(errors)):
        raise PlotError(f"{path} is not a finite 64x64 map")
    check_agreement(float(np.sqrt(np.mean(errors ** 2))), rms, f"model_image at {where}")
    return where, errors


def plot_model(where, errors, label, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.8),
                                         gridspec_kw={"width_ratios": [1, 1.1]})
    span = max(float(np.abs(errors).max()), 1e-6)
    shown = left.imshow(errors, cmap="RdBu_r", vmin=-span, vmax=span, interpolation="nearest")
    figure.colorbar(shown, ax=left, fraction=0.046, pad=0.04, label="error (%FS)")
    left.set_xlabel("column")
    left.set_ylabel("row")
    right.hist(errors.ravel(), bins=60, color="0.35")
    right.set_xlabel("error (%FS)")
    right.set_ylabel("pixels")
    right.grid(alpha=0.3)
    rms = float(np.sqrt(np.mean(errors ** 2)))
    right.set_title(f"RMS {rms:.3f} %FS, largest {np.abs(errors).max():.3f} %FS", fontsize=9)
    figure.suptitle(f"Model, Laplacian on the 64x64 image at {where}, the worst RMS corner\n({label})",
                    fontsize=10)
    figure.tight_layout()
    save(figure, path)


# WAKE
def wake_data(run, corner="tt"):
    folder = run_dir(run, "wake", corner)
    values = run_log(folder)
    try:
        time, waves = wake.read_waves(folder / "wake.dat")
        figures = wake.measure(values, (time, waves))
    except conv.MeasureError as error:
        raise PlotError(f"wake at {corner}: {error}")
    return time, waves, need(values, "t_en", "wake"), figures


def tolerances(time, waves):
    """Each wave's distance from its final value, in units of its settling tolerance."""
    final = (time >= wake.FINAL_WINDOW[0]) & (time <= wake.FINAL_WINDOW[1])
    if final.sum() < 3:
        raise PlotError("the wake waves end before the final window")
    out = {}
    for name in wake.COLUMNS:
        level = waves[name][final].mean()
        if name in wake.CURRENTS:
            tolerance = wake.CURRENT_TOLERANCE * abs(level)
            if tolerance == 0:
                raise PlotError(f"{name} is zero at the end of the wake run")
        else:
            tolerance = wake.VOLTAGE_TOLERANCE
        out[name] = np.abs(waves[name] - level) / tolerance
    return out


def envelope(time, wave, width=ENVELOPE):
    """Largest value in each run of width samples, at the run's start, to keep the plot light."""
    count = len(wave) // width * width
    if count == 0:
        raise PlotError("too few samples for the envelope")
    return time[:count:width], wave[:count].reshape(-1, width).max(axis=1)


def plot_wake(time, waves, t_en, figures, label, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.6, 6.0), sharex=True)
    shown = time <= wake.FIRST_READ_END + 6e-6
    t = time[shown] * 1e6
    names = {"vcmi": "VCMI", "vcmo": "VCMO", "vdi": "VDI", "vdump": "VDUMP", "vbncol": "VBNCOL",
             "cmfb": "CMFB node", "ib_ota": "IB_OTA", "ib_dac": "IB_DAC", "ib_lev": "IB_LEV"}
    distance = tolerances(time, waves)
    for name in wake.LEVELS:
        top.plot(t, waves[name][shown], lw=1, label=names[name])
    for name in wake.COLUMNS:
        style = "--" if name in wake.CURRENTS else "-"
        bins, peaks = envelope(t, distance[name][shown])
        bottom.semilogy(bins, np.maximum(peaks, 1e-3), style, lw=0.9, label=names[name])
    bottom.axhline(1, color="k", lw=0.8)
    bottom.set_ylim(1e-2, 1e4)
    marks = [(t_en, "EN", "right"), (t_en + figures["ready_us"] * 1e-6, "READY", "right"),
             (t_en + figures["wake_us"] * 1e-6, "settled", "left"),
             (wake.FIRST_READ, "first read", "right")]
    for axis in (top, bottom):
        for at, _, _ in marks:
            axis.axvline(at * 1e6, color="0.4", ls="--", lw=0.8)
        axis.grid(alpha=0.3)
    for at, text, side in marks:
        top.annotate(text, (at * 1e6, 0.5), xycoords=("data", "axes fraction"), rotation=90,
                     va="center", ha=side, fontsize=8)
    top.set_ylabel("level (V)")
    bottom.set_ylabel("distance from final\n(tolerances)")
    bottom.set_xlabel("time (us)")
    top.legend(fontsize=7, ncol=3, loc="upper right")
    bottom.legend(fontsize=7, ncol=3, loc="upper right")
    figure.suptitle(f"Wake at tt, {figures['wake_us']:.1f} us from EN to settled, tolerance 0.5 mV "
                    f"for a level, 0.1% for a bias current\n({label})", fontsize=10)
    figure.tight_layout()
    save(figure, path)


# OTA LOOP GAIN
def read_loop(path):
    """Frequency, loop gain in dB and phase in degrees from the ota_loop bench's wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != LOOP_HEADER:
        raise PlotError(f"{path} does not start with the header {' '.join(LOOP_HEADER)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise PlotError(f"{path} does not hold frequency, gain and phase")
    if np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path} has frequencies out of order or values that are not finite")
    return data[:, 0], data[:, 1], data[:, 2]


def loop_data(run, corner="tt"):
    folder = run_dir(run, "ota_loop", corner)
    values = run_log(folder)
    loops = {}
    for loop, prefix in (("dm", ""), ("cm", "cmfb_")):
        loops[loop] = read_loop(folder / f"loop_{loop}.dat") + (
            need(values, f"{prefix}ugf_mhz", "ota_loop"), need(values, f"{prefix}pm_deg", "ota_loop"))
    return loops


def plot_loop(loops, label, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 5.4), sharex=True)
    names = {"dm": "differential", "cm": "common mode"}
    for loop, (frequency, gain, phase, ugf, margin) in loops.items():
        text = f"{names[loop]}: {ugf:.2f} MHz, {margin:.1f} deg"
        line, = top.semilogx(frequency, gain, lw=1.2, label=text)
        bottom.semilogx(frequency, phase, lw=1.2, color=line.get_color())
        top.axvline(ugf * 1e6, color=line.get_color(), ls=":", lw=0.8)
        bottom.axvline(ugf * 1e6, color=line.get_color(), ls=":", lw=0.8)
    top.axhline(0, color="0.5", lw=0.8)
    bottom.axhline(-180, color="0.5", lw=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=8, title="unity gain, phase margin", title_fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    figure.suptitle(f"OTA loops in the amplifying phase, 1 pF loads, 0.55 V input, tt\n({label})",
                    fontsize=10)
    figure.tight_layout()
    save(figure, path)


# MAIN
def draw(plot, args):
    out = args.out
    if plot == "conv":
        corners = args.corners or corner_names()
        label = args.label
        if corners != corner_names() or args.kernels != list(KERNELS):
            label += f", partial: {' '.join(args.kernels)} at {' '.join(corners)} only"
        data = conv_data(args.run, args.kernels, corners)
        plot_conv(data, args.kernels, corners, label, out / "conv_frames.png")
        return out / "conv_frames.png"
    if plot == "model":
        where, errors = model_errors(args.run)
        plot_model(where, errors, args.label, out / "model_errors_lap.png")
        return out / "model_errors_lap.png"
    if plot == "wake":
        plot_wake(*wake_data(args.run), args.label, out / "wake.png")
        return out / "wake.png"
    plot_loop(loop_data(args.run), args.label, out / "ota_loop.png")
    return out / "ota_loop.png"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"some of {', '.join(PLOTS)} (all by default)")
    parser.add_argument("--run", type=pathlib.Path, default=RUN,
                        help="folder of the run, holding spec/ (default build/signoff/lattice)")
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    parser.add_argument("--label", required=True, help="the run, as each plot's title names it")
    parser.add_argument("--kernels", nargs="+", choices=sorted(KERNELS), default=list(KERNELS))
    parser.add_argument("--corners", nargs="+", help="corners of the conv plot (default: every corner)")
    args = parser.parse_args(argv)
    plots = args.plots or list(PLOTS)
    unknown = sorted(set(plots) - set(PLOTS))
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    try:
        if not (args.run / "spec").is_dir():
            raise PlotError(f"{args.run / 'spec'} is missing")
        if not args.out.is_dir():
            raise PlotError(f"{args.out} is missing")
        for plot in plots:
            print(f"plots: wrote {draw(plot, args)}")
    except (OSError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
