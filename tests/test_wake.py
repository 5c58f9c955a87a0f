import numpy as np
import pytest

from lattice import wake
from lattice.conv import MeasureError


def write_case(folder, t_settle=17.0e-6, code=(1, 0, 1, 1, 0), cal=0.8e-3, raw=-6e-3, t_ready=16.5e-6):
    lines = [f"t_en = 1.0e-6", f"t_ready = {t_ready:e}", "logic_half = 0.9",
             f"vout_cal = {cal:e}", f"vout_raw = {raw:e}"]
    lines += [f"trim{k} = {1.8 if bit else 0.0:e}" for k, bit in enumerate(code)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    time = np.arange(0, 29.5e-6, 20e-9)
    # a decaying step of 50 mV that crosses 1 mV at t_settle
    tau = 0.2e-6
    start = t_settle - tau * np.log(50.0)
    diff = np.where(time < start, 0.05, 0.05 * np.exp(-(time - start) / tau))
    outp = 0.9 + diff / 2
    outn = 0.9 - diff / 2
    rows = np.column_stack([time, outp, outn])
    np.savetxt(folder / "wake.dat", rows, header="time v(voutp) v(voutn)", comments="")


def figures(folder):
    values = wake.read_values((folder / "run.log").read_text())
    return wake.measure(values, wake.read_waves(folder / "wake.dat"))


def test_known_wake(tmp_path):
    write_case(tmp_path)
    result = figures(tmp_path)
    assert result["wake_us"] == pytest.approx(16.0, abs=0.03)
    assert result["ready_us"] == pytest.approx(15.5)
    assert result["trim_code"] == 0b01101
    assert result["offset_mv"] == pytest.approx(0.4)
    assert result["offset_raw_mv"] == pytest.approx(3.0)
    assert result["offset_signed_mv"] == pytest.approx(0.4)


def test_sign_of_offset_is_kept_apart(tmp_path):
    write_case(tmp_path, cal=-0.8e-3)
    result = figures(tmp_path)
    assert result["offset_mv"] == pytest.approx(0.4)
    assert result["offset_signed_mv"] == pytest.approx(-0.4)


def test_ready_after_read_fails(tmp_path):
    write_case(tmp_path, t_ready=22e-6)
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_unsettled_output_fails(tmp_path):
    write_case(tmp_path, t_settle=21.5e-6)
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_missing_trim_bit_fails(tmp_path):
    write_case(tmp_path)
    text = (tmp_path / "run.log").read_text().replace("trim3 =", "other =")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError, match="trim3"):
        figures(tmp_path)


def test_garbled_waves_fail(tmp_path):
    write_case(tmp_path)
    (tmp_path / "wake.dat").write_text("time v(voutp)\n1 2\nx y\n")
    assert wake.main(["--dir", str(tmp_path)]) == 1


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wake.main([]) == 1
