"""Sequencer flow figures from report excerpts."""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_route_violations_read_exactly():
    assert figures.route_violations(CASES / "flow_route.json") == 3


@pytest.mark.parametrize("content", ["", "{\"detailedroute__route__drc_errors\": ",
                                     "{\"detailedroute__route__drc_errors__iter:0\": 75}",
                                     "{\"detailedroute__route__drc_errors\": -1}",
                                     "{\"detailedroute__route__drc_errors\": 2.5}",
                                     "{\"detailedroute__route__drc_errors\": \"0\"}"])
def test_route_garbled_fails(tmp_path, content):
    path = tmp_path / "5_2_route.json"
    path.write_text(content)
    with pytest.raises(figures.FlowError):
        figures.route_violations(path)


def test_route_missing_fails(tmp_path):
    with pytest.raises(figures.FlowError):
        figures.route_violations(tmp_path / "5_2_route.json")


def test_corner_slack_read_exactly():
    slow = figures.corner_slacks(CASES / "flow_timing_slow.log")
    assert slow == {"corner": "slow", "setup": 76.8766, "hold": 0.4695}
    fast = figures.corner_slacks(CASES / "flow_timing_fast.log")
    assert fast == {"corner": "fast", "setup": 78.5677, "hold": 0.1646}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_both_orders(order):
    timing = {name: CASES / f"flow_timing_{name}.log" for name in order}
    violations, corners, result = figures.figures(CASES / "flow_route.json", timing)
    assert violations == 3
    assert [corner["corner"] for corner in corners] == list(order)
    assert (result["setup"], result["setup_corner"]) == (76.8766, "slow")
    assert (result["hold"], result["hold_corner"]) == (0.1646, "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_slack_wins(tmp_path, order):
    paths = {"slow": edited(tmp_path, "flow_timing_slow.log", "worst slack min 0.4695",
                            "worst slack min -0.3500"),
             "fast": edited(tmp_path, "flow_timing_fast.log", "worst slack max 78.5677",
                            "worst slack max -1.2000")}
    result = figures.worst([figures.corner_slacks(paths[name]) for name in order])
    assert (result["setup"], result["setup_corner"]) == (-1.2, "fast")
    assert (result["hold"], result["hold_corner"]) == (-0.35, "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 76.8766", "worst slack max INF"),
    ("worst slack min 0.4695", "worst slack min 0.46x5"),
    ("worst slack min 0.4695", "worst slack min"),
    ("worst slack max 76.8766", ""),
    ("worst slack min 0.4695", "worst slack min 0.4695\nworst slack min 0.1000"),
    (" time 1ns", " time 1ps"),
    ("corner slow", "corner"),
])
def test_timing_garbled_fails(tmp_path, old, new):
    with pytest.raises(figures.FlowError):
        figures.corner_slacks(edited(tmp_path, "flow_timing_slow.log", old, new))


def test_timing_missing_fails(tmp_path):
    with pytest.raises(figures.FlowError):
        figures.corner_slacks(tmp_path / "timing_slow.log")


def test_report_of_wrong_corner_fails():
    timing = {"slow": CASES / "flow_timing_fast.log", "fast": CASES / "flow_timing_slow.log"}
    with pytest.raises(figures.FlowError):
        figures.figures(CASES / "flow_route.json", timing)


def test_command_prints_figures(capsys):
    status = figures.main(["--route", str(CASES / "flow_route.json"), "--timing",
                           f"slow={CASES / 'flow_timing_slow.log'}",
                           f"fast={CASES / 'flow_timing_fast.log'}"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "route_violations = 3" in lines
    assert "setup_slack_ns = 76.8766" in lines
    assert "hold_slack_ns = 0.1646" in lines


def test_command_fails_without_figures(tmp_path, capsys):
    status = figures.main(["--route", str(CASES / "flow_route.json"), "--timing",
                           f"slow={CASES / 'flow_timing_slow.log'}",
                           f"fast={tmp_path / 'timing_fast.log'}"])
    output = capsys.readouterr()
    assert status == 1
    assert " = " not in output.out
    assert "timing_fast.log" in output.err
