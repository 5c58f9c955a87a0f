"""Wake bench measurement: settling of every level a read depends on, trim code and offsets."""

import argparse
import pathlib
import sys

import numpy as np

from lattice import schedule
from lattice.conv import MeasureError, need, read_values, report, run_folder

READOUT_GAIN = 2.0          # Cs / Cf, bus to output
FIRST_READ = 21e-6          # 20 us after EN
FIRST_READ_END = 24e-6
FINAL_WINDOW = (68e-6, 69.9e-6)     # idle, before the pixel leaves reset for the late read

# Each level settles to within 0.1% of the output's full scale (0.5 mV), taken
# one to one, which overstates the effect of every level on a differential read.
# Bias currents settle to within 0.1% of their final value.
VOLTAGE_TOLERANCE = 0.5e-3
CURRENT_TOLERANCE = 1e-3
LEVELS = ("vcmi", "vcmo", "vdi", "vdump", "vbncol", "cmfb")
CURRENTS = ("ib_ota", "ib_dac", "ib_lev")
COLUMNS = LEVELS + CURRENTS


def read_waves(path):
    """Time and the wake bench's levels and bias currents, by name."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) + 1 or len(data) < 10:
        raise MeasureError(f"{path} does not hold time and the {len(COLUMNS)} levels and currents")
    waves = {name: data[:, i + 1] for i, name in enumerate(COLUMNS)}
    return data[:, 0], waves


def settle_time(time, wave, tolerance, start, read, read_end, final_window):
    """When a level last stood outside its tolerance of its final value.

    The final value is its mean in the idle window before the late read. A level
    still outside when the first read starts is followed past that read, to the
    moment from which it stays inside.
    """
    final_mask = (time >= final_window[0]) & (time <= final_window[1])
    if final_mask.sum() < 3:
        raise MeasureError("no samples in the final window")
    final = wave[final_mask].mean()
    if np.ptp(wave[final_mask]) > tolerance:
        raise MeasureError("a level still moves in the final window")
    outside = np.abs(wave - final) > tolerance
    before = (time >= start) & (time < read)
    if before.sum() < 3:
        raise MeasureError("no samples between EN and the first read")
    if not outside[before][-1]:
        hits = np.nonzero(outside & before)[0]
        return float(time[hits[-1]]) if len(hits) else start
    after = (time >= read_end) & (time <= final_window[1])
    hits = np.nonzero(outside & after)[0]
    return float(time[hits[-1]]) if len(hits) else read_end


def settling(time, waves, start):
    out = {}
    for name in COLUMNS:
        wave = waves[name]
        if name in CURRENTS:
            final_mask = (time >= FINAL_WINDOW[0]) & (time <= FINAL_WINDOW[1])
            tolerance = CURRENT_TOLERANCE * abs(wave[final_mask].mean())
            if tolerance == 0:
                raise MeasureError(f"{name} is zero at the end")
        else:
            tolerance = VOLTAGE_TOLERANCE
        out[name] = settle_time(time, wave, tolerance, start, FIRST_READ, FIRST_READ_END, FINAL_WINDOW)
    return out


def trim_code(values, supply):
    """The trim code that a run's trim lines trim0 to trim4 hold, LSB first.

    Each line must stand within 10% of a rail of the drivers' supply.
    """
    if supply <= 0:
        raise MeasureError(f"the drivers' supply reads {supply:g} V")
    code = 0
    for k in range(schedule.TRIM_BITS):
        level = need(values, f"trim{k}") / supply
        if 0.1 < level < 0.9:
            raise MeasureError(f"trim line {k} stands at {level:.0%} of the supply: no logic state")
        code |= int(level > 0.5) << k
    return code


def measure(values, waves):
    half = need(values, "logic_half")
    t_en = need(values, "t_en")
    t_ready = need(values, "t_ready")
    if not 0 < t_en < t_ready < FIRST_READ:
        raise MeasureError(f"READY at {t_ready:g} s is not between EN at {t_en:g} s and the first read")
    code = trim_code(values, 2 * half)
    settled = settling(*waves, t_en)
    wake = max([t_ready] + list(settled.values()))
    first = need(values, "vout_first")
    figures = {
        "wake_us": (wake - t_en) * 1e6,
        "ready_us": (t_ready - t_en) * 1e6,
    }
    figures.update({f"settle_{name}_us": (t - t_en) * 1e6 for name, t in settled.items()})
    figures.update({
        "read_agree_mv": abs(first - need(values, "vout_late")) * 1e3,
        "trim_code": code,
        "offset_mv": abs(first) / READOUT_GAIN * 1e3,
        "offset_raw_mv": abs(need(values, "vout_raw")) / READOUT_GAIN * 1e3,
        "offset_signed_mv": first / READOUT_GAIN * 1e3,
    })
    return figures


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
