import numpy as np
import pytest

from vieko import measure, model_records


def wave(vout_offset=0.0, step_at=None):
    t = np.arange(0, 12e-6, 1e-9)
    enable = 1e-6
    period = 100e-9
    fraction = ((t - enable) / period) % 1.0
    vout = 0.8 + vout_offset + 0.02 * (fraction - 0.5)
    if step_at is not None:
        vout = vout - 0.04 * np.exp(-np.clip(t - step_at, 0, None) / 0.2e-6) * (t >= step_at)
    return {"time": t, "vout": vout, "phase": (np.floor((t - enable) / period) % 2) * (t >= enable),
            "pwr_en": (t >= enable).astype(float), "energy_vin": 3e-3 * t, "energy_vdd": 0.5e-3 * t,
            "energy_quiescent": 0.5e-3 * t, "energy_out": 1e-3 * t}


def test_regulation_known_answer():
    found = model_records.measure_regulation(wave(vout_offset=0.03))
    assert found["vout_mean_v"] == pytest.approx(0.83, abs=0.2e-3)
    assert found["efficiency_pct"] == pytest.approx(25.0, rel=1e-6)


def test_loadstep_droop_is_the_dip_below_the_mean_before():
    phase = 2
    start = (measure.EN_TIME * 1e9 + model_records.STEP_AT_NS + phase * model_records.CYCLE_NS) * 1e-9
    found = model_records.measure_loadstep(wave(step_at=start), phase)
    # the step lands 2 mV under the mean on the rising sawtooth and adds 40 mV there
    assert found["droop_mv"] == pytest.approx(42.0, abs=0.5)
    flat = model_records.measure_loadstep(wave(), phase)
    assert flat["droop_mv"] < found["droop_mv"] - 30


def test_regulation_without_toggles_fails():
    quiet = wave()
    quiet["phase"] = np.zeros_like(quiet["time"])
    with pytest.raises(measure.MeasureError):
        model_records.measure_regulation(quiet)


def test_scenario_with_falling_time_stops_the_bench(tmp_path):
    binary = model_records.compile_bench(tmp_path)
    scenario = model_records.Scenario("bad", [(0.0, 2.4, 1e-3), (0.0, 2.4, 2e-3)], 500.0, 0.8)
    params = tmp_path / "params.txt"
    params.write_text("c_eff_nf 0.4\n")
    with pytest.raises(model_records.FitError, match="time does not rise|no value"):
        model_records.run(binary, params, tmp_path, scenario)
