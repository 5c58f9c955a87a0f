import pathlib

import pytest

from lattice import blocks
from lattice.conv import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL_DECKS = ["lag", "noise"]


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_corner_and_cells_follow_the_title(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("* probe: one line\n.include $ROOT/spice/bus.spice\nr1 a 0 1k\n")
    text = blocks.deck_text(deck, "/h/header.spice", "/n/cells.spice")
    lines = text.splitlines()
    assert lines[:3] == ["* probe: one line", ".include /h/header.spice", ".include /n/cells.spice"]
    assert lines[3] == "* from spice/bus.spice"
    assert ".subckt readout_bus VDD VSS BUSP BUSN" in lines
    assert lines[-1] == "r1 a 0 1k"


def test_value_substitution_is_kept(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("* probe\n.control\necho \"x = $&x\"\n.endc\n")
    assert 'echo "x = $&x"' in blocks.deck_text(deck, "h", "n")


def test_deck_without_title_fails(tmp_path, corner):
    deck = tmp_path / "untitled.sp"
    deck.write_text("r1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError):
        blocks.deck_text(deck, *corner)
    with pytest.raises(MeasureError):
        blocks.simulate(deck, tmp_path / "runs")
    empty = tmp_path / "empty.sp"
    empty.write_text("")
    with pytest.raises(MeasureError):
        blocks.simulate(empty, tmp_path / "runs")


def test_missing_deck_fails(tmp_path, corner):
    with pytest.raises(FileNotFoundError):
        blocks.simulate(tmp_path / "nowhere.sp", tmp_path / "runs")


def test_unknown_variable_fails(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("* probe\n.include $PDK_ROOT/x.spice\n")
    with pytest.raises(MeasureError):
        blocks.deck_text(deck, "h", "n")


def test_runner_needs_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(MeasureError):
        blocks.simulate(ROOT / "benches" / "model" / "lag.sp", tmp_path / "runs")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(MeasureError):
        blocks.simulate(ROOT / "benches" / "model" / "lag.sp", tmp_path / "runs")


@pytest.mark.parametrize("name", MODEL_DECKS)
def test_model_decks_are_runnable_text(name):
    text = blocks.deck_text(ROOT / "benches" / "model" / f"{name}.sp", "h", "n")
    assert text.startswith(f"* {name}: ")
    for line in text.splitlines():
        if line.startswith(".include") and str(ROOT) in line:
            assert pathlib.Path(line.split()[1]).is_file(), line


def test_d_cosim_image_gets_the_root(tmp_path):
    deck = tmp_path / "cosim.sp"
    deck.write_text("* title\n.include $ROOT/spice/trim_sar.spice\n")
    text = blocks.deck_text(deck, "h.spice", "n.spice")
    assert f'sim_args=["{ROOT}/build/logic/trim_sar.vvp"]' in text


def test_deck_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* title\n.include $ROOT/spice/nothing.spice\n")
    with pytest.raises(MeasureError):
        blocks.deck_text(deck, "h.spice", "n.spice")
