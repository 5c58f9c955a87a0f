"""Kernel schedule: kernel to slot list to the stimulus of a convolution bench."""

import numpy as np

KERNELS = {
    "lap": [[-1, -1, -1], [-1, 8, -1], [-1, -1, -1]],
    "vedge": [[-2, 0, 2], [-4, 0, 4], [-2, 0, 2]],
    "corner": [[-1, 2, 2], [-2, 2, 2], [-2, -2, -1]],
}

I_FULL = 10e-9              # largest photocurrent
SLOT = 1e-6                 # one weight unit, one period of the 1 MHz clock
FULL_SCALE_SLOTS = 8
RESET_SLOTS = 2
READ_SLOTS = 3
TRIM_BITS = 5                # the trim controller's code lines
WAKE = 20e-6                # EN to the first frame
GAP = 20e-6                 # between frames, where the light changes
EN_AT = 1e-6
# Half the overlap of a change of destination at the drivers. It is negative:
# the old line falls 2 ns before the new one rises, so that a rising line never
# couples onto an old line that still conducts. Node D then dips by the same
# amount at every change, which cancels slot by slot.
OVERLAP = -1e-9
EDGE = 1e-9                 # input edge into the standard-cell drivers
NONOVERLAP = 20e-9
# A pixel resets while both its row and its column reset lines are high.
RESET_ASSERTED = 1
RESET_RELEASED = 0
RANDOM_SEEDS = (1, 2, 3)

ROW_DRIVER = "sky130_fd_sc_hd__inv_2"
LOCAL_DRIVER = "sky130_fd_sc_hd__inv_1"
ROW_LINES = ("STEER_", "RSTR", "RSTC", "SEL")

ROWS = COLS = 3
CENTRE = (1, 1)

# line index k names the destination by its offset from the source pixel
OFFSETS = [(k // 3 - 1, k % 3 - 1) for k in range(9)]


class ScheduleError(ValueError):
    pass


def check_kernel(kernel):
    array = np.asarray(kernel)
    if array.shape != (3, 3) or array.dtype.kind not in "iu":
        raise ScheduleError("a kernel is a 3x3 array of integers")
    if np.abs(array).max() > 8:
        raise ScheduleError("weights lie between -8 and 8")
    if array[array > 0].sum() > FULL_SCALE_SLOTS or -array[array < 0].sum() > FULL_SCALE_SLOTS:
        raise ScheduleError("positive and negative weights each sum to at most 8")
    return array


def line_for_weight(k):
    """Steering line that carries the weight at kernel index k.

    The output is a correlation with the printed kernel, so the weight at
    offset d comes from the pixel at d, which steers towards -d.
    """
    dr, dc = OFFSETS[k]
    return OFFSETS.index((-dr, -dc))


def slot_list(kernel):
    """One (line, sign) pair for each 1 us slot, positive slots first."""
    array = check_kernel(kernel)
    weights = array.flatten()
    slots = []
    for sign in (1, -1):
        for k in range(9):
            w = int(weights[k])
            if w * sign > 0:
                slots += [(line_for_weight(k), sign)] * abs(w)
    return slots


def ideal_output(kernel, image):
    """Ideal centre output in units of full scale, image in amperes."""
    array = check_kernel(kernel)
    image = np.asarray(image, dtype=float)
    if image.shape != (3, 3):
        raise ScheduleError("an image is 3x3")
    return float((array * image).sum() / (FULL_SCALE_SLOTS * I_FULL))


def frames(kernel):
    """The ten frames of a convolution bench: name and image in amperes."""
    array = check_kernel(kernel)
    full = I_FULL
    images = [
        ("positive_full_scale", np.where(array > 0, full, 0.0)),
        ("negative_full_scale", np.where(array < 0, full, 0.0)),
        ("uniform_0", np.zeros((3, 3))),
        ("uniform_5", np.full((3, 3), full / 2)),
        ("uniform_10", np.full((3, 3), full)),
        ("diagonal_line", np.fliplr(np.eye(3)) * full),
        ("half_plane", np.array([[1, 1, 0]] * 3) * full),
    ]
    for seed in RANDOM_SEEDS:
        rng = np.random.default_rng(seed)
        images.append((f"random_{seed}", np.round(rng.uniform(0, 1, (3, 3)) * full, 11)))
    return images


def frame_length(kernel):
    return (RESET_SLOTS + len(slot_list(kernel)) + READ_SLOTS) * SLOT


def frame_start(kernel, index):
    """Start of a frame's reset.

    Each frame follows a gap in which node D sits on the dump and the light
    changes. It stands for the read of the rest of the array, and keeps the
    photodiode's settling tail after a step of light out of the slots.
    """
    return WAKE + GAP + index * (GAP + frame_length(kernel))


def light_change(kernel, index):
    return frame_start(kernel, index) - GAP


class Wave:
    """Logic waveform of one control input, as sorted (time, level) steps."""

    def __init__(self, initial):
        self.initial = initial
        self.steps = []

    def set(self, time, level):
        self.steps.append((time, level))

    def pwl(self, edge=EDGE):
        points = [(0.0, self.initial)]
        level = self.initial
        for time, new in sorted(self.steps):
            if new == level:
                continue
            if time <= points[-1][0]:
                raise ScheduleError(f"steps at {time:g} s are too close")
            points.append((time, level))
            points.append((time + edge, new))
            level = new
        return points


def steer(waves, start, names, dump):
    """One slot on each named line from start, from the dump line and back to it."""
    previous = dump
    for i, name in enumerate(names + [dump]):
        t = start + i * SLOT
        if name != previous:
            waves[name].set(t - OVERLAP, 1)
            waves[previous].set(t + OVERLAP, 0)
        previous = name


def read_pixel(waves, read):
    """Delta-reset read of a lone pixel: signal level, pixel reset, reset level.

    The pixel stays in reset after its read, through the next gap.
    """
    for name in ("SEL", "COLSEL"):
        waves[name].set(read, 1)
        waves[name].set(read + 2 * SLOT, 0)
    for name in ("RSTR", "RSTC"):
        waves[name].set(read + 1.1 * SLOT, RESET_ASSERTED)
        waves[name].set(read + 1.5 * SLOT, RESET_RELEASED)
        waves[name].set(read + READ_SLOTS * SLOT, RESET_ASSERTED)


def control_waves(kernel, frame_count, enable=True):
    """Logic level of every bench-driven control input over a whole run."""
    slots = slot_list(kernel)
    waves = {f"STEER_P{k}": Wave(0) for k in range(9)}
    waves.update({f"STEER_N{k}": Wave(0) for k in range(9)})
    waves["STEER_DUMP"] = Wave(1)
    # held in reset through the wake; released in power-down, where the
    # NMOS stack of each pixel's reset NAND is off
    idle = RESET_ASSERTED if enable else RESET_RELEASED
    for r in range(ROWS):
        waves[f"RSTR{r}"] = Wave(idle)
        waves[f"SEL{r}"] = Wave(0)
    for c in range(COLS):
        waves[f"RSTC{c}"] = Wave(idle)
        waves[f"COLSEL{c}"] = Wave(0)
    # PH_SAMPLE = (READY and IDLE) or SAMPLE, one gate in the bench: after
    # READY the readout idles in its sampling state between reads
    waves["SAMPLE"] = Wave(0)
    waves["IDLE"] = Wave(1)
    waves["PH_AMP"] = Wave(0)
    waves["EN"] = Wave(0)
    if enable:
        waves["EN"].set(EN_AT, 1)

    # the clock runs through the wake only: after it the trim controller holds
    # its code, nothing else is clocked, and every edge costs simulation steps
    waves["CLK"] = Wave(0)
    for cycle in range(int(round(WAKE / SLOT))):
        waves["CLK"].set(cycle * SLOT + 1e-9, 1)
        waves["CLK"].set((cycle + 0.5) * SLOT, 0)

    row, col = CENTRE
    for index in range(frame_count):
        t0 = frame_start(kernel, index)

        # reset, held from the gap
        for r in range(ROWS):
            waves[f"RSTR{r}"].set(t0 + 1.5 * SLOT, RESET_RELEASED)
        for c in range(COLS):
            waves[f"RSTC{c}"].set(t0 + 1.5 * SLOT, RESET_RELEASED)

        # integrate
        start = t0 + RESET_SLOTS * SLOT
        names = [("STEER_P" if sign > 0 else "STEER_N") + str(line) for line, sign in slots]
        steer(waves, start, names, "STEER_DUMP")

        # read the centre pixel
        read = start + len(slots) * SLOT
        waves[f"SEL{row}"].set(read, 1)
        waves[f"COLSEL{col}"].set(read, 1)
        waves["SAMPLE"].set(read + NONOVERLAP, 1)
        waves["SAMPLE"].set(read + SLOT - NONOVERLAP, 0)
        waves["IDLE"].set(read + SLOT - NONOVERLAP, 0)
        waves["PH_AMP"].set(read + SLOT, 1)
        waves[f"RSTR{row}"].set(read + SLOT + 0.1 * SLOT, RESET_ASSERTED)
        waves[f"RSTC{col}"].set(read + SLOT + 0.1 * SLOT, RESET_ASSERTED)
        waves[f"RSTR{row}"].set(read + SLOT + 0.5 * SLOT, RESET_RELEASED)
        waves[f"RSTC{col}"].set(read + SLOT + 0.5 * SLOT, RESET_RELEASED)
        waves["PH_AMP"].set(read + 2 * SLOT - NONOVERLAP, 0)
        waves[f"SEL{row}"].set(read + 2 * SLOT, 0)
        waves[f"COLSEL{col}"].set(read + 2 * SLOT, 0)

        waves["IDLE"].set(read + READ_SLOTS * SLOT, 1)

        # hold the array in reset through the next gap
        for r in range(ROWS):
            waves[f"RSTR{r}"].set(read + READ_SLOTS * SLOT, RESET_ASSERTED)
        for c in range(COLS):
            waves[f"RSTC{c}"].set(read + READ_SLOTS * SLOT, RESET_ASSERTED)
    return waves


def sample_time(kernel, index):
    """Where the held output of a frame is read, late in its third read cycle."""
    return frame_start(kernel, index) + frame_length(kernel) - 0.1 * SLOT


def pwl_text(points, invert=False):
    pairs = []
    for time, level in points:
        pairs.append(f"{time * 1e6:.4f}u {'{vdd}' if level != invert else '0'}")
    lines = []
    for i in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[i:i + 6]))
    return "\n".join(lines)


def _current_pwl(kernel, images, pixel):
    """Photocurrent of one pixel, dark through the wake.

    The light is off until the first gap, so that no photodiode is driven
    into forward bias before the DI gate bias has settled.
    """
    r, c = pixel
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, (_, image) in enumerate(images):
        t0 = light_change(kernel, index)
        points.append((t0, previous))
        points.append((t0 + 10e-9, image[r, c]))
        previous = image[r, c]
    pairs = [f"{t * 1e6:.4f}u {i * 1e9:.4f}n" for t, i in points]
    return "\n".join("+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))


def stimulus(name, frame_count=None, enable=True):
    """SPICE text driving a convolution bench of the named kernel."""
    kernel = KERNELS[name]
    images = frames(kernel)
    if frame_count is not None:
        images = images[:frame_count]
    count = len(images)
    waves = control_waves(kernel, count, enable)
    slots = slot_list(kernel)
    stop = frame_start(kernel, count - 1) + frame_length(kernel) if count else WAKE

    if enable:
        title = [f"* Generated by benches/stim/generate.py for kernel '{name}'; do not edit.",
                 f"* slot list (line, sign): {slots}"]
    else:
        title = ["* Generated by benches/stim/generate.py: EN held low, no frames; do not edit."]
    out = title + [
           f".param t_stop={stop * 1e6:.4f}u",
           "",
           "* CONTROL INPUTS"]
    # inverting drivers: the row driver on lines that run across the array,
    # and the fewest transistors that still give a real edge on the rest
    for signal, wave in waves.items():
        cell = ROW_DRIVER if signal.startswith(ROW_LINES) else LOCAL_DRIVER
        out.append(f"v{signal.lower()} {signal}_b 0 pwl(")
        out.append(pwl_text(wave.pwl(), invert=True) + ")")
        out.append(f"x{signal.lower()} {signal}_b 0 0 VDRV VDRV {signal} {cell}")

    out += ["", "* PHOTOCURRENTS"]
    for r in range(ROWS):
        for c in range(COLS):
            pd = f"PD{r * 3 + c}"
            out.append(f"i{pd.lower()} {pd} 0 pwl(")
            out.append(_current_pwl(kernel, images, (r, c)) + ")")

    if not images:
        return "\n".join(out) + "\n"

    out += ["", "* SAMPLES"]
    for index, (frame, _) in enumerate(images):
        out.append(f".meas tran vout_f{index + 1} find par('v(VOUTP)-v(VOUTN)') at={sample_time(kernel, index) * 1e6:.4f}u")
    uniform = [i for i, (frame, _) in enumerate(images) if frame == "uniform_10"]
    if uniform:
        t0 = frame_start(kernel, uniform[0]) + RESET_SLOTS * SLOT
        for i in range(len(slots)):
            at = t0 + (i + 0.5) * SLOT
            out.append(f".meas tran d_slot{i + 1} find v(xtop.xtile.xp4.D) at={at * 1e6:.4f}u")
        out.append(f".meas tran d_dump find v(xtop.xtile.xp4.D) at={(t0 - 0.1 * SLOT) * 1e6:.4f}u")

        # first change of that frame, dump to the first line, at the tile
        line, sign = slots[0]
        on = f"v(xtop.{'STEER_P' if sign > 0 else 'STEER_N'}{line}_T)"
        off = "v(xtop.STEER_DUMP_T)"
        window = f"from={(t0 - 0.05 * SLOT) * 1e6:.4f}u to={(t0 + 0.2 * SLOT) * 1e6:.4f}u"
        for level in (10, 50, 90):
            out.append(f".meas tran edge_on_{level} when {on}={{{level / 100}*vdd}} rise=1 {window}")
            out.append(f".meas tran edge_off_{level} when {off}={{{level / 100}*vdd}} fall=1 {window}")
        out.append(f".meas tran d_change_min min v(xtop.xtile.xp4.D) {window}")
        out.append(f".meas tran d_change_after find v(xtop.xtile.xp4.D) at={(t0 + 0.5 * SLOT) * 1e6:.4f}u")
    # the trim controller's final code, a logic state, at the last read
    last = sample_time(kernel, count - 1) * 1e6
    out += [f".meas tran trim{k} find v(TRIM{k}) at={last:.4f}u" for k in range(TRIM_BITS)]
    out.append(f".meas tran vdrv find v(VDRV) at={last:.4f}u")
    first = light_change(kernel, 0)
    out.append(f".meas tran idd_avg avg i(vvdd) from={first * 1e6:.4f}u to={stop * 1e6:.4f}u")
    return "\n".join(out) + "\n"
