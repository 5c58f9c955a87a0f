import numpy as np
import pytest

from lattice import wake
from lattice.conv import MeasureError

FINALS = {"vcmi": 0.4, "vcmo": 0.9, "vdi": 0.95, "vdump": 1.675, "vbncol": 0.7, "cmfb": 1.2,
          "ib_ota": 2e-6, "ib_dac": 1e-6, "ib_lev": 1e-6}


def write_case(folder, settle=None, code=(1, 0, 1, 1, 0), first=0.8e-3, late=0.6e-3, raw=-6e-3,
               t_ready=16.5e-6, kick=None):
    """A run log and wave file in which each level crosses its tolerance at a given time."""
    settle = settle or {}
    lines = ["t_en = 1.0e-6", f"t_ready = {t_ready:e}", "logic_half = 0.9",
             f"vout_first = {first:e}", f"vout_late = {late:e}", f"vout_raw = {raw:e}"]
    lines += [f"trim{k} = {1.8 if bit else 0.0:e}" for k, bit in enumerate(code)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    time = np.arange(0, 80.5e-6, 20e-9)
    tau = 0.5e-6
    columns = [time]
    for name in wake.COLUMNS:
        final = FINALS[name]
        tolerance = wake.CURRENT_TOLERANCE * final if name in wake.CURRENTS else wake.VOLTAGE_TOLERANCE
        step = 100 * tolerance
        at = settle.get(name, 5e-6)
        # a step that decays through its tolerance at time 'at'
        start = at - tau * np.log(100.0)
        wave = np.where(time < start, final - step, final - step * np.exp(-(time - start) / tau))
        if kick and name in kick:
            during = (time >= 21e-6) & (time < 24e-6 + kick[name])
            wave = np.where(during, final + 10 * tolerance, wave)
        columns.append(wave)
    header = "time " + " ".join(wake.COLUMNS)
    np.savetxt(folder / "wake.dat", np.column_stack(columns), header=header, comments="")


def figures(folder):
    values = wake.read_values((folder / "run.log").read_text())
    return wake.measure(values, wake.read_waves(folder / "wake.dat"))


def test_known_wake(tmp_path):
    write_case(tmp_path, settle={"vdi": 17e-6})
    result = figures(tmp_path)
    assert result["wake_us"] == pytest.approx(16.0, abs=0.03)
    assert result["settle_vdi_us"] == pytest.approx(16.0, abs=0.03)
    assert result["settle_vcmi_us"] == pytest.approx(4.0, abs=0.03)
    assert result["ready_us"] == pytest.approx(15.5)
    assert result["trim_code"] == 0b01101
    assert result["offset_mv"] == pytest.approx(0.4)
    assert result["offset_raw_mv"] == pytest.approx(3.0)
    assert result["offset_signed_mv"] == pytest.approx(0.4)
    assert result["read_agree_mv"] == pytest.approx(0.2)


def test_ready_is_the_wake_when_levels_settle_first(tmp_path):
    write_case(tmp_path, t_ready=18e-6)
    assert figures(tmp_path)["wake_us"] == pytest.approx(17.0)


@pytest.mark.parametrize("late", [("ib_ota", "vcmo"), ("vcmo", "ib_ota")])
def test_latest_level_in_either_order(tmp_path, late):
    write_case(tmp_path, settle={late[0]: 12e-6, late[1]: 18e-6})
    result = figures(tmp_path)
    assert result["wake_us"] == pytest.approx(17.0, abs=0.03)
    assert result[f"settle_{late[1]}_us"] == pytest.approx(17.0, abs=0.03)
    assert result[f"settle_{late[0]}_us"] == pytest.approx(11.0, abs=0.03)


def test_level_still_settling_at_the_read_is_followed_past_it(tmp_path):
    # crosses at 30 us, after the first read: the wake is not done at the read
    write_case(tmp_path, settle={"vdump": 30e-6})
    result = figures(tmp_path)
    assert result["settle_vdump_us"] == pytest.approx(29.0, abs=0.03)
    assert result["wake_us"] > 20


def test_kick_of_the_first_read_is_not_settling(tmp_path):
    write_case(tmp_path, kick={"vcmi": 0.3e-6})
    assert figures(tmp_path)["settle_vcmi_us"] == pytest.approx(4.0, abs=0.03)


def test_reads_that_disagree_show(tmp_path):
    write_case(tmp_path, first=1.2e-3, late=-0.4e-3)
    assert figures(tmp_path)["read_agree_mv"] == pytest.approx(1.6)


def test_sign_of_offset_is_kept_apart(tmp_path):
    write_case(tmp_path, first=-0.8e-3)
    result = figures(tmp_path)
    assert result["offset_mv"] == pytest.approx(0.4)
    assert result["offset_signed_mv"] == pytest.approx(-0.4)


def test_ready_after_first_read_fails(tmp_path):
    write_case(tmp_path, t_ready=22e-6)
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_undecided_trim_line_fails(tmp_path):
    write_case(tmp_path)
    log = (tmp_path / "run.log").read_text().replace("trim2 = 1.800000e+00", "trim2 = 9.000000e-01")
    assert "trim2 = 9.0" in log
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasureError, match="trim line 2"):
        figures(tmp_path)


def test_missing_wave_file_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "wake.dat").unlink()
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_missing_column_fails(tmp_path):
    write_case(tmp_path)
    data = np.loadtxt(tmp_path / "wake.dat", skiprows=1)
    np.savetxt(tmp_path / "wake.dat", data[:, :-1], header="time", comments="")
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_missing_measure_fails(tmp_path):
    write_case(tmp_path)
    log = (tmp_path / "run.log").read_text().replace("vout_late", "vout_other")
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasureError, match="vout_late"):
        figures(tmp_path)


def test_main_reports_failure(tmp_path):
    assert wake.main(["--dir", str(tmp_path)]) == 1
