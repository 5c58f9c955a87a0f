import pytest

from lattice import conv, pixel_pair, schedule


def log_for(full=0.160, common=0.085, balance=(0.0, 0.0), reset=0.928):
    """A run log whose frames discharge the followers by known amounts."""
    swings = [(full, 0.0)] + [(common + b * full / 100.0, common) for b in balance]
    lines = []
    for frame, (p, n) in enumerate(swings, 1):
        lines += [f"p_rst_f{frame} = {reset:.9e}", f"p_sig_f{frame} = {reset - p:.9e}",
                  f"n_rst_f{frame} = {reset:.9e}", f"n_sig_f{frame} = {reset - n:.9e}"]
    return "\n".join(lines) + "\n"


def measure(text):
    return pixel_pair.measure(conv.read_values(text))


def test_balanced_pair_reads_zero():
    figures = measure(log_for())
    assert figures["balance_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["full_scale_mv"] == pytest.approx(160.0)


def test_known_balance_and_sign():
    figures = measure(log_for(balance=(0.04, -0.25)))
    assert figures["balance_blocks_pct"] == pytest.approx(0.04, rel=1e-6)
    assert figures["balance_alternating_pct"] == pytest.approx(-0.25, rel=1e-6)
    assert figures["balance_pct"] == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("balance", [(0.3, -0.1), (-0.1, 0.3)])
def test_worst_frame_in_either_order(balance):
    assert measure(log_for(balance=balance))["balance_pct"] == pytest.approx(0.3, rel=1e-6)


def test_balance_scales_with_full_scale_not_with_volts():
    # the same 0.1 mV difference is twice the share of a half-size full scale
    small = measure(log_for(full=0.08, common=0.04, balance=(0.125, 0.0)))
    assert small["balance_blocks_pct"] == pytest.approx(0.125, rel=1e-6)
    assert small["full_scale_mv"] == pytest.approx(80.0)


def test_inverted_full_scale_fails():
    with pytest.raises(conv.MeasureError):
        measure(log_for(full=-0.16))


def test_dark_balance_frames_fail():
    with pytest.raises(conv.MeasureError):
        measure(log_for(common=0.001))


def test_missing_or_garbled_values_fail():
    text = log_for().replace("n_sig_f3", "n_sig_fx")
    with pytest.raises(conv.MeasureError):
        measure(text)
    text = log_for().replace("p_rst_f2 = ", "p_rst_f2 = nan_")
    with pytest.raises(conv.MeasureError):
        measure(text)


def test_frames_put_equal_charge_on_each_side():
    frames = dict(pixel_pair.FRAMES)
    assert frames["full_scale"] == "P" * 16
    for name in ("blocks", "alternating"):
        assert frames[name].count("P") == frames[name].count("N") == 8
    assert "PP" not in frames["alternating"] and "NN" not in frames["alternating"]


def test_dump_before_and_after_every_frame():
    waves = pixel_pair.control_waves()
    dump = waves["SDUMP"]
    for index in range(len(pixel_pair.FRAMES)):
        start = pixel_pair.frame_start(index) + schedule.RESET_SLOTS * schedule.SLOT
        end = start + pixel_pair.SLOTS * schedule.SLOT
        level = dump.initial
        for time, new in sorted(dump.steps):
            if time < start - 1e-7:
                level = new
        assert level == 1
        after = [new for time, new in sorted(dump.steps) if end - 1e-7 < time < end + 1e-7]
        assert after == [1]


def test_samples_fall_inside_the_select_window():
    waves = pixel_pair.control_waves()
    for index in range(len(pixel_pair.FRAMES)):
        read = pixel_pair.read_start(index)
        on = [t for t, level in waves["SEL"].steps if level == 1 and abs(t - read) < 1e-9]
        assert on
        for at in pixel_pair.sample_times(index):
            assert read < at < read + 2 * schedule.SLOT

