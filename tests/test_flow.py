from pathlib import Path

import pytest

from vieko import flow
from vieko.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# TIMING
def test_timing_report_known_answer():
    slacks, worst = flow.parse_timing(case("timing_slow.log"))
    assert slacks == {("setup", "clk"): 1.060881, ("hold", "clk"): 0.300426,
                      ("setup", "ring"): 0.564094, ("hold", "ring"): 0.382856,
                      ("setup", "ring_b"): 0.571020, ("hold", "ring_b"): 0.379513}
    assert worst == {"setup": 0.5641, "hold": 0.3004, "pulse": 0.5817}


def test_negative_hold_keeps_its_sign():
    _, worst = flow.parse_timing(case("timing_fast.log"))
    assert worst["hold"] == -0.0966
    assert worst["setup"] == 1.1754


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_both_orders(order):
    reports = {name: flow.parse_timing(case(f"timing_{name}.log")) for name in order}
    assert flow.worst_over(reports) == {"setup": 0.5641, "hold": -0.0966, "pulse": 0.5817}


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_over({})


@pytest.mark.parametrize("old, new", [
    ("slack hold ring 0.382856\n", ""),
    ("slack setup ring_b 0.571020\n", ""),
    ("slack setup ring 0.564094", "slack setup ring none"),
    ("slack setup ring 0.564094", "slack setup ring nan"),
    ("worst slack max 0.5641\n", ""),
    ("worst slack min 0.3004", "worst slack min 0.3004\nworst slack min 0.1"),
    ("setup checks begin\n", "setup checks begin\nWarning: There is 1 unconstrained endpoint.\n"),
    ("pulse width end\n", ""),
    ("0.5817 (MET)", "0.58x7 (MET)"),
    ("slack setup clk", "Error: cannot read spef\nslack setup clk"),
])
def test_garbled_timing_report_fails(old, new):
    text = case("timing_slow.log")
    assert old in text
    with pytest.raises(FlowError):
        flow.parse_timing(text.replace(old, new))


def test_empty_timing_report_fails():
    with pytest.raises(FlowError):
        flow.parse_timing("")


# ROUTING
def test_route_log_takes_the_last_count():
    assert flow.parse_route_log(case("route.log")) == 3


@pytest.mark.parametrize("text", ["", "[INFO DRT-0198] Complete detail routing.\n",
                                  "[INFO DRT-0199]   Number of violations = 565.\n"])
def test_unfinished_route_log_fails(text):
    with pytest.raises(FlowError):
        flow.parse_route_log(text)


def test_drc_report_counts_entries():
    assert flow.parse_drc_report(case("route_drc.rpt")) == 3
    assert flow.parse_drc_report("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow.parse_drc_report(case("route_drc.rpt") + "Segmentation fault\n")


def routed_run(tmp_path, log, report):
    logs = tmp_path / "logs" / "ihp-sg13g2" / flow.TOP / "base"
    reports = tmp_path / "reports" / "ihp-sg13g2" / flow.TOP / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if log is not None:
        (logs / "5_2_route.log").write_text(log)
    if report is not None:
        (reports / "5_route_drc.rpt").write_text(report)
    return tmp_path


def test_drc_errors_known_answer(tmp_path):
    assert flow.drc_errors(routed_run(tmp_path, case("route.log"), case("route_drc.rpt"))) == 3


@pytest.mark.parametrize("log, report", [(None, ""), ("route.log", None), ("route.log", "")])
def test_drc_errors_missing_or_disagreeing_fails(tmp_path, log, report):
    with pytest.raises(FlowError):
        flow.drc_errors(routed_run(tmp_path, log and case(log), report))


# LAYOUT
def test_layout_known_answer():
    assert flow.parse_layout(case("layout.log")) == (2110, 26470.3, 2)


@pytest.mark.parametrize("old", ["design cells 2110 area 26470.3\n",
                                 "[INFO ANT-0002] Found 2 net violations.\n"])
def test_layout_report_missing_a_line_fails(old):
    with pytest.raises(FlowError):
        flow.parse_layout(case("layout.log").replace(old, ""))


# DRIVER
def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert flow.main([str(tmp_path / "run")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "FAIL" in captured.err
