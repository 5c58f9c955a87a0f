import pathlib
import re

import pytest

from lattice import lag, schedule

ROOT = pathlib.Path(__file__).resolve().parents[1]


def level_at(wave, time):
    level = wave.initial
    for at, new in sorted(wave.steps):
        if at <= time:
            level = new
    return level


def test_frames_step_the_light():
    assert [name for name, _ in lag.FRAMES] == ["d0", "l1", "l2", "d1", "d2"]
    points = lag.photocurrent()
    assert points[0] == (0.0, 0.0)
    for index, (_, current) in enumerate(lag.FRAMES):
        change = lag.light_change(index)
        assert max(i for t, i in points if t <= change + 20e-9) >= current
        after = [i for t, i in points if change + 5e-9 < t < change + 20e-9]
        assert after == [current]
    assert max(i for _, i in points) == pytest.approx(10e-9)


def test_light_changes_one_gap_before_each_reset():
    for index in range(len(lag.FRAMES)):
        assert lag.frame_start(index) - lag.light_change(index) == pytest.approx(schedule.GAP)
        assert lag.read_start(index) - lag.slot_start(index) == pytest.approx(8e-6)


def test_eight_slots_onto_cp_from_the_dump_and_back():
    waves = lag.control_waves()
    for index in range(len(lag.FRAMES)):
        start = lag.slot_start(index)
        for slot in range(8):
            middle = start + (slot + 0.5) * schedule.SLOT
            assert level_at(waves["SP4"], middle) == 1
            assert level_at(waves["SDUMP"], middle) == 0
        for outside in (start - 0.5 * schedule.SLOT, start + 8.5 * schedule.SLOT):
            assert level_at(waves["SP4"], outside) == 0
            assert level_at(waves["SDUMP"], outside) == 1


def test_samples_in_order_and_in_their_windows():
    waves = lag.control_waves()
    for index in range(len(lag.FRAMES)):
        at = lag.times(index)
        start, read = lag.slot_start(index), lag.read_start(index)
        assert at["cp0"] < start < at["cp4"] < read < at["cp8"] < at["sig"] < at["rst"]
        released, asserted = schedule.RESET_RELEASED, schedule.RESET_ASSERTED
        assert level_at(waves["RSTR"], at["cp0"]) == released    # released before the slots
        assert level_at(waves["RSTR"], at["cp8"]) == released    # and not yet reset for the read
        assert level_at(waves["RSTR"], at["sig"]) == released
        assert level_at(waves["RSTR"], (at["sig"] + at["rst"]) / 2) == asserted    # the read's own reset
        assert level_at(waves["RSTR"], at["rst"]) == released
        for time in (at["sig"], at["rst"]):
            assert level_at(waves["SEL"], time) == 1
            assert level_at(waves["COLSEL"], time) == 1


def test_deck_names_only_times_that_the_stimulus_sets():
    deck = (ROOT / "benches" / "model" / "lag.sp").read_text()
    stimulus = lag.stimulus()
    defined = set(re.findall(r"^\.csparam (\w+)=", stimulus, re.M))
    used = set(re.findall(r"\$&(t_\w+)", deck))
    assert used and used <= defined
    assert {"t_sig_d0", "t_rst_d2", "t_cp8_d1", "t_stop"} <= used


def test_committed_stimulus_is_the_generated_one():
    assert (ROOT / "benches" / "stim" / "lag.spice").read_text() == lag.stimulus()
