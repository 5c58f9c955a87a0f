"""The model's 64x64 test image and the 16-bit reference of its ideal correlation."""

import numpy as np

from lattice import schedule

SIZE = 64
SEED = 7
REFERENCE_BITS = 16


def generate(size=SIZE, seed=SEED):
    """Photocurrents in amperes: dark areas, a ramp, edges, corners and texture."""
    rng = np.random.default_rng(seed)
    rows, cols = np.mgrid[0:size, 0:size]
    full = schedule.I_FULL
    light = np.zeros((size, size))

    # ramp across the top half, dark band below it
    light[: size // 2] = full * cols[: size // 2] / (size - 1)
    light[size // 2: size // 2 + 6] = 0.0

    # bright square with four corners, and a dark notch cut into it
    light[40:58, 6:24] = full
    light[44:50, 14:24] = 0.05 * full

    # vertical and diagonal edges
    light[38:62, 30:34] = 0.8 * full
    diagonal = (rows - 38) > (cols - 36)
    light[38:62, 36:62] = np.where(diagonal[38:62, 36:62], 0.6 * full, 0.1 * full)

    # texture over the right of the ramp
    patch = (slice(4, 28), slice(40, 62))
    light[patch] = np.clip(light[patch] + rng.normal(0.0, 0.15 * full, light[patch].shape), 0.0, full)
    return np.round(light, 12)


def correlate(kernel, light):
    """Ideal centre output of every pixel in full-scale units, nothing beyond the edges."""
    array = schedule.check_kernel(kernel)
    light = np.asarray(light, dtype=float)
    padded = np.pad(light, 1)
    out = np.zeros_like(light)
    for dr in range(3):
        for dc in range(3):
            out += array[dr, dc] * padded[dr:dr + light.shape[0], dc:dc + light.shape[1]]
    return out / (schedule.FULL_SCALE_SLOTS * schedule.I_FULL)


def reference(kernel, light, bits=REFERENCE_BITS):
    """The ideal correlation rounded to a signed word of the given width."""
    steps = 2 ** (bits - 1) - 1
    return np.round(correlate(kernel, light) * steps) / steps
