import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_sar.sv"
BENCH = ROOT / "benches" / "sar_tb.sv"
MODEL = ROOT / "model" / "readout.sv"
HARNESS = ROOT / "spice" / "trim_sar.spice"
PLANTED = sorted((ROOT / "tests" / "cases").glob("trim_sar_*.patch"))

FIGURES = ("checks", "failures", "unknown_outputs")
LEAST_CHECKS = 40000
CASE_LINE = re.compile(r"(?m)^case (.+): code (\d+), expected (\d+)$")
TIE_LINE = re.compile(r"(?m)^tie (.+): code (\d+), either (\d+) or (\d+)$")
SWEEP_LINE = re.compile(
    r"(?m)^sweep: (\d+) offsets, (\d+) ties, (\d+) wrong codes, worst residual (\d+\.\d+) LSB inside the range$")
SWEEP_STEPS = range(-360, 341)  # offsets of step / 20 mV


# BENCH RUNNER
def read_figures(text):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\d+)$", text)
        if len(found) != 1:
            raise RuntimeError(f"the bench printed {name} {len(found)} times")
        figures[name] = int(found[0])
    figures["cases"] = [(name, int(code), int(expected)) for name, code, expected in CASE_LINE.findall(text)]
    figures["ties"] = [(name, int(code), int(low), int(high)) for name, code, low, high in TIE_LINE.findall(text)]
    sweeps = SWEEP_LINE.findall(text)
    if len(sweeps) > 1:
        raise RuntimeError(f"the bench printed {len(sweeps)} sweep summaries")
    figures["sweep"] = tuple(int(value) for value in sweeps[0][:3]) + (float(sweeps[0][3]),) if sweeps else None
    return figures


def run_bench(rtl, folder):
    for source in (rtl, MODEL, BENCH):
        if not Path(source).is_file():
            raise FileNotFoundError(source)
    image = Path(folder) / "trim_sar_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl), str(MODEL), str(BENCH)],
        capture_output=True, text=True)
    if compiled.returncode or not image.is_file():
        raise RuntimeError(f"iverilog failed:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    if ran.returncode:
        raise RuntimeError(f"vvp failed:\n{ran.stdout}\n{ran.stderr}")
    return read_figures(ran.stdout)


def ideal_code(offset_mv):
    return min(31, max(0, math.floor(15.5 - offset_mv)))


def applied_residual(offset_mv, code):
    return offset_mv + code - 15


def is_tie(offset_mv):
    ideal = 15.5 - offset_mv
    return 1 <= ideal <= 31 and ideal == math.floor(ideal)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run_bench(RTL, tmp_path_factory.mktemp("trim_sar"))


# CLEAN DESIGN
def test_bench_passes(clean):
    assert clean["failures"] == 0
    assert clean["unknown_outputs"] == 0
    assert clean["checks"] >= LEAST_CHECKS


def test_final_codes(clean):
    offsets = {}
    for name, code, expected in clean["cases"]:
        assert code == expected, name
        match = re.fullmatch(r"offset (-?\d+\.\d+) mV", name)
        if match:
            offsets[float(match[1])] = code
    assert len(offsets) == 16
    assert any(offset > 0 for offset in offsets) and any(offset < 0 for offset in offsets)
    for offset, code in offsets.items():
        assert code == ideal_code(offset), offset


def test_fine_sweep(clean):
    assert clean["sweep"] is not None
    points, ties, wrong, worst = clean["sweep"]
    assert points == len(SWEEP_STEPS)
    assert ties == sum(is_tie(step / 20) for step in SWEEP_STEPS) == 31
    assert wrong == 0
    assert 0.45 <= worst <= 0.5


def test_ties(clean):
    assert len(clean["ties"]) == 3
    for name, code, low, high in clean["ties"]:
        offset = 15.5 - high
        assert is_tie(offset), name
        assert (low, high) == (ideal_code(offset) - 1, ideal_code(offset)), name
        assert code in (low, high), name
        assert abs(applied_residual(offset, code)) <= 0.5, name


def test_ideal_code_known_answers():
    assert ideal_code(3.2) == 12
    assert ideal_code(-3.3) == 18
    assert ideal_code(0.45) == 15
    assert ideal_code(-0.45) == 15
    assert ideal_code(20.0) == 0
    assert ideal_code(-20.0) == 31
    assert ideal_code(15.5) == 0
    assert ideal_code(-16.5) == 31
    assert applied_residual(0.3, ideal_code(0.3)) == pytest.approx(0.3)
    assert applied_residual(-0.3, ideal_code(-0.3)) == pytest.approx(-0.3)
    assert applied_residual(0.6, ideal_code(0.6)) == pytest.approx(-0.4)
    assert applied_residual(-0.6, ideal_code(-0.6)) == pytest.approx(0.4)
    assert is_tie(-0.5) and is_tie(0.5) and is_tie(14.5) and is_tie(-15.5)
    assert not is_tie(15.5) and not is_tie(-16.5) and not is_tie(0.0) and not is_tie(0.45)


# PLANTED BUGS
@pytest.mark.parametrize("patch", PLANTED, ids=lambda path: path.stem)
def test_planted_bug_is_caught(patch, tmp_path):
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "rtl" / "trim_sar.sv"
    copy.parent.mkdir()
    shutil.copy(RTL, copy)
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    assert copy.read_text() != RTL.read_text()
    figures = run_bench(copy, tmp_path)
    assert figures["failures"] > 0


def test_every_planted_bug_is_listed():
    assert len(PLANTED) == 4


# BROKEN INPUTS
def test_missing_rtl_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_bench(tmp_path / "trim_sar.sv", tmp_path)


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "MODEL", tmp_path / "readout.sv")
    with pytest.raises(FileNotFoundError):
        run_bench(RTL, tmp_path)


def test_garbled_rtl_fails(tmp_path):
    copy = tmp_path / "trim_sar.sv"
    text = RTL.read_text()
    copy.write_text(text[: len(text) // 2])
    with pytest.raises(RuntimeError):
        run_bench(copy, tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "checks = 1414\nfailures = 0\n",
    "checks = 1414\nfailures = zero\nunknown_outputs = 0\n",
    "checks = 1414\nfailures = 0\nfailures = 3\nunknown_outputs = 0\n",
    "checks = 1414\nfailures = 0\nunknown_outputs = 0\n"
    + "sweep: 701 offsets, 31 ties, 0 wrong codes, worst residual 0.500 LSB inside the range\n" * 2,
])
def test_garbled_output_fails(text):
    with pytest.raises(RuntimeError):
        read_figures(text)


# HARNESS
def test_harness_port_order():
    module = re.search(r"module trim_sar \((.*?)\);", RTL.read_text(), re.S)[1]
    inputs, outputs = [], []
    for direction, width, name in re.findall(r"(input|output)\s+(?:wire|reg)\s*(\[\d+:\d+\])?\s*(\w+)", module):
        bits = [name] if not width else [f"{name}{index}" for index in range(int(width[1:].split(":")[0]), -1, -1)]
        (inputs if direction == "input" else outputs).extend(bits)
    harness = re.sub(r"\n\+", " ", HARNESS.read_text())
    line = re.search(r"(?m)^asar \[([^\]]*)\]\s*\[([^\]]*)\]", harness)
    nodes_in = [node.removesuffix("_d") for node in line[1].split()]
    nodes_out = [node.removesuffix("_d") for node in line[2].split()]
    assert nodes_in == [name.replace("rst_n", "reset") for name in inputs]
    assert nodes_out == outputs
