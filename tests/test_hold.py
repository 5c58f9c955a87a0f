import pytest

from lattice import conv, hold, schedule

# holds of the last row's start and of the last pixel, from the end of the slots
ROW_START_HOLD = 4032 * 3e-6
LAST_HOLD = 4095 * 3e-6


def log_for(start=0.25, row_start=0.0, last=0.0):
    """A run log whose pair loses known shares of its held differential, in percent."""
    return "\n".join([
        f"held_at_start = {start:.9e}",
        f"held_at_row_start = {start * (1 - row_start / 100):.9e}",
        f"held_at_last = {start * (1 - last / 100):.9e}",
    ]) + "\n"


def measure(text):
    return hold.measure(conv.read_values(text))


def test_a_pair_that_holds_reads_zero():
    figures = measure(log_for())
    for name in ("drift_pct", "drift_hold_pct", "drift_row_pulse_pct"):
        assert figures[name] == pytest.approx(0.0, abs=1e-9)
    assert figures["signal_pct"] == pytest.approx(100.0)


def test_known_loss_and_its_sign():
    figures = measure(log_for(row_start=1.2, last=1.87))
    assert figures["loss_last_pct"] == pytest.approx(1.87, rel=1e-6)
    assert figures["loss_row_start_pct"] == pytest.approx(1.2, rel=1e-6)
    assert figures["drift_pct"] == pytest.approx(1.87, rel=1e-6)
    # a pair that gains is a drift of the same size, and is not hidden
    gained = measure(log_for(last=-1.87))
    assert gained["loss_last_pct"] == pytest.approx(-1.87, rel=1e-6)
    assert gained["drift_pct"] == pytest.approx(1.87, rel=1e-6)


def test_loss_is_a_share_of_the_held_signal():
    # the same 5 mV lost from 0.15 V is a larger share than from 0.25 V
    values = conv.read_values(log_for())
    values["held_at_start"], values["held_at_last"] = 0.25, 0.245
    assert hold.measure(values)["drift_pct"] == pytest.approx(2.0, rel=1e-6)
    values["held_at_start"], values["held_at_last"] = 0.15, 0.145
    assert hold.measure(values)["drift_pct"] == pytest.approx(100 * 0.005 / 0.15, rel=1e-6)


def test_leak_alone_has_no_row_share():
    # a loss that grows with the hold alone puts nothing on the row's reads
    figures = measure(log_for(row_start=0.8 * ROW_START_HOLD / LAST_HOLD, last=0.8))
    assert figures["drift_hold_pct"] == pytest.approx(0.8, rel=1e-6)
    assert figures["drift_row_pulse_pct"] == pytest.approx(0.0, abs=1e-9)


def test_row_reads_take_their_share():
    # 0.63% lost in the last row beyond the hold's own growth is 0.01% a read
    base = 0.8 * ROW_START_HOLD / LAST_HOLD
    figures = measure(log_for(row_start=base, last=0.8 + 0.63))
    assert figures["drift_hold_pct"] == pytest.approx(0.8, rel=1e-6)
    assert figures["drift_row_pulse_pct"] == pytest.approx(0.01, rel=1e-6)
    # and a row that gives back reads negative
    figures = measure(log_for(row_start=base, last=0.8 - 0.063))
    assert figures["drift_row_pulse_pct"] == pytest.approx(-0.001, rel=1e-6)


def test_no_signal_fails():
    with pytest.raises(conv.MeasureError):
        measure(log_for(start=0.01))
    with pytest.raises(conv.MeasureError):
        measure(log_for(start=-0.25))


def test_missing_or_garbled_values_fail():
    with pytest.raises(conv.MeasureError):
        measure(log_for().replace("held_at_last", "held_at_lats"))
    with pytest.raises(conv.MeasureError):
        measure(log_for().replace("held_at_row_start = ", "held_at_row_start = x"))


def pulses(wave, before, level, after=0.0):
    """Number of times a wave goes to a level between two times."""
    count = 0
    current = wave.initial
    for time, new in sorted(wave.steps):
        if time >= before:
            break
        if new != current and new == level and time > after:
            count += 1
        current = new
    return count


def test_lines_move_as_the_raster_read_drives_them():
    waves = hold.control_waves(reset=1)
    at = hold.sample_times()
    released = hold.RESET_END + 1e-9
    # the frame reset asserts the reset lines once, at power-up
    assert waves["RSTR_L"].initial == waves["RSTC_L"].initial == 1
    # by the last row's start the column line has pulsed 63 times, the row line not at all
    assert pulses(waves["RSTC_L"], at["row_start"], 1, released) == 63
    assert pulses(waves["RSTR_L"], at["row_start"], 1, released) == 0
    # and by the pixel's own read, 63 times each
    assert pulses(waves["RSTC_L"], at["last"], 1, released) == 63
    assert pulses(waves["RSTR_L"], at["last"], 1, released) == 63
    # the row is selected in the last row's reads, the column in the column's,
    # and the column's other pixels in theirs
    assert pulses(waves["SEL_L"], at["last"], 1) == 63
    assert pulses(waves["COLSEL_L"], at["last"], 1) == 63
    assert pulses(waves["SEL_X"], at["last"], 1) == 63
    assert pulses(waves["SEL_X"], at["last"], 1, at["row_start"] - 1e-9) == 0


def test_reset_pulse_lies_in_the_second_read_cycle():
    waves = hold.control_waves(reset=1)
    steps = sorted(waves["RSTC_L"].steps)[1:3]
    read = hold.read_start(hold.COLS - 1)
    assert steps == [(read + 1.1 * schedule.SLOT, 1), (read + 1.5 * schedule.SLOT, 0)]
    assert hold.sample_times()["last"] == pytest.approx(hold.FIRST_READ + LAST_HOLD)


def test_polarity_follows_the_reset_level():
    low = hold.control_waves(reset=0)
    assert low["RSTR_L"].initial == 0
    assert pulses(low["RSTR_L"], hold.read_start(hold.LAST), 0, hold.RESET_END + 1e-9) == 63
    assert hold.control_waves()["RSTR_L"].initial == schedule.RESET_ASSERTED
