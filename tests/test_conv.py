import pytest

from lattice import conv, schedule


def log_for(kernel_name, gain_v=0.42, error_pct=None, idd=-60e-6):
    kernel = schedule.KERNELS[kernel_name]
    lines = []
    for i, (_, image) in enumerate(schedule.frames(kernel)):
        ideal = schedule.ideal_output(kernel, image)
        extra = (error_pct or {}).get(i, 0.0) / 100.0
        lines.append(f"vout_f{i + 1}             =  {gain_v * (ideal + extra):.9e}")
    for i in range(len(schedule.slot_list(kernel))):
        lines.append(f"d_slot{i + 1} = {1.12 + 0.001 * (i % 3):.6e}")
    lines.append(f"d_dump = {1.1185:.6e}")
    lines.append(f"idd_avg = {idd:.6e}")
    return "\n".join(lines) + "\n"


def test_clean_frames_read_zero_error():
    figures = conv.measure("lap", conv.read_values(log_for("lap")))
    assert figures["err_max_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain"] == pytest.approx(0.84)
    assert figures["idd_active_ua"] == pytest.approx(60.0)
    assert figures["d_spread_mv"] == pytest.approx(3.5)


def test_known_error_and_sign():
    figures = conv.measure("vedge", conv.read_values(log_for("vedge", error_pct={4: 0.8})))
    assert figures["err_max_pct"] == pytest.approx(0.8, rel=1e-6)
    assert figures["err_uniform_10_pct"] == pytest.approx(0.8, rel=1e-6)
    figures = conv.measure("vedge", conv.read_values(log_for("vedge", error_pct={4: -0.8})))
    assert figures["err_uniform_10_pct"] == pytest.approx(-0.8, rel=1e-6)


@pytest.mark.parametrize("errors", [{2: 0.5, 6: -1.2}, {2: -1.2, 6: 0.5}])
def test_worst_frame_in_either_order(errors):
    figures = conv.measure("corner", conv.read_values(log_for("corner", error_pct=errors)))
    assert figures["err_max_pct"] == pytest.approx(1.2, rel=1e-6)


def test_gain_error_on_reference_frame_is_normalised_away():
    # a 10% low gain everywhere reads as no error, and gain shows it
    figures = conv.measure("lap", conv.read_values(log_for("lap", gain_v=0.45)))
    assert figures["err_max_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain"] == pytest.approx(0.9)


def test_inverted_output_fails():
    with pytest.raises(conv.MeasureError):
        conv.measure("lap", conv.read_values(log_for("lap", gain_v=-0.42)))


def test_missing_frame_fails():
    text = "\n".join(l for l in log_for("lap").splitlines() if not l.startswith("vout_f5 "))
    with pytest.raises(conv.MeasureError, match="vout_f5"):
        conv.measure("lap", conv.read_values(text))


def test_garbled_value_fails():
    text = log_for("lap").replace("vout_f3 ", "vout_f3 = nonsense\nignored ")
    text = "\n".join(l for l in text.splitlines() if not l.startswith("ignored"))
    with pytest.raises(conv.MeasureError, match="vout_f3"):
        conv.measure("lap", conv.read_values(text))


def test_missing_log_fails(tmp_path):
    assert conv.main(["lap", "--log", str(tmp_path / "run.log")]) == 1


def test_table_lists_every_frame(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_for("lap", error_pct={1: 0.3}))
    text = conv.table("lap", conv.read_values(log.read_text()))
    assert "negative_full_scale" in text and "random_3" in text
    assert "0.300" in text
