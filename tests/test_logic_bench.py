from pathlib import Path

import pytest

from vieko import logic_bench
from vieko.logic_bench import CHECKS, LogicBenchError

CASES = Path(__file__).parent / "cases" / "logic_bench"
TESTS = ("startup", "fast_ring")


def check_lines(verdicts):
    lines = ["     0.00ns INFO     cocotb   Running test_logic.startup"]
    lines += [f"check {name}: figure 1.0 V  {verdicts.get(name, 'pass')}" for name in CHECKS]
    return "\n".join(lines)


# CHECK LINES
def test_all_checks_pass():
    found = logic_bench.parse_checks(check_lines({}))
    assert set(found) == set(CHECKS)
    assert all(found.values())


def test_failed_checks_are_the_ones_marked():
    found = logic_bench.parse_checks(check_lines({"threshold": "FAIL", "fast_ring_quiet": "FAIL"}))
    assert sorted(name for name, ok in found.items() if not ok) == ["fast_ring_quiet", "threshold"]


def test_missing_check_fails():
    text = "\n".join(line for line in check_lines({}).splitlines() if "loadstep_3v0" not in line)
    with pytest.raises(LogicBenchError, match="loadstep_3v0"):
        logic_bench.parse_checks(text)


def test_check_reported_twice_fails():
    text = check_lines({}) + f"\ncheck {CHECKS[0]}: figure 2.0 V  pass"
    with pytest.raises(LogicBenchError, match="twice"):
        logic_bench.parse_checks(text)


@pytest.mark.parametrize("line", [f"check {CHECKS[0]}: figure 1.0 V", f"check {CHECKS[0]}: figure  ok",
                                  f"check {CHECKS[0]}  pass"])
def test_garbled_check_line_fails(line):
    text = "\n".join(line if existing.startswith(f"check {CHECKS[0]}:") else existing
                     for existing in check_lines({}).splitlines())
    with pytest.raises(LogicBenchError, match="garbled"):
        logic_bench.parse_checks(text)


def test_unknown_check_fails():
    with pytest.raises(LogicBenchError, match="unknown"):
        logic_bench.parse_checks(check_lines({}) + "\ncheck nokit_droop: 1 mV  pass")


def test_empty_output_fails():
    with pytest.raises(LogicBenchError, match="no result"):
        logic_bench.parse_checks("")


# RESET TEST
def test_reset_count_is_read():
    assert logic_bench.parse_reset((CASES / "reset_pass.log").read_text()) == 0
    assert logic_bench.parse_reset((CASES / "reset_unknowns.log").read_text()) == 8448


@pytest.mark.parametrize("name", ["reset_garbled.log", "reset_missing.log", "reset_no_x_start.log"])
def test_reset_garbled_or_missing_fails(name):
    with pytest.raises(LogicBenchError):
        logic_bench.parse_reset((CASES / name).read_text())


def test_reset_count_twice_fails():
    with pytest.raises(LogicBenchError):
        logic_bench.parse_reset("unknown before the first reset: 94 samples\n"
                                "reset_unknowns = 0\nreset_unknowns = 0\n")


# COCOTB RESULTS
def test_results_pass_and_check_failures():
    assert logic_bench.parse_results(CASES / "results_pass.xml", TESTS) == set()
    assert logic_bench.parse_results(CASES / "results_check_fail.xml", TESTS) == {
        "startup_2v0_4ma", "startup_3v0_4ma"}


@pytest.mark.parametrize("name, message", [("results_broken.xml", "broke"),
                                           ("results_missing_test.xml", "no result"),
                                           ("results_truncated.xml", "cannot read"),
                                           ("no_such_results.xml", "cannot read")])
def test_results_broken_missing_or_garbled_fail(name, message):
    with pytest.raises(LogicBenchError, match=message):
        logic_bench.parse_results(CASES / name, TESTS)


# MEASUREMENTS
def test_whole_period_mean_known_answer():
    # VOUT 0.8 V for the first 1000 ns of each 2000 ns period and 0.7 V after, toggling at
    # each change; the area is in V ns
    toggles, area = [], 0.0
    for k in range(9):
        toggles.append((1000.0 * k, area))
        area += 1000.0 * (0.8 if k % 2 == 0 else 0.7)
    mean, span = logic_bench.whole_period_mean(toggles, 2500.0, 1500.0)
    assert span == pytest.approx(2000.0)
    assert mean == pytest.approx(0.75)
    mean, span = logic_bench.whole_period_mean(toggles, 0.0, 3500.0)
    assert span == pytest.approx(4000.0)
    assert mean == pytest.approx(0.75)


def test_whole_period_mean_short_window_is_none():
    toggles = [(0.0, 0.0), (500.0, 400.0), (1000.0, 800.0)]
    assert logic_bench.whole_period_mean(toggles, 0.0, 1500.0) is None


def test_whole_period_mean_garbled_times_fail():
    with pytest.raises(LogicBenchError):
        logic_bench.whole_period_mean([(0.0, 0.0), (1000.0, 800.0), (900.0, 900.0)], 0.0, 100.0)


def test_settling_time_known_answer():
    band = (0.76, 0.84)
    trace = [(1010.0, 0.79), (1500.0, 0.75), (2200.0, 0.77), (2300.0, 0.78)]
    assert logic_bench.settling_time(trace, 1000.0, band) == pytest.approx(1.2)
    trace = [(1010.0, 0.79), (1500.0, 0.85), (1700.0, 0.83)]
    assert logic_bench.settling_time(trace, 1000.0, band) == pytest.approx(0.7)
    assert logic_bench.settling_time([(1010.0, 0.79), (1500.0, 0.80)], 1000.0, band) == 0.0
    assert logic_bench.settling_time([(1010.0, 0.79), (1500.0, 0.75)], 1000.0, band) is None


def test_settling_time_empty_trace_fails():
    with pytest.raises(LogicBenchError):
        logic_bench.settling_time([], 1000.0, (0.76, 0.84))


# RUNNER
def test_no_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) != 0
