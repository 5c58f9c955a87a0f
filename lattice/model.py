"""The real-number model's benches: block parameters at the corner, then frames through the model."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from lattice import blocks, conv, hold as hold_bench, image, model_pixel, schedule, wake
from lattice.conv import MeasureError, need

ROOT = blocks.ROOT
SOURCES = [ROOT / "model" / "pixel_array.sv", ROOT / "model" / "readout.sv",
           ROOT / "benches" / "model_frames.sv"]
DECKS = ROOT / "benches" / "model"
CHAIN_HOLD = 1e-6           # the conv benches read as soon as the slots end
# Clipping is not simulated: the OTA swings well beyond the 0.42 V that full
# scale gives at the output, so the model's limit only has to lie above it.
OUT_SWING = 1.0


# BLOCK PARAMETERS
def readout_parameters(values):
    """Gain, memory of the last read and settling, from readout_settle."""
    deck = (ROOT / "benches" / "readout_settle.sp").read_text()
    step = re.search(r"(?m)^\.param dsig = (\S+)$", deck)
    if not step:
        raise MeasureError("readout_settle.sp has no bus step dsig")
    alone = need(values, "vout_alone_v")
    previous = need(values, "vout_prev_v")
    if alone <= 0 or previous >= 0:
        raise MeasureError(f"readout reads {alone:g} V after {previous:g} V: wrong signs")
    return {
        "readout_gain": alone / float(step.group(1)),
        "readout_memory": (need(values, "vout_diff_v") - alone) / previous,
    }


def lag_parameters(values):
    """Share of a step of light left in the next frame, as the model applies it."""
    return {"lag_fall": need(values, "lag_fall_pct") / 100.0,
            "lag_rise": -need(values, "lag_rise_pct") / 100.0}


def hold_parameters(folder):
    """Drift by read position: over the hold with the column's reads, and at each read of the row."""
    values, _ = blocks.simulate(ROOT / "benches" / "hold.sp", folder)
    figures = hold_bench.measure(values)
    return {"drift": figures["drift_hold_pct"] / 100.0,
            "drift_row": figures["drift_row_pulse_pct"] / 100.0}


def parameters(folder, offset=None, hold=True, lag=True, noise=True):
    """Every model parameter at this corner, from the block benches.

    The offset after trim is the wake bench's dark read, at the code of its
    own search, unless the caller hands one from the offset bench at another
    code. A still scene needs no lag,
    reads made at once need no hold drift, and a comparison with noiseless
    transients needs no noise: each of these is then zero.
    """
    folder = pathlib.Path(folder)
    values, _ = blocks.simulate(DECKS / "pixel.sp", folder)
    params = model_pixel.parameters(values)

    values, _ = blocks.simulate(ROOT / "benches" / "readout_settle.sp", folder)
    params.update(readout_parameters(values))

    if offset is None:
        values, _ = blocks.simulate(ROOT / "benches" / "wake.sp", folder)
        offset = need(values, "vout_first")
    params["out_offset"] = offset

    params["drift"] = params["drift_row"] = 0.0
    if hold:
        params.update(hold_parameters(folder))
    params["lag_fall"] = params["lag_rise"] = 0.0
    if lag:
        values, _ = blocks.simulate(DECKS / "lag.sp", folder)
        params.update(lag_parameters(values))
    params["out_noise"] = 0.0
    if noise:
        values, _ = blocks.simulate(DECKS / "noise.sp", folder)
        params["out_noise"] = need(values, "noise_out_mv") / 1e3
    params["out_swing"] = OUT_SWING
    return params


# MODEL RUNS
def frames_text(rows, cols, slots, frames):
    """The model bench's input: array, slot list, then each frame's light and reads."""
    out = [f"{rows} {cols} {len(slots)}"]
    out += [f"{line} {sign}" for line, sign in slots]
    out.append(str(len(frames)))
    for light, reads in frames:
        light = np.asarray(light, dtype=float)
        if light.shape != (rows, cols):
            raise MeasureError(f"a frame of {light.shape} for a {rows}x{cols} array")
        out += [" ".join(f"{x:.6e}" for x in row) for row in light]
        out.append(str(len(reads)))
        out += [f"{pixel} {hold:.6e} {row_reads}" for pixel, hold, row_reads in reads]
    return "\n".join(out) + "\n"


def run(params, rows, cols, slots, frames, folder, seed):
    """Frames through the model; the output of every read, in order."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # one image of each array size for the whole run folder
    image_file = folder / f"model_{rows}x{cols}.vvp"
    if not image_file.is_file():
        built = subprocess.run(
            ["iverilog", "-g2012", "-Wall", f"-Pmodel_frames.ROWS={rows}", f"-Pmodel_frames.COLS={cols}",
             "-o", str(image_file)] + [str(s) for s in SOURCES], capture_output=True, text=True)
        if built.returncode or built.stderr.strip():
            image_file.unlink(missing_ok=True)
            raise MeasureError(f"iverilog failed:\n{built.stderr}")
    inputs = folder / f"frames_{rows}x{cols}.txt"
    outputs = folder / f"outputs_{rows}x{cols}.txt"
    inputs.write_text(frames_text(rows, cols, slots, frames))
    if outputs.exists():
        outputs.unlink()
    args = [f"+{name}={value:.9g}" for name, value in params.items()]
    ran = subprocess.run(["vvp", "-n", str(image_file), f"+frames={inputs}", f"+out={outputs}",
                          "+reads", f"+seed={seed}"] + args, capture_output=True, text=True)
    if ran.returncode or "FATAL" in ran.stdout + ran.stderr or not outputs.is_file():
        raise MeasureError(f"the model failed:\n{ran.stdout}\n{ran.stderr}")
    lines = outputs.read_text().split("\n")
    reads = [float(line.split()[2]) for line in lines if line.strip()]
    if len(reads) != sum(len(r) for _, r in frames):
        raise MeasureError(f"the model gave {len(reads)} reads")
    return np.array(reads)


def model_seed():
    return int(os.environ.get("SIGNOFF_SEED") or 1)


def gain_frame(kernel):
    """Positive full scale on a 3x3 array, read at once: the one-point gain."""
    return schedule.frames(kernel)[0][1], [(4, CHAIN_HOLD, 0)]


# IMAGE
def image_errors(kernel, params, picture, folder, seed):
    """Model output on the whole image against the 16-bit reference, in percent of full scale."""
    slots = schedule.slot_list(kernel)
    light, reads = gain_frame(kernel)
    gain = run(params, 3, 3, slots, [(np.zeros((3, 3)), []), (light, reads)], folder, seed)[0]
    if gain <= 0:
        raise MeasureError(f"model gain {gain:g} V is not positive")
    rows, cols = picture.shape
    # raster order, 3 us a read: pixel p waits p reads, of which its column's
    # number in its own row
    reads = [(p, hold_bench.READ * p, p % cols) for p in range(rows * cols)]
    # a still scene: the frame before is the same picture
    outputs = run(params, rows, cols, slots, [(picture, []), (picture, reads)], folder, seed)
    reference = image.reference(kernel, picture)
    return 100.0 * (outputs.reshape(rows, cols) / gain - reference), gain


def measure_image(folder):
    # a still scene: no lag
    params = parameters(folder, lag=False)
    picture = image.generate()
    figures = {}
    for name in ("lap", "vedge", "corner"):
        errors, _ = image_errors(schedule.KERNELS[name], params, picture, folder, model_seed())
        np.save(pathlib.Path(folder) / f"errors_{name}.npy", errors)
        figures[f"rms_{name}_pct"] = float(np.sqrt(np.mean(errors ** 2)))
        figures[f"max_{name}_pct"] = float(np.abs(errors).max())
    figures.update(printed(params))
    return figures


# AGREEMENT
def agreement(model_outputs, chain_outputs, kernel):
    """Largest difference of the two after each one's own gain normalisation, in percent."""
    _, model_errors = conv.frame_errors(kernel, list(model_outputs))
    _, chain_errors = conv.frame_errors(kernel, list(chain_outputs))
    return max(abs(m - c) for m, c in zip(model_errors, chain_errors)), model_errors, chain_errors


def offset_at(code, folder):
    """The readout's output offset with its trim lines held at a code, from the offset bench."""
    bits = {f"code{k}": (code >> k) & 1 for k in range(schedule.TRIM_BITS)}
    values, _ = blocks.simulate(DECKS / "offset.sp", folder, params=bits)
    held = wake.trim_code(values, need(values, "vdrv"))
    if held != code:
        raise MeasureError(f"the offset bench held code {held}, not {code}")
    return need(values, "vout_offset")


def measure_agree(folder):
    """The ten Laplacian frames through the transistor chain and through the model.

    The chain's run is the conv_lap bench's deck. The only thing the model
    takes from it is the trim code that its controller ended at, a logic
    state: the offset at that code comes from the offset bench, every other
    parameter from the block benches. The transients are silent, so the
    model's noise is left out here.
    """
    kernel = schedule.KERNELS["lap"]
    values, _ = blocks.simulate(ROOT / "benches" / "conv_lap.sp", folder, name="chain")
    chain = [need(values, f"vout_f{i + 1}") for i in range(len(schedule.frames(kernel)))]
    code = wake.trim_code(values, need(values, "vdrv"))
    params = parameters(folder, offset=offset_at(code, folder), hold=False, noise=False)
    frames = [(light, [(4, CHAIN_HOLD, 0)]) for _, light in schedule.frames(kernel)]
    outputs = run(params, 3, 3, schedule.slot_list(kernel), frames, folder, model_seed())
    diff, model_errors, chain_errors = agreement(outputs, chain, kernel)
    figures = {"lap_diff_pct": diff,
               "trim_code": code,
               "gain_model": outputs[0] / conv.FULL_SCALE_V,
               "gain_chain": chain[0] / conv.FULL_SCALE_V}
    for (frame, _), m, c in zip(schedule.frames(kernel), model_errors, chain_errors):
        figures[f"model_{frame}_pct"] = m
        figures[f"chain_{frame}_pct"] = c
    figures.update(printed(params))
    return figures


def printed(params):
    """The parameters as figures, for the datasheet."""
    names = {"leak": 1, "cross_lit": 1, "lag_fall": 100, "lag_rise": 100, "drift": 100,
             "drift_row": 100,
             "out_noise": 1e3, "out_offset": 1e3, "readout_gain": 1, "readout_memory": 1}
    units = {"lag_fall": "lag_fall_pct", "lag_rise": "lag_rise_pct", "drift": "drift_pct",
             "drift_row": "drift_row_pct",
             "out_noise": "noise_out_mv", "out_offset": "offset_out_mv"}
    return {f"param_{units.get(name, name)}": params[name] * scale for name, scale in names.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("image", "agree"))
    args = parser.parse_args(argv)
    measure = {"image": measure_image, "agree": measure_agree}[args.bench]
    return conv.report(f"model {args.bench}", lambda: measure(conv.run_folder(None)))


if __name__ == "__main__":
    sys.exit(main())
