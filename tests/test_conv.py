import pytest

from lattice import conv, schedule


def log_for(kernel_name, gain_v=0.42, error_pct=None, idd=-60e-6, edges=None):
    edges = EDGES if edges is None else edges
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
    lines += [f"{name} = {value:.6e}" for name, value in edges.items()]
    return "\n".join(lines) + "\n"


# rising line 8 ns 10-90%, falling line 4 ns, 3 ns both above half supply
EDGES = {
    "edge_on_10": 100e-9, "edge_on_50": 103e-9, "edge_on_90": 108e-9,
    "edge_off_90": 104e-9, "edge_off_50": 106e-9, "edge_off_10": 108e-9,
    "d_change_min": 1.100, "d_change_after": 1.112,
}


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


def test_change_over_figures():
    figures = conv.measure("lap", conv.read_values(log_for("lap")))
    assert figures["edge_rise_ns"] == pytest.approx(8.0)
    assert figures["edge_fall_ns"] == pytest.approx(4.0)
    assert figures["overlap_ns"] == pytest.approx(3.0)
    assert figures["d_dip_mv"] == pytest.approx(12.0)


def test_break_before_make_reads_negative():
    edges = dict(EDGES, edge_off_90=95e-9, edge_off_50=97e-9, edge_off_10=99e-9)
    figures = conv.measure("lap", conv.read_values(log_for("lap", edges=edges)))
    assert figures["overlap_ns"] == pytest.approx(-6.0)


def test_edges_out_of_order_fail():
    edges = dict(EDGES, edge_on_90=101e-9)
    with pytest.raises(conv.MeasureError, match="out of order"):
        conv.measure("lap", conv.read_values(log_for("lap", edges=edges)))


def test_missing_edge_fails():
    edges = {k: v for k, v in EDGES.items() if k != "edge_off_50"}
    with pytest.raises(conv.MeasureError, match="edge_off_50"):
        conv.measure("lap", conv.read_values(log_for("lap", edges=edges)))
