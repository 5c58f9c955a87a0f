"""Wake bench measurement: wake time, trim code and readout offsets."""

import argparse
import pathlib
import sys

import numpy as np

from lattice.conv import MeasureError, need, read_values, report, run_folder

READOUT_GAIN = 2.0          # Cs / Cf, bus to output
READ_START = 21e-6          # first read of the bench, after the wake
FINAL_WINDOW = 0.2e-6
DIFF_TOLERANCE = 1e-3       # differential output, V
COMMON_TOLERANCE = 5e-3     # output common mode, V


def read_waves(path):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise MeasureError(f"{path} does not hold time, VOUTP and VOUTN")
    return data[:, 0], data[:, 1], data[:, 2]


def settle_time(time, outp, outn, start, stop):
    """Last moment in [start, stop] at which the output is outside its tolerances."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise MeasureError("no output samples between READY and the first read")
    diff = (outp - outn)[window]
    common = ((outp + outn) / 2)[window]
    t = time[window]
    tail = t >= stop - FINAL_WINDOW
    if np.ptp(diff[tail]) > DIFF_TOLERANCE or np.ptp(common[tail]) > COMMON_TOLERANCE:
        raise MeasureError("the output is still moving when the first read starts")
    outside = (np.abs(diff - diff[tail].mean()) > DIFF_TOLERANCE) | \
              (np.abs(common - common[tail].mean()) > COMMON_TOLERANCE)
    if not outside.any():
        return start
    return float(t[np.nonzero(outside)[0][-1]])


def measure(values, waves):
    half = need(values, "logic_half")
    t_en = need(values, "t_en")
    t_ready = need(values, "t_ready")
    if not 0 < t_en < t_ready < READ_START:
        raise MeasureError(f"READY at {t_ready:g} s is not between EN at {t_en:g} s and the first read")
    code = sum((need(values, f"trim{k}") > half) << k for k in range(5))
    settled = settle_time(*waves, t_ready, READ_START - 20e-9)
    return {
        "wake_us": (settled - t_en) * 1e6,
        "ready_us": (t_ready - t_en) * 1e6,
        "trim_code": code,
        "offset_mv": abs(need(values, "vout_cal")) / READOUT_GAIN * 1e3,
        "offset_raw_mv": abs(need(values, "vout_raw")) / READOUT_GAIN * 1e3,
        "offset_signed_mv": need(values, "vout_cal") / READOUT_GAIN * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=pathlib.Path)
    args = parser.parse_args(argv)

    def figures():
        folder = run_folder(args.dir)
        values = read_values((folder / "run.log").read_text())
        return measure(values, read_waves(folder / "wake.dat"))

    return report("wake", figures)


if __name__ == "__main__":
    sys.exit(main())
