import pytest

from lattice import conv, hold, schedule


def log_for(start=0.25, last=0.0, row_start=0.0, still_row_start=0.0, still_last=0.0):
    """A run log whose pairs lose known shares of their held differential, in percent."""
    lines = []
    for pixel, times in (("last", {"last": last}), ("row_start", {"row_start": row_start}),
                         ("still", {"row_start": still_row_start, "last": still_last})):
        lines.append(f"{pixel}_at_start = {start:.9e}")
        for time, lost in times.items():
            lines.append(f"{pixel}_at_{time} = {start * (1 - lost / 100):.9e}")
    return "\n".join(lines) + "\n"


def measure(text):
    return hold.measure(conv.read_values(text))


def test_still_lines_and_no_leak_read_zero():
    figures = measure(log_for())
    for name in ("drift_pct", "disturb_pct", "drift_column_pulse_pct", "drift_row_pulse_pct"):
        assert figures[name] == pytest.approx(0.0, abs=1e-9)
    assert figures["signal_pct"] == pytest.approx(100.0)


def test_known_loss_and_its_sign():
    figures = measure(log_for(last=1.87, still_last=0.05))
    assert figures["loss_last_pct"] == pytest.approx(1.87, rel=1e-6)
    assert figures["drift_pct"] == pytest.approx(1.87, rel=1e-6)
    assert figures["disturb_pct"] == pytest.approx(1.82, rel=1e-6)
    # a pair that gains is a drift of the same size, and is not hidden
    gained = measure(log_for(last=-1.87))
    assert gained["loss_last_pct"] == pytest.approx(-1.87, rel=1e-6)
    assert gained["drift_pct"] == pytest.approx(1.87, rel=1e-6)


def test_loss_is_a_share_of_the_held_signal():
    # the same 5 mV lost from 0.15 V is a larger share than from 0.25 V
    values = conv.read_values(log_for())
    values["last_at_start"], values["last_at_last"] = 0.25, 0.245
    assert hold.measure(values)["drift_pct"] == pytest.approx(2.0, rel=1e-6)
    values["last_at_start"], values["last_at_last"] = 0.15, 0.145
    assert hold.measure(values)["drift_pct"] == pytest.approx(100 * 0.005 / 0.15, rel=1e-6)


def test_pulses_split_by_position():
    # the pixel first in the last row sees 63 column pulses, the last pixel
    # 63 column and 63 row pulses, both beyond the still pixel's hold
    figures = measure(log_for(row_start=0.1 + 6.3, still_row_start=0.1,
                              last=0.2 + 6.3 + 3.15, still_last=0.2))
    assert figures["drift_column_pulse_pct"] == pytest.approx(0.1, rel=1e-6)
    assert figures["drift_row_pulse_pct"] == pytest.approx(0.05, rel=1e-6)
    assert figures["disturb_pct"] == pytest.approx(9.45, rel=1e-6)


def test_no_signal_fails():
    with pytest.raises(conv.MeasureError):
        measure(log_for(start=0.01))
    with pytest.raises(conv.MeasureError):
        measure(log_for(start=-0.25))


def test_missing_or_garbled_values_fail():
    with pytest.raises(conv.MeasureError):
        measure(log_for().replace("still_at_last", "still_at_lats"))
    with pytest.raises(conv.MeasureError):
        measure(log_for().replace("last_at_last = ", "last_at_last = x"))


def pulses(wave, before, level):
    """Number of times a wave goes to a level before a time."""
    count = 0
    current = wave.initial
    for time, new in sorted(wave.steps):
        if time >= before:
            break
        if new != current and new == level:
            count += 1
        current = new
    return count


def test_lines_move_as_the_raster_read_drives_them():
    waves = hold.control_waves(reset=1)
    last = hold.read_start(hold.LAST)
    row_start = hold.read_start(hold.ROW_START)
    after_reset = hold.RESET_END + 1e-9
    # the frame reset asserts every reset line once, at power-up
    for name in ("RSTR_L", "RSTC_A", "RSTC_B", "RSTR_X", "RSTR_S", "RSTC_S"):
        assert waves[name].initial == 1
    # then each read of a pixel sharing a line pulses it
    assert pulses(waves["RSTC_B"], last, 1) - pulses(waves["RSTC_B"], after_reset, 1) == 63
    assert pulses(waves["RSTR_L"], last, 1) - pulses(waves["RSTR_L"], after_reset, 1) == 63
    assert pulses(waves["RSTC_A"], row_start, 1) - pulses(waves["RSTC_A"], after_reset, 1) == 63
    # the last row's line has not moved before its first read
    assert pulses(waves["RSTR_L"], row_start, 1) == pulses(waves["RSTR_L"], after_reset, 1)
    # the still pixel's lines never move after the frame reset
    assert len(waves["RSTR_S"].steps) == len(waves["RSTC_S"].steps) == 1
    assert pulses(waves["SEL_L"], last, 1) == 63
    assert pulses(waves["COLSEL_B"], last, 1) == 63
    assert pulses(waves["SEL_X"], last, 1) == 126


def test_reset_pulse_lies_in_the_second_read_cycle():
    waves = hold.control_waves(reset=1)
    steps = sorted(waves["RSTC_B"].steps)[1:3]
    read = hold.read_start(hold.COLS - 1)
    assert steps == [(read + 1.1 * schedule.SLOT, 1), (read + 1.5 * schedule.SLOT, 0)]


def test_polarity_follows_the_reset_level():
    low = hold.control_waves(reset=0)
    assert low["RSTR_L"].initial == 0
    assert pulses(low["RSTR_L"], hold.read_start(hold.LAST), 0) == 63
