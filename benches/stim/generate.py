"""Writes the stimulus files of this folder from the kernel schedule."""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from lattice import hold, lag, model_pixel, pixel_pair, schedule  # noqa: E402


def files():
    """Every stimulus file of this folder, with its text."""
    out = {HERE / f"conv_{name}.spice": schedule.stimulus(name) for name in schedule.KERNELS}
    out[HERE / "powerdown.spice"] = schedule.stimulus("lap", 0, enable=False)
    out[HERE / "pixel_pair.spice"] = pixel_pair.stimulus()
    out[HERE / "model_pixel.spice"] = model_pixel.stimulus()
    out[HERE / "lag.spice"] = lag.stimulus()
    out[HERE / "hold.spice"] = hold.stimulus()
    return out


if __name__ == "__main__":
    for path, text in files().items():
        path.write_text(text)
