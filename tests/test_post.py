import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_logic_power import logic_vcd  # noqa: F401  (fixture)
from vieko import logic_power, post

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "post"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

STRESS = {"cn_min_v": -0.12, "hv_max_v": 2.52, "lv_max_v": 1.21, "cpu_s": 12.25}
STARTUP = {"t_inband_us": 1.925, "vout_peak_v": 0.83, "ready_us": 2.40005, "cn_min_v": -0.2,
           "hv_max_v": 2.6, "lv_max_v": 1.21, "cpu_s": 12.25}
SEGMENTS = {f"ripple_seg{number}_mv": 20.0 for number in range(1, 5)}
LINESTEP = {"step_us": 4.1, "mean_before_v": 0.8, "mean_max_v": 0.848, "mean_min_v": 0.7775,
            "mean_end_v": 0.8, "vout_max_v": 0.92, "vout_min_v": 0.755, "settle_us": 1.75,
            "cn_min_v": -0.12, "lv_max_v": 1.21, "cpu_s": 12.25}


def run_post(bench, folder, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_PROCESS="tt",
               SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "vieko.post", bench], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stderr


def check(figures, expected):
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


@pytest.fixture
def with_logic(tmp_path, logic_vcd):
    def copy(case):
        folder = tmp_path / case
        shutil.copytree(CASES / case, folder)
        shutil.copy(logic_vcd, folder / "logic.vcd")
        return folder
    return copy


# PASSING CASES
@pytest.mark.parametrize("case, bench, expected", [
    ("startup", "startup", STARTUP),
    ("loadstep", "loadstep", {"droop_mv": 100.0, "overshoot_mv": 60.0, "settle_us": 1.15, **STRESS}),
    ("typ_low_worst", "typ", {"vout_seg1_v": 0.79, "vout_seg2_v": 0.805, "vout_seg3_v": 0.775,
                              "vout_seg4_v": 0.81, "vout_error_signed_mv": -25.0, "vout_error_mv": 25.0, **SEGMENTS, **STRESS}),
    ("typ_high_worst", "typ", {"vout_seg1_v": 0.79, "vout_seg2_v": 0.785, "vout_seg3_v": 0.83,
                               "vout_seg4_v": 0.81, "vout_error_signed_mv": 30.0, "vout_error_mv": 30.0, **SEGMENTS, **STRESS}),
    ("powerup", "powerup", {"vout_max_mv": 30.0, "cn_min_v": 0.0, "hv_max_v": 2.4, "lv_max_v": 1.2,
                            "cpu_s": 12.25}),
    ("powerup_then_regulating", "powerup", {"vout_max_mv": 30.0, "cn_min_v": 0.0, "hv_max_v": 2.4,
                                            "lv_max_v": 1.2, "cpu_s": 12.25}),
    ("linestep", "linestep", {"vin_start_v": 2.0, "vin_end_v": 3.0, **LINESTEP, "hv_max_v": 3.0}),
    ("linestep_falling", "linestep", {"vin_start_v": 3.0, "vin_end_v": 2.0, **LINESTEP, "hv_max_v": 3.12}),
    # The handover reads mid-edge, 0.05 ns after VOUT's step, so the mean before holds 0.05 ns of the new level
    ("handover", "handover", {"handover_us": 4.00005, "vout_before_v": 0.8000001, "vout_after_v": 0.803,
                              "handover_step_mv": 2.9999, **STRESS}),
    ("handover_falling", "handover", {"handover_us": 4.00005, "vout_before_v": 0.8059997, "vout_after_v": 0.798,
                                      "handover_step_mv": -7.99973, **STRESS}),
    ("start", "start", {"ring_edges": 6, "vout_end_v": 0.79, **STRESS}),
])
def test_bench_figures(case, bench, expected):
    code, figures, stderr = run_post(bench, CASES / case)
    assert code == 0, stderr
    assert set(figures) == set(expected)
    check(figures, expected)


def test_regulation_end_to_end(with_logic):
    code, figures, stderr = run_post("regulation", with_logic("regulation"))
    assert code == 0, stderr
    check(figures, {"vout_mean_v": 0.8, "ripple_mv": 30.0, "drift_mv": 0.0, "pout_mw": 3.2,
                    "stored_mw": 0.0, "pvin_mw": 4.0, "pvdd_mw": 0.4, **STRESS})
    assert 0.01 < figures["logic_mw"] < 1.0
    assert figures["efficiency_pct"] == pytest.approx(320 / (4.4 + figures["logic_mw"]), rel=1e-5)
    assert "estimate" in stderr


# 10.4 nF from 0.8126 to 0.8190 V over [6.3, 9.5] us takes 0.0170 mW, counted as output
def test_regulation_counts_the_stored_energy(with_logic):
    code, figures, stderr = run_post("regulation", with_logic("regulation_rising"))
    assert code == 0, stderr
    stored = 0.5 * 10.4e-9 * (0.8190**2 - 0.8126**2) / 3.2e-6
    assert figures["stored_mw"] == pytest.approx(1e3 * stored, rel=1e-4)
    total = figures["pvin_mw"] + figures["pvdd_mw"] + figures["logic_mw"]
    assert figures["efficiency_pct"] == pytest.approx(100 * (figures["pout_mw"] + 1e3 * stored) / total, rel=1e-4)


# One VIN pulse over two toggle periods and a VOUT rising 2.5 mV/us on 10.4 nF
def test_lightload_end_to_end(with_logic):
    code, figures, stderr = run_post("lightload", with_logic("lightload"))
    assert code == 0, stderr
    check(figures, {"pvin_mw": 0.12, "pvdd_mw": 0.03, "periods": 2, **STRESS})
    assert 0.01 < figures["logic_mw"] < 1.0
    assert figures["power_mw"] - figures["logic_mw"] == pytest.approx(0.129512, abs=1e-5)


# KNOWN SUMS
@pytest.fixture
def fixed_logic(monkeypatch):
    calls = []

    def estimate(path, t0, t1, process):
        calls.append((Path(path).name, t0, t1, process))
        return 0.4
    monkeypatch.setattr(logic_power, "estimate_mw", estimate)
    return calls


def main(bench, case, capsys):
    code = post.main([bench, "--dir", str(CASES / case), "--vdd", "1.2", "--process", "tt",
                      "--temp", "27"])
    captured = capsys.readouterr()
    return code, dict(FIGURE.match(line).groups() for line in captured.out.splitlines()), captured.err


def test_efficiency_adds_logic_to_the_rail(fixed_logic, capsys):
    code, figures, _ = main("regulation", "regulation", capsys)
    assert code == 0
    assert float(figures["efficiency_pct"]) == pytest.approx(100 * 3.2 / (4.0 + 0.4 + 0.4), rel=1e-5)
    assert fixed_logic == [("logic.vcd", pytest.approx(6.3e-6), pytest.approx(9.5e-6), "tt")]


def test_light_load_adds_logic(fixed_logic, capsys):
    code, figures, _ = main("lightload", "lightload", capsys)
    assert code == 0
    assert float(figures["power_mw"]) == pytest.approx(0.129512 + 0.4, abs=1e-5)
    assert fixed_logic == [("logic.vcd", pytest.approx(7.2e-6), pytest.approx(13.6e-6), "tt")]


def test_failed_logic_estimate_fails(capsys):
    code, figures, stderr = main("regulation", "regulation", capsys)
    assert code == 1
    assert "efficiency_pct" not in figures
    assert "logic.vcd is missing" in stderr


# FAILING CASES
@pytest.mark.parametrize("case, bench, reason", [
    ("startup_ready_missing", "startup", "missing column(s) ready"),
    ("startup_ready_never", "startup", "READY never rose"),
    ("startup_ready_falls", "startup", "READY fell after rising"),
    ("startup_cn_low", "startup", "CN fell to -0.350 V"),
    ("startup_never_in_band", "startup", "VOUT never in band"),
    ("regulation_drift", "regulation", "window halves differ by 16.00 mV"),
    ("regulation_garbled", "regulation", "not a number"),
    ("powerup_no_cpu", "powerup", "no 'Total analysis time' line"),
    ("linestep_flat_vin", "linestep", "no line step"),
    ("linestep_never_settles", "linestep", "moving mean ends at 0.8800 V"),
    ("linestep_garbled", "linestep", "not a number"),
    ("handover_none", "handover", "never falls"),
    ("handover_before_pwr_en", "handover", "before PWR_EN"),
    ("handover_too_late", "handover", "outside the record"),
    ("start_no_ring", "start", "ring never toggled"),
])
def test_bench_fails(case, bench, reason):
    code, figures, stderr = run_post(bench, CASES / case)
    assert code == 1
    assert reason in stderr


def test_startup_figures_stay_printed_when_cn_is_low():
    code, figures, _ = run_post("startup", CASES / "startup_cn_low")
    assert code == 1
    check(figures, {**STARTUP, "cn_min_v": -0.35, "hv_max_v": 2.75})


def test_startup_never_in_band_prints_no_time():
    _, figures, _ = run_post("startup", CASES / "startup_never_in_band")
    assert "t_inband_us" not in figures


def test_missing_wave_fails(tmp_path):
    shutil.copy(CASES / "powerup" / "run.log", tmp_path / "run.log")
    code, _, stderr = run_post("powerup", tmp_path)
    assert code == 1
    assert "cannot read" in stderr


@pytest.mark.parametrize("name", ["empty.txt", "header_only.txt", "truncated_row.txt", "not_finite.txt"])
def test_garbled_wave_fails(tmp_path, name):
    shutil.copy(CASES.parent / name, tmp_path / "wave.txt")
    shutil.copy(CASES / "powerup" / "run.log", tmp_path / "run.log")
    code, _, stderr = run_post("powerup", tmp_path)
    assert code == 1
    assert "FAIL" in stderr


def test_missing_settings_fail():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "vieko.post", "powerup"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr
    code, _, _ = run_post("powerup", CASES / "powerup", vdd="")
    assert code == 2
