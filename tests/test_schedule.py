import numpy as np
import pytest

from lattice import schedule


def test_line_is_opposite_offset():
    # weight at NE (k = 2) comes from the NE pixel, which steers south-west (line 6)
    assert schedule.line_for_weight(2) == 6
    assert schedule.line_for_weight(4) == 4
    assert schedule.line_for_weight(3) == 5


def test_corner_kernel_slot_list():
    slots = schedule.slot_list(schedule.KERNELS["corner"])
    assert len(slots) == 16
    assert slots[:8] == [(7, 1)] * 2 + [(6, 1)] * 2 + [(4, 1)] * 2 + [(3, 1)] * 2
    assert all(sign < 0 for _, sign in slots[8:])
    assert slots.count((8, -1)) == 1 and slots.count((0, -1)) == 1


def test_ideal_is_correlation_not_convolution():
    kernel = schedule.KERNELS["corner"]
    image = np.zeros((3, 3))
    image[0, 2] = schedule.I_FULL          # light at north-east only
    assert schedule.ideal_output(kernel, image) == pytest.approx(2 / 8)
    image = np.zeros((3, 3))
    image[2, 0] = schedule.I_FULL          # light at south-west only
    assert schedule.ideal_output(kernel, image) == pytest.approx(-2 / 8)


def test_full_scale_frames():
    for kernel in schedule.KERNELS.values():
        images = dict(schedule.frames(kernel))
        assert schedule.ideal_output(kernel, images["positive_full_scale"]) == pytest.approx(1.0)
        assert schedule.ideal_output(kernel, images["negative_full_scale"]) == pytest.approx(-1.0)
        assert schedule.ideal_output(kernel, images["uniform_10"]) == pytest.approx(0.0)


@pytest.mark.parametrize("bad", [
    [[9, 0, 0], [0, 0, 0], [0, 0, 0]],
    [[4, 4, 1], [0, 0, 0], [0, 0, 0]],
    [[1, 2], [3, 4]],
    [[0.5, 0, 0], [0, 0, 0], [0, 0, 0]],
])
def test_bad_kernels_fail(bad):
    with pytest.raises(schedule.ScheduleError):
        schedule.slot_list(bad)


def test_change_over_breaks_before_make():
    kernel = schedule.KERNELS["lap"]
    waves = schedule.control_waves(kernel, 1)
    t_slot = schedule.frame_start(kernel, 0) + schedule.RESET_SLOTS * schedule.SLOT
    dump_off = [t for t, level in waves["STEER_DUMP"].steps if level == 0 and t > t_slot - 1e-7][0]
    first = schedule.line_for_weight(4)
    first_on = [t for t, level in waves[f"STEER_P{first}"].steps if level == 1][0]
    assert first_on - dump_off == pytest.approx(2e-9)


def test_row_lines_have_the_row_driver():
    text = schedule.stimulus("lap", 1)
    assert "STEER_P4 sky130_fd_sc_hd__inv_2" in text
    assert "RSTC1 sky130_fd_sc_hd__inv_2" in text
    assert "COLSEL1 sky130_fd_sc_hd__inv_1" in text


def test_committed_stimulus_is_current():
    import importlib.util
    import pathlib
    root = pathlib.Path(__file__).resolve().parents[1]
    spec = importlib.util.spec_from_file_location("generate", root / "benches" / "stim" / "generate.py")
    generate = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generate)
    expected = generate.files()
    assert len(expected) == 8
    for path, text in expected.items():
        assert path.read_text() == text, path.name


def test_committed_channel_is_current():
    import importlib.util
    import pathlib
    root = pathlib.Path(__file__).resolve().parents[1]
    spec = importlib.util.spec_from_file_location("generate_channel", root / "spice" / "generate.py")
    generate = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generate)
    for path, text in generate.files().items():
        assert path.read_text() == text, path.name
