import os
import subprocess
from pathlib import Path

import pytest

from lattice import flow
from lattice.conv import MeasureError

ROOT = Path(__file__).resolve().parent.parent

DRC_ENTRY = """  violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


def timing_log(corner, setup, hold, extra=""):
    return (f"Startpoint: cmp (input port clocked by clk)\n{extra}"
            f"corner {corner} setup_slack_ns {setup}\ncorner {corner} hold_slack_ns {hold}\n")


def route_log(counts, antenna=0):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    lines += [f"[INFO ANT-0002] Found {antenna} net violations.", "[INFO ANT-0001] Found 0 pin violations."]
    return "\n".join(lines) + "\n"


# TIMING
def test_worst_slacks_known_answer():
    texts = [timing_log("slow", "99.1926", "0.6628"), timing_log("fast", "99.7499", "0.1640")]
    assert flow.worst_slacks(texts) == (99.1926, 0.164)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    texts = [timing_log("slow", "-0.25", "0.30"), timing_log("fast", "2.5", "-0.04")][::order]
    assert flow.worst_slacks(texts) == (-0.25, -0.04)
    texts = [timing_log("slow", "3.0", "-0.5"), timing_log("fast", "-1.5e-1", "0.2")][::order]
    assert flow.worst_slacks(texts) == (-0.15, -0.5)


@pytest.mark.parametrize("texts", [
    [],
    [timing_log("slow", "1.0", "0.1")],
    [timing_log("slow", "1.0", "0.1"), timing_log("slow", "2.0", "0.2")],
    [timing_log("slow", "1.0", "0.1"), timing_log("typical", "2.0", "0.2")],
    [timing_log("slow", "1.0", "0.1"), timing_log("fast", "1e+30", "0.2")],
    [timing_log("slow", "1.0", "0.1"), timing_log("fast", "INF", "0.2")],
    [timing_log("slow", "1.0", "0.1"), "corner fast setup_slack_ns 2.0\n"],
    [timing_log("slow", "1.0", "0.1"), "corner fast setup_slack_ns 2.0\ncorner slow hold_slack_ns 0.2\n"],
    [timing_log("slow", "1.0", "0.1"), timing_log("fast", "2.0", "0.2") + timing_log("fast", "3.0", "0.3")],
    [timing_log("slow", "1.0", "0.1"),
     timing_log("fast", "2.0", "0.2", "Warning: There are 2 unconstrained endpoints.\n")],
    [timing_log("slow", "1.0", "0.1", "Warning: There is 1 input port missing set_input_delay.\n"),
     timing_log("fast", "2.0", "0.2")],
])
def test_garbled_timing_fails(texts):
    with pytest.raises(MeasureError):
        flow.worst_slacks(texts)


# ROUTING
def test_route_violations_known_answer():
    assert flow.route_violations("", route_log([4, 0])) == 0
    assert flow.route_violations(DRC_ENTRY * 3, route_log([9, 3], antenna=2)) == 5


@pytest.mark.parametrize("report, log", [
    ("", ""),
    ("", "[INFO ANT-0002] Found 0 net violations.\n"),
    ("", route_log([0, 2])),
    (DRC_ENTRY, route_log([0])),
    ("", "[INFO ANT-0002] Found 0 net violations.\n[INFO DRT-0199]   Number of violations = 0.\n"),
])
def test_garbled_route_fails(report, log):
    with pytest.raises(MeasureError):
        flow.route_violations(report, log)


def test_missing_report_fails(tmp_path, capsys):
    timing = [tmp_path / "slow.log", tmp_path / "fast.log"]
    timing[0].write_text(timing_log("slow", "1.0", "0.1"))
    timing[1].write_text(timing_log("fast", "2.0", "0.2"))
    log = tmp_path / "route.log"
    log.write_text(route_log([0]))
    arguments = ["--timing", *map(str, timing), "--route-log", str(log)]
    assert flow.main(arguments + ["--drc", str(tmp_path / "missing.rpt")]) == 1
    (tmp_path / "drc.rpt").write_text("")
    assert flow.main(arguments + ["--drc", str(tmp_path / "drc.rpt")]) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_ns = 1\nhold_slack_ns = 0.1\nroute_violations = 0\n" in printed


# SCRIPT
def test_flow_without_its_tools_fails(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path))
    ran = subprocess.run([str(ROOT / "flow" / "sar_flow.sh")], env=environment, capture_output=True, text=True)
    assert ran.returncode != 0
    assert "setup_slack_ns" not in ran.stdout
