import pytest

from lattice import crossed
from lattice.conv import MeasureError

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "delay_typ"
figure = "cmp.delay_ns"
max = 50
unit = "ns"
corners = ["tt"]
"""

PROJECT = """
include = "{limits}"

[[spec]]
name = "delay"
figure = "cmp.delay_ns"
max = 100
unit = "ns"

[[spec]]
name = "trip"
figure = "cmp.trip_v"
min = 1.35
max = 1.55
unit = "V"
"""

CROSSED = """
include = "{project}"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.98
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 1.62
temp = 70
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "base.limits.toml").write_text(LIMITS)
    (tmp_path / "base.toml").write_text(PROJECT.format(limits="base.limits.toml"))
    (tmp_path / "crossed.toml").write_text(CROSSED.format(project="base.toml"))
    return tmp_path


def write_run(root, bench, corner, log="", post=None, pixel=None):
    folder = root / "runs" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    cells = f"* The cells of bench {bench}\n"
    if pixel:
        cells += f"* pixel, {pixel}\n"
    (folder / "cells.spice").write_text(cells + "* bias\n")


def run_main(root, benches=("loop", "cmp"), corners=("slow,fast",)):
    groups = [item for group in corners for item in ("--corners", group)]
    return crossed.main([*groups, "--runs", "crossed.toml", str(root / "runs"), *benches,
                         "--rst", str(root / "table.rst")])


def entry(value, low=None, high=None, corner="c"):
    row = crossed.Row("row", "bench", "figure", low, high)
    return crossed.Entry(corner, "bench", "figure", row, value, "schematic")


def test_rows_follow_includes_and_drop_typical_only(project):
    corners, rows = crossed.load_config("crossed.toml")
    assert [corner["name"] for corner in corners] == ["tt", "slow", "fast"]
    cmp_rows = crossed.binding_rows(rows, "cmp")
    assert [row.name for row in cmp_rows] == ["delay", "trip"]
    loop_rows = crossed.binding_rows(rows, "loop")
    assert loop_rows[0].locked and loop_rows[0].low == 55


def test_locked_rows_come_first(project):
    (project / "base.toml").write_text(PROJECT.format(limits="base.limits.toml")
                                       + '\n[[spec]]\nname = "pm_project"\nfigure = "loop.pm_deg"\nmin = 60\n')
    _, rows = crossed.load_config("crossed.toml")
    assert [row.name for row in crossed.binding_rows(rows, "loop")] == ["phase_margin", "pm_project"]


def test_known_sweep(project):
    write_run(project, "loop", "slow", "pm_deg = 97.8\n")
    write_run(project, "loop", "fast", "pm_deg              =  5.400000e+01\n")
    write_run(project, "cmp", "slow", "delay_ns = 1.3\ntrip_v = 1.50\n", pixel="extracted by Magic")
    write_run(project, "cmp", "fast", "delay_ns = 120\n", post="trip_v = 1.56\n", pixel="extracted by Magic")
    _, rows = crossed.load_config("crossed.toml")
    entries = crossed.collect(rows, project / "runs", ["loop", "cmp"], ["slow", "fast"])
    found = {(e.bench, e.figure, e.corner): e for e in entries}
    assert found["loop", "pm_deg", "fast"].value == pytest.approx(54.0)
    assert crossed.verdict(found["loop", "pm_deg", "slow"]) == "met"
    assert crossed.verdict(found["loop", "pm_deg", "fast"]) == "missed"
    assert crossed.verdict(found["cmp", "delay_ns", "slow"]) == "met"
    assert crossed.verdict(found["cmp", "delay_ns", "fast"]) == "missed"
    assert crossed.verdict(found["cmp", "trip_v", "slow"]) == "met"
    assert crossed.verdict(found["cmp", "trip_v", "fast"]) == "missed"
    assert found["cmp", "trip_v", "fast"].value == pytest.approx(1.56)
    assert found["cmp", "delay_ns", "slow"].netlist == "extracted pixel"
    assert found["loop", "pm_deg", "slow"].netlist == "schematic"
    assert run_main(project) == 1
    text = (project / "table.rst").read_text()
    assert "**54**" in text and "**120**" in text and "97.8" in text


def test_clean_sweep_passes(project):
    for corner, pm in (("slow", 70), ("fast", 80)):
        write_run(project, "loop", corner, f"pm_deg = {pm}\n")
        write_run(project, "cmp", corner, "delay_ns = 2\ntrip_v = 1.45\n")
    assert run_main(project) == 0
    assert "met at 2 of 2" in (project / "table.rst").read_text()


def test_negative_value_does_not_meet_a_lone_max():
    assert crossed.verdict(entry(-1.0, high=100)) == "missed"
    assert crossed.verdict(entry(-1.0, low=-5, high=100)) == "met"
    assert crossed.verdict(entry(0.0, high=100)) == "met"


def test_worst_of_a_max_row_in_both_orders():
    low, high = entry(0.49, high=0.5, corner="a"), entry(0.51, high=0.5, corner="b")
    assert crossed.worst([low, high]).corner == "b"
    assert crossed.worst([high, low]).corner == "b"


def test_worst_of_a_min_row_in_both_orders():
    low, high = entry(60, low=55, corner="a"), entry(90, low=55, corner="b")
    assert crossed.worst([low, high]).corner == "a"
    assert crossed.worst([high, low]).corner == "a"


def test_worst_of_a_two_sided_row_is_the_nearest_side():
    near_low, near_high = entry(1.37, 1.35, 1.55, "a"), entry(1.52, 1.35, 1.55, "b")
    assert crossed.worst([near_low, near_high]).corner == "a"
    assert crossed.worst([near_high, near_low]).corner == "a"


def test_missing_value_is_the_worst():
    missing, good = entry(None, high=1, corner="a"), entry(0.2, high=1, corner="b")
    assert crossed.worst([good, missing]).corner == "a"
    assert crossed.verdict(missing) == "no value"


def test_missing_run_fails(project):
    write_run(project, "loop", "slow", "pm_deg = 97.8\n")
    write_run(project, "loop", "fast", "pm_deg = 97.8\n")
    write_run(project, "cmp", "slow", "delay_ns = 1.3\ntrip_v = 1.50\n")
    assert run_main(project) == 1
    assert "**none**" in (project / "table.rst").read_text()


def test_garbled_figure_fails(project):
    for corner in ("slow", "fast"):
        write_run(project, "loop", corner, "pm_deg = 97.8\n")
        write_run(project, "cmp", corner, "delay_ns = 1.3\ntrip_v = 1.50\n")
    (project / "runs/spec/cmp/fast/run.log").write_text("delay_ns = nan(x)\ntrip_v = 1.50\n")
    assert run_main(project) == 1
    (project / "runs/spec/cmp/fast/run.log").write_text("delay_ns = nan\ntrip_v = 1.50\n")
    assert run_main(project) == 1
    assert "**none**" in (project / "table.rst").read_text()


def test_garbled_configuration_fails(project):
    (project / "base.toml").write_text("include = [\n")
    assert run_main(project) == 1
    with pytest.raises(MeasureError):
        crossed.load_config("crossed.toml")


def test_row_without_bench_figure_fails(project):
    (project / "base.toml").write_text('[[spec]]\nname = "bad"\nfigure = "pm_deg"\nmin = 1\n')
    with pytest.raises(MeasureError):
        crossed.load_config("crossed.toml")


def test_unknown_corner_fails(project):
    assert run_main(project, corners=("slow,nocorner",)) == 1


def test_groups_of_corners_make_one_table_each(project):
    for corner, pm in (("slow", 70), ("fast", 80)):
        write_run(project, "loop", corner, f"pm_deg = {pm}\n")
        write_run(project, "cmp", corner, "delay_ns = 2\ntrip_v = 1.45\n")
    assert run_main(project, corners=("slow", "fast")) == 0
    text = (project / "table.rst").read_text()
    assert "Values at slow\n" in text and "Values at fast\n" in text
    assert run_main(project, corners=("slow", "slow")) == 1


def test_bench_with_nothing_to_print_fails(project):
    assert run_main(project, benches=("nobench",)) == 1
