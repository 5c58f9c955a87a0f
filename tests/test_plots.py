import importlib.util
import pathlib

import numpy as np
import pytest

from lattice import schedule, wake

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = "row,where,value,unit,netlist\n"


def write_values(run, lines):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))


def lap_outputs(gain, errors_fs):
    """Outputs of the ten Laplacian frames with a given gain and error in full scale."""
    kernel = schedule.KERNELS["lap"]
    ideal = [schedule.ideal_output(kernel, image) for _, image in schedule.frames(kernel)]
    return [gain * (i + e) for i, e in zip(ideal, errors_fs)]


def write_conv(run, corner, outputs):
    folder = run / "spec" / "conv_lap" / corner
    folder.mkdir(parents=True)
    text = "".join(f"vout_f{i + 1}             =  {v:.9e}\n" for i, v in enumerate(outputs))
    (folder / "run.log").write_text(text)


# NORMALISATION OF THE FRAMES
ERRORS = [0.0, -0.012, 0.004, 0.0, 0.02, -0.003, 0.001, 0.0, 0.006, -0.009]


def test_frames_normalised_by_the_first_frame():
    values = {f"vout_f{i + 1}": v for i, v in enumerate(lap_outputs(0.4, ERRORS))}
    ideal, output, errors = plots.conv_frames("lap", values)
    assert ideal[0] == pytest.approx(1.0)
    assert ideal[1] == pytest.approx(-1.0)
    assert ideal[3] == pytest.approx(0.0)
    assert output == pytest.approx(ideal + np.array(ERRORS), abs=1e-12)
    assert errors == pytest.approx(100 * np.array(ERRORS), abs=1e-9)
    assert errors[1] == pytest.approx(-1.2)


def test_frames_need_every_output():
    values = {f"vout_f{i + 1}": v for i, v in enumerate(lap_outputs(0.4, ERRORS))}
    del values["vout_f3"]
    with pytest.raises(plots.PlotError, match="vout_f3"):
        plots.conv_frames("lap", values)


def test_frames_reject_a_garbled_output():
    values = {f"vout_f{i + 1}": v for i, v in enumerate(lap_outputs(0.4, ERRORS))}
    values["vout_f7"] = None
    with pytest.raises(plots.PlotError, match="vout_f7"):
        plots.conv_frames("lap", values)


def test_frames_reject_a_negative_gain():
    values = {f"vout_f{i + 1}": v for i, v in enumerate(lap_outputs(-0.4, ERRORS))}
    with pytest.raises(plots.PlotError, match="gain"):
        plots.conv_frames("lap", values)


# VALUES.CSV
def test_values_csv_read(tmp_path):
    write_values(tmp_path, ["conv_laplacian,tt,0.561718,%FS,schematic",
                            "offset_trimmed,ff_hot sample 9,0.91119,mV,schematic",
                            "model_agreement,tt,,%FS,model"])
    rows = plots.read_values_csv(tmp_path / "spec" / "values.csv")
    assert [row["row"] for row in rows] == ["conv_laplacian", "offset_trimmed", "model_agreement"]
    assert rows[0]["value"] == pytest.approx(0.561718)
    assert rows[1]["where"] == "ff_hot sample 9"
    assert rows[2]["value"] is None
    assert plots.row_value(rows, "conv_laplacian", "tt") == pytest.approx(0.561718)
    with pytest.raises(plots.PlotError, match="not measured"):
        plots.row_value(rows, "model_agreement", "tt")
    with pytest.raises(plots.PlotError, match="no value"):
        plots.row_value(rows, "conv_laplacian", "ss_hot")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nconv_laplacian,tt,0.5\n",
    HEADER + "conv_laplacian,tt,half,%FS,schematic\n",
    HEADER + "conv_laplacian,tt,0.5\n",
])
def test_values_csv_garbled(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_values_csv(path)


def test_values_csv_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_values_csv(tmp_path / "values.csv")


# WORST CORNER
ROWS = [{"row": "model_laplacian_rms", "where": "tt", "value": 0.8},
        {"row": "model_laplacian_rms", "where": "ss_hot", "value": 1.7},
        {"row": "conv_laplacian", "where": "ff_hot", "value": 2.9}]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_worst_corner_in_both_orders(rows):
    assert plots.worst_where(rows, "model_laplacian_rms") == ("ss_hot", 1.7)
    assert plots.worst_where(rows, "model_laplacian_rms", higher_is_worse=False) == ("tt", 0.8)


def test_worst_corner_needs_the_row_measured():
    with pytest.raises(plots.PlotError, match="not in values.csv"):
        plots.worst_where(ROWS, "model_vedge_rms")
    rows = ROWS + [{"row": "model_laplacian_rms", "where": "ff_hot", "value": None}]
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.worst_where(rows, "model_laplacian_rms")


# CONVOLUTION RUN FOLDER
def test_conv_data_from_a_run(tmp_path):
    write_conv(tmp_path, "tt", lap_outputs(0.417, ERRORS))
    write_conv(tmp_path, "ss_hot", lap_outputs(0.376, [2 * e for e in ERRORS]))
    write_values(tmp_path, ["conv_laplacian,tt,2.0,%FS,schematic",
                            "conv_laplacian,ss_hot,4.0,%FS,schematic"])
    data = plots.conv_data(tmp_path, ["lap"], ["tt", "ss_hot"])
    assert np.abs(data["lap", "tt"][2]).max() == pytest.approx(2.0)
    assert data["lap", "ss_hot"][2][1] == pytest.approx(-2.4)
    path = tmp_path / "conv.png"
    plots.plot_conv(data, ["lap"], ["tt", "ss_hot"], "test", path)
    assert 0 < path.stat().st_size < 60_000


def test_conv_data_from_another_run_fails(tmp_path):
    write_conv(tmp_path, "tt", lap_outputs(0.417, ERRORS))
    write_values(tmp_path, ["conv_laplacian,tt,1.9,%FS,schematic"])
    with pytest.raises(plots.PlotError, match="values.csv"):
        plots.conv_data(tmp_path, ["lap"], ["tt"])


def test_conv_data_needs_every_corner(tmp_path):
    write_conv(tmp_path, "tt", lap_outputs(0.417, ERRORS))
    write_values(tmp_path, ["conv_laplacian,tt,2.0,%FS,schematic"])
    with pytest.raises(plots.PlotError, match="ss_hot is missing"):
        plots.conv_data(tmp_path, ["lap"], ["tt", "ss_hot"])


def test_corner_names_follow_the_limits():
    assert plots.corner_names() == ["tt", "ss_cold", "ss_hot", "ff_hot"]


def test_a_mismatch_sample_has_no_nominal_folder(tmp_path):
    with pytest.raises(plots.PlotError, match="nominal"):
        plots.run_dir(tmp_path, "wake", "tt sample 1")


# MODEL IMAGE
def write_model(run, corner, errors):
    folder = run / "spec" / "model_image" / corner
    folder.mkdir(parents=True)
    np.save(folder / "errors_lap.npy", errors)


@pytest.mark.parametrize("order", [1, -1])
def test_model_map_at_the_worst_corner(tmp_path, order):
    small = np.full((64, 64), 0.5)
    large = np.full((64, 64), -1.5)
    large[0, 0] = 1.5
    write_model(tmp_path, "tt", small)
    write_model(tmp_path, "ss_hot", large)
    write_values(tmp_path, ["model_laplacian_rms,tt,0.5,%FS,model",
                            "model_laplacian_rms,ss_hot,1.5,%FS,model"][::order])
    where, errors = plots.model_errors(tmp_path)
    assert where == "ss_hot"
    assert errors[0, 0] == 1.5
    path = tmp_path / "model.png"
    plots.plot_model(where, errors, "test", path)
    assert 0 < path.stat().st_size < 60_000


def test_model_map_must_match_its_row(tmp_path):
    write_model(tmp_path, "tt", np.full((64, 64), 0.5))
    write_values(tmp_path, ["model_laplacian_rms,tt,1.0,%FS,model"])
    with pytest.raises(plots.PlotError, match="model_image"):
        plots.model_errors(tmp_path)


def test_model_map_must_be_whole(tmp_path):
    write_model(tmp_path, "tt", np.full((32, 64), 0.5))
    write_values(tmp_path, ["model_laplacian_rms,tt,0.5,%FS,model"])
    with pytest.raises(plots.PlotError, match="64x64"):
        plots.model_errors(tmp_path)


def test_model_map_missing(tmp_path):
    (tmp_path / "spec" / "model_image" / "tt").mkdir(parents=True)
    write_values(tmp_path, ["model_laplacian_rms,tt,0.5,%FS,model"])
    with pytest.raises(plots.PlotError, match="errors_lap.npy is missing"):
        plots.model_errors(tmp_path)


# WAKE
def test_distance_in_tolerances():
    time = np.arange(0, 80e-6, 0.1e-6)
    waves = {name: np.full(len(time), 0.4) for name in wake.LEVELS}
    waves.update({name: np.full(len(time), 2e-6) for name in wake.CURRENTS})
    waves["vcmi"][10] = 0.399                   # 1 mV low: two tolerances
    waves["ib_ota"][20] = 2e-6 + 4e-9           # 0.2% high: two tolerances
    distance = plots.tolerances(time, waves)
    assert distance["vcmi"][10] == pytest.approx(2.0)
    assert distance["ib_ota"][20] == pytest.approx(2.0)
    assert distance["vcmo"].max() == pytest.approx(0, abs=1e-9)


def test_distance_needs_the_final_window():
    time = np.arange(0, 40e-6, 0.1e-6)
    waves = {name: np.ones(len(time)) for name in wake.COLUMNS}
    with pytest.raises(plots.PlotError, match="final window"):
        plots.tolerances(time, waves)


def test_envelope():
    bins, peaks = plots.envelope(np.arange(12.0), np.array([1, 5, 2, 0, 0, 3, 9, 1, 1, 1, 7, 7.0]),
                                 width=5)
    assert list(bins) == [0.0, 5.0]
    assert list(peaks) == [5.0, 9.0]


# OTA LOOP
def loop_text(rows):
    return " frequency         t_db              t_ph             \n" + "".join(
        f" {f:.10e}  {g:.10e} {p:.10e} \n" for f, g, p in rows)


def test_loop_file(tmp_path):
    frequency = np.logspace(2, 9, 29)
    path = tmp_path / "loop_dm.dat"
    path.write_text(loop_text([(f, 56 - 20 * np.log10(f / 1e2), -90) for f in frequency]))
    f, gain, phase = plots.read_loop(path)
    assert f[0] == pytest.approx(100)
    assert gain[4] == pytest.approx(56 - 20 * 0.25 * 4)
    assert phase == pytest.approx(np.full(29, -90))


@pytest.mark.parametrize("text", [
    "",
    "frequency t_db\n1 2\n",
    loop_text([(100 * i, 1, 2) for i in range(1, 20)]).replace(" 2.0000000000e+00 \n", " nan?? \n", 1),
    loop_text([(100 * i, 1, 2) for i in range(1, 4)]),
    loop_text([(100 * (20 - i), 1, 2) for i in range(1, 20)]),
])
def test_loop_file_garbled(tmp_path, text):
    path = tmp_path / "loop_dm.dat"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_loop(path)


def test_loop_plot_from_a_run(tmp_path):
    folder = tmp_path / "spec" / "ota_loop" / "tt"
    folder.mkdir(parents=True)
    frequency = np.logspace(2, 9, 281)
    for loop in ("dm", "cm"):
        (folder / f"loop_{loop}.dat").write_text(loop_text(
            [(f, 56 - 20 * np.log10(1 + f / 1e4), -np.degrees(np.arctan(f / 1e4))) for f in frequency]))
    (folder / "run.log").write_text("pm_deg = 97.8\nugf_mhz = 3.7585\ncmfb_pm_deg = 76.05\n"
                                    "cmfb_ugf_mhz = 4.07\n")
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(["loop", "--run", str(tmp_path), "--out", str(out), "--label", "test"]) == 0
    assert 0 < (out / "ota_loop.png").stat().st_size < 60_000


def test_loop_plot_needs_the_printed_margin(tmp_path):
    folder = tmp_path / "spec" / "ota_loop" / "tt"
    folder.mkdir(parents=True)
    for loop in ("dm", "cm"):
        (folder / f"loop_{loop}.dat").write_text(loop_text([(100 * i, 1, 2) for i in range(1, 20)]))
    (folder / "run.log").write_text("pm_deg = 97.8\nugf_mhz = 3.7585\n")
    assert plots.main(["loop", "--run", str(tmp_path), "--out", str(tmp_path), "--label", "x"]) == 1


# COMMAND LINE
def test_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path), "--label", "x"]) == 1
    assert "missing" in capsys.readouterr().err


def test_unknown_plot_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["noise", "--run", str(tmp_path), "--out", str(tmp_path), "--label", "x"])
