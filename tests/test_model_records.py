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


def test_bench_runs_from_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = model_records.Path("runs")
    folder.mkdir()
    binary = model_records.compile_bench(folder)
    model_records.Path("params.txt").write_text("c_eff_nf 0.4\n")
    scenario = model_records.Scenario("bad", [(0.0, 2.4, 1e-3), (0.0, 2.4, 2e-3)], 500.0, 0.8)
    with pytest.raises(model_records.FitError, match="time does not rise|no value"):
        model_records.run(binary, "params.txt", folder, scenario)


# LINE STEP AND START-UP
def line_wave(dips):
    t = np.arange(0, 8.1e-6, 1e-9)
    vout = np.full_like(t, 0.8)
    for start, stop, depth in dips:
        vout[(t >= start) & (t < stop)] -= depth
    return {"time": t, "vout": vout}


def test_linestep_known_answer():
    step = measure.EN_TIME + 1e-9 * (model_records.LINE_AT_NS + 0.1 * model_records.LINE_RAMP_NS)
    # a dip of 60 mV for exactly 1.5 us after the step, a rise of 30 mV for 0.75 us later on
    found = model_records.measure_linestep(line_wave([(step + 0.2e-6, step + 1.7e-6, 0.06),
                                                      (step + 2.5e-6, step + 3.25e-6, -0.03)]))
    assert found["mean_min_v"] == pytest.approx(0.74, abs=0.5e-3)
    assert found["mean_max_v"] == pytest.approx(0.815, abs=0.5e-3)


def test_linestep_ignores_a_dip_before_the_step():
    step = measure.EN_TIME + 1e-9 * (model_records.LINE_AT_NS + 0.1 * model_records.LINE_RAMP_NS)
    found = model_records.measure_linestep(line_wave([(step - 3e-6, step - 0.8e-6, 0.1)]))
    assert found["mean_min_v"] == pytest.approx(0.8, abs=0.5e-3)


def startup_wave(ready_at=None):
    t = np.arange(0, 12.1e-6, 1e-9)
    vout = np.where(t >= measure.EN_TIME + 2e-6, 0.8, 0.0)
    vout[(t >= 4e-6) & (t < 4.1e-6)] = 0.85
    ready = np.zeros_like(t) if ready_at is None else (t >= measure.EN_TIME + ready_at).astype(float)
    return {"time": t, "vout": vout, "ready": ready}


def test_startup_known_answer():
    found = model_records.measure_startup(startup_wave(ready_at=5e-6))
    # the centred 1.5 us mean of a step at 2 us reaches 0.76 V at 2 + 1.425 - 0.75 us
    assert found["t_inband_us"] == pytest.approx(2.675, abs=0.01)
    assert found["ready_us"] == pytest.approx(5.0, abs=0.002)
    assert found["vout_peak_v"] == pytest.approx(0.85)


def test_startup_without_ready_is_nan():
    assert np.isnan(model_records.measure_startup(startup_wave())["ready_us"])


# WORST AND LIMITS
def test_worst_in_both_orders():
    assert model_records.worst([3.0, None, 7.0, 5.0]) == 2
    assert model_records.worst([7.0, 3.0, None, 5.0]) == 0
    assert model_records.worst([5.0, 5.0]) == 0
    with pytest.raises(model_records.records.RecordError):
        model_records.worst([None, float("nan")])


def test_limits():
    assert model_records.over(150.1, 150) and not model_records.over(149.9, 150)
    assert model_records.over(float("nan"), 150)
    assert model_records.band_miss(0.759, 0.80) and model_records.band_miss(0.78, 0.841)
    assert not model_records.band_miss(0.761, 0.839)


# PAGE
def corner_records(**cases):
    return {"commit": "abc1234", "cases": cases}


def page_for(cases, corner="slow"):
    return model_records.Page({corner: corner_records(**cases)})


def test_loadstep_rows_mark_the_worst_and_the_miss():
    cases = {f"loadstep_2.0_{k}": {"droop_mv": 100.0 + k, "settle_up_us": 0.5, "settle_down_us": 0.0}
             for k in range(8)}
    cases["loadstep_2.0_3"] = {"droop_mv": 151.0, "settle_up_us": 0.4, "settle_down_us": 2.1}
    cases["loadstep_3.0_5"] = {"error": "model run failed"}
    page = page_for(cases)
    text = page.loadstep()
    assert "**151**" in text and "151 at cycle 3, missed" in text and "2.10 at cycle 3, missed" in text
    assert any("droop 151 mV at cycle 3" in miss for miss in page.misses)
    assert any("settling 2.10 us at cycle 3" in miss for miss in page.misses)
    assert any("VIN 3.0 V, cycle 5: model run failed" in miss for miss in page.misses)
    assert any("VIN 3.0 V, cycle 0: case not run" in miss for miss in page.misses)


def test_light_startup_judged():
    page = page_for({"startup_2.0_0.1": {"t_inband_us": 8.5, "ready_us": 6.0, "vout_peak_v": 0.85},
                     "startup_3.0_0.1": {"t_inband_us": 3.0, "ready_us": float("nan"), "vout_peak_v": 0.83}},
                    corner="fast")
    page.light_startup()
    assert page.misses == ["light-load start-up at fast, VIN 2.0 V: in band at 8.50 us, limit 8 us",
                           "light-load start-up at fast, VIN 3.0 V: READY never rose"]


def test_logic_power_added_at_tt():
    page = page_for({"sweep_2.0_4": {"vout_mean_v": 0.8, "efficiency_pct": 64.0},
                     "sweep_2.0_0.1": {"vout_mean_v": 0.8, "efficiency_pct": 50.0}}, corner="tt")
    # 3.2 mW out of 5 mW, then of 5.5 mW; 0.08 mW out of 0.16 mW, then of 0.66 mW
    assert "from 64.0 to 58.2 % at 4 mA and from 50.0 to 12.1 % at 0.1 mA" in page.with_logic()


def test_linestep_rows_judged():
    page = page_for({"linestep_rise_0.5": {"mean_min_v": 0.79, "mean_max_v": 0.81},
                     "linestep_fall_0.5": {"mean_min_v": 0.78, "mean_max_v": 0.80},
                     "linestep_rise_4": {"mean_min_v": 0.79, "mean_max_v": 0.845},
                     "linestep_fall_4": {"mean_min_v": 0.753, "mean_max_v": 0.80}})
    page.linestep()
    assert len(page.misses) == 2
    assert page.misses[0].startswith("line step 2.0 to 3.0 V at slow, 4 mA")
    assert page.misses[1].startswith("line step 3.0 to 2.0 V at slow, 4 mA: 1.5 us mean from 0.753")


def bench_run(root, corner, text):
    folder = root / "spec" / "model" / f"{corner}_iload_0.003_vin_2.4"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder


def test_agreement_judged_except_at_the_leakage_corner(tmp_path):
    figures = "model.vout_model_v = 0.81\nmodel.vout_transistor_v = 0.794\nmodel.vout_error_mv = 16\n"
    for corner in ("slow", "fast_hot"):
        bench_run(tmp_path, corner, figures)
    bench_run(tmp_path, "tt", "model.vout_model_v = 0.8\nmodel: FAIL: transistor regulation post failed\n")
    page = model_records.Page({corner: corner_records() for corner in ("tt", "slow", "fast_hot", "fast")})
    text = model_records.agreement_section(model_records.model_runs(tmp_path), page)
    assert "| slow | 0.8100 | 0.7940 | 16.0 | missed |" in text
    assert "| fast_hot | 0.8100 | 0.7940 | 16.0 | not judged |" in text
    assert page.misses == ["model bench at tt: transistor regulation post failed",
                           "model agreement at tt: no vout_error_mv",
                           "model agreement at slow: 16.0 mV, limit ±15 mV",
                           "model bench at fast: no run folder"]


def test_bench_log_without_figures_fails(tmp_path):
    folder = bench_run(tmp_path, "tt", "ngspice said nothing useful\n")
    with pytest.raises(model_records.records.RecordError, match="no figures"):
        model_records.bench_figures(folder)
    with pytest.raises(model_records.records.RecordError, match="cannot read"):
        model_records.bench_figures(tmp_path / "absent")


def test_transistor_startup_needs_every_figure(tmp_path):
    folder = tmp_path / "spec" / "startup" / "tt_iload_0.004_vin_2.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("t_inband_us = 3.5\nvout_peak_v = 0.86\nstartup: FAIL: READY never rose\n")
    with pytest.raises(model_records.records.RecordError, match="no ready_us.*READY never rose"):
        model_records.transistor_startup(tmp_path)
    (folder / "post.log").write_text("t_inband_us = 3.5\nvout_peak_v = 0.86\nready_us = 6.2\n")
    assert model_records.transistor_startup(tmp_path)[2]["ready_us"] == 6.2


def test_ring_points_from_params(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("# fitted\nring_points 2\nring_volts_0 0.45\nring_mhz_0 34\nring_volts_1 1.5\nring_mhz_1 400\n")
    volts, hertz = model_records.ring_points(params)
    assert list(volts) == [0.45, 1.5] and list(hertz) == [34e6, 400e6]
    params.write_text("ring_points 2\nring_volts_0 0.45\nring_mhz_0 34\nring_volts_1 1.5\n")
    with pytest.raises(model_records.records.RecordError, match="ring_mhz_1"):
        model_records.ring_points(params)
    params.write_text("ring_points 2\nring_volts_0 0.45 V\n")
    with pytest.raises(model_records.records.RecordError, match="unreadable"):
        model_records.ring_points(params)


def test_page_keeps_corners_without_records(tmp_path):
    bench_run(tmp_path / "bench", "tt", "model.vout_error_mv = 1\n")
    (tmp_path / "records" / "tt").mkdir(parents=True)
    (tmp_path / "records" / "tt" / model_records.RECORD_FILE).write_text("{not json")
    text, page = model_records.page_text(tmp_path / "bench", tmp_path / "records", tmp_path / "startup",
                                         "make model", "abc1234")
    assert "cases failed:" in text
    assert any(miss.startswith("every model case at tt: ") for miss in page.misses)
    assert not any("cycle" in miss for miss in page.misses)
    assert "| tt | 2.0 | failed | failed |" in text
    assert any(miss.startswith("transistor start-up at tt") for miss in page.misses)
    assert text.count("| fast_hot |") >= 4


# SLOTS
def slot_wave(stop, handovers=(), slots=(), dips=(), record_s=1e-9):
    t = np.arange(0, stop, record_s)
    vout = np.full_like(t, 0.8)
    for start, end, depth in dips:
        vout[(t >= start) & (t < end)] -= depth
    active = np.zeros_like(t)
    for at in handovers:
        active = np.where(t >= at, 1.0 - active, active)
    slot = np.zeros_like(t)
    for start, end, code in slots:
        slot[(t >= start) & (t < end)] = code
    return {"time": t, "vout": vout, "active_b": active, "slot": slot, "temperature": np.full_like(t, 27.0)}


def test_handovers_known_answer():
    wave = slot_wave(12e-6, handovers=(4e-6, 9e-6), dips=[(4e-6, 9e-6, -0.01), (9e-6, 12e-6, 0.02)])
    found = model_records.measure_handovers(wave)
    assert found["step_0_mv"] == pytest.approx(10.0, abs=0.1)
    assert found["step_1_mv"] == pytest.approx(-30.0, abs=0.1)
    assert found["before_1_v"] == pytest.approx(0.81, abs=1e-4)
    assert found["at_0_us"] == pytest.approx(3.9, abs=0.002)


def test_one_handover_fails():
    with pytest.raises(measure.MeasureError, match="1 handovers"):
        model_records.measure_handovers(slot_wave(12e-6, handovers=(4e-6,)))


def slot_phases(edge):
    cycle = 1e-9 * model_records.CYCLE_NS
    return [(edge, edge + 18 * cycle, 1), (edge + 18 * cycle, edge + 50 * cycle, 3),
            (edge + 50 * cycle, edge + 66 * cycle, 2)]


def test_slotstep_known_answer():
    edge = measure.EN_TIME + 1e-9 * model_records.first_edge_after(model_records.SLOT_AT_NS)
    start = measure.EN_TIME + 1e-9 * model_records.slot_step_at("sum")
    assert start == pytest.approx(edge + 34 * 20e-9)
    # 50 mV for 0.3 us after the step: droop 50 mV, lowest centred mean 10 mV down
    wave = slot_wave(12e-6, handovers=(edge + 66 * 20e-9,), slots=slot_phases(edge),
                     dips=[(start + 0.1e-6, start + 0.4e-6, 0.05)])
    found = model_records.measure_slotstep(wave, "sum")
    assert found["droop_mv"] == pytest.approx(50.0, abs=0.1)
    assert found["mean_min_v"] == pytest.approx(0.79, abs=0.2e-3)


def test_slotstep_off_its_phase_fails():
    edge = measure.EN_TIME + 1e-9 * model_records.first_edge_after(model_records.SLOT_AT_NS)
    wave = slot_wave(12e-6, handovers=(edge + 66 * 20e-9,), slots=slot_phases(edge))
    with pytest.raises(measure.MeasureError, match="aimed at ref found slot code 3"):
        model_records.measure_slotstep(dict(wave, slot=np.where(wave["slot"] == 1, 3, wave["slot"])), "ref")
    late = slot_wave(12e-6, handovers=(edge + 70 * 20e-9,), slots=slot_phases(edge))
    with pytest.raises(measure.MeasureError, match="no handover within a cycle"):
        model_records.measure_slotstep(late, "handover")
    with pytest.raises(measure.MeasureError, match="before the slot"):
        model_records.measure_slotstep(slot_wave(12e-6), "before")


def ramp_wave(kind, drift=0.0):
    edges = model_records.ramp_handovers()
    stop = measure.EN_TIME + 1e-9 * model_records.RAMP_STOP_NS
    wave = slot_wave(stop, handovers=edges if kind == "recal" else (), record_s=5e-9)
    # VOUT rises by drift in each interval after the first
    for k, at in enumerate(edges):
        wave["vout"] = np.where(wave["time"] >= at, 0.8 + drift * k, wave["vout"])
    return wave, edges


def test_ramp_known_answer():
    wave, edges = ramp_wave("fixed", drift=2e-3)
    found = model_records.measure_ramp(wave, "fixed")
    whole = int(np.sum(edges <= wave["time"][-1])) - 1
    assert found["intervals"] == whole
    assert found["mean_0_v"] == pytest.approx(0.8, abs=1e-5)
    assert found["mean_3_v"] == pytest.approx(0.806, abs=1e-5)
    assert found["deviation_mv"] == pytest.approx(2.0 * (whole - 1), abs=0.01)
    assert found["mean_max_v"] == pytest.approx(0.8 + 2e-3 * (len(edges) - 1), abs=1e-5)
    assert found["mean_min_v"] == pytest.approx(0.8, abs=1e-5)


def test_ramp_with_wrong_handovers_fails():
    wave, _ = ramp_wave("fixed")
    with pytest.raises(measure.MeasureError, match="handovers where"):
        model_records.measure_ramp(wave, "recal")
    wave, _ = ramp_wave("recal")
    with pytest.raises(measure.MeasureError, match="held off"):
        model_records.measure_ramp(wave, "fixed")
    assert model_records.measure_ramp(wave, "recal")["deviation_mv"] == pytest.approx(0.0, abs=1e-6)


def test_slotstep_rows_judged():
    cases = {f"slotstep_2.0_{where}": {"droop_mv": 60.0, "mean_min_v": 0.78} for where in model_records.SLOT_STEPS}
    cases["slotstep_2.0_out"] = {"droop_mv": 152.0, "mean_min_v": 0.755}
    cases["slotstep_3.0_ref"] = {"error": "the step aimed at ref found slot code 3"}
    page = page_for(cases)
    text = page.slotstep()
    assert "**152**" in text and "**0.755**" in text
    assert any("droop 152 mV in SLOT_OUT, limit 150 mV" in miss for miss in page.misses)
    assert any("lowest 1.5 us mean 0.755 V in SLOT_OUT, limit 0.76 V" in miss for miss in page.misses)
    assert any("VIN 3.0 V, in SLOT_REF: the step aimed" in miss for miss in page.misses)


def test_ramp_rows_judged():
    recal = {"deviation_mv": 12.0, "mean_min_v": 0.79, "mean_max_v": 0.845, "intervals": 1.0, "mean_0_v": 0.81,
             "temperature_0_c": 30.0}
    fixed = {"deviation_mv": 90.0, "mean_min_v": 0.79, "mean_max_v": 0.9, "intervals": 1.0, "mean_0_v": 0.85,
             "temperature_0_c": 30.0}
    page = model_records.Page({"slow": corner_records(ramp_recal=recal, ramp_fixed=fixed),
                               "fast": corner_records(ramp_recal=recal, ramp_fixed={"error": "vvp stopped"})})
    text = page.ramp()
    assert "| slow | 12.0 | 0.790 to 0.845 | 90.0 | 0.790 to 0.900 | missed |" in text
    assert "| 0 | 30 | 0.810 / 0.850 | 0.810 / failed |" in text
    assert page.misses == ["temperature ramp at slow with recalibration: 1.5 us mean from 0.790 to 0.845 V, "
                           "band 0.76 to 0.84 V",
                           "temperature ramp at fast, without recalibration: vvp stopped",
                           "temperature ramp at fast with recalibration: 1.5 us mean from 0.790 to 0.845 V, "
                           "band 0.76 to 0.84 V"]


def test_handover_rows():
    found = {"at_0_us": 4.2, "before_0_v": 0.8, "after_0_v": 0.801, "step_0_mv": 1.0, "at_1_us": 9.3,
             "before_1_v": 0.801, "after_1_v": 0.799, "step_1_mv": -2.0}
    page = page_for({"handover_2.4_3": found})
    assert "| slow | 4.20 | 0.8000 | 0.8010 | 1.0 | 9.30 | 0.8010 | 0.7990 | -2.0 |" in page.handover()
    page = page_for({"handover_2.4_3": {"error": "1 handovers in the run, 2 expected"}})
    page.handover()
    assert page.misses == ["second handover at slow: 1 handovers in the run, 2 expected"]


def test_record_without_the_slot_columns_fails(tmp_path):
    record = tmp_path / "record.txt"
    names = [name for name in model_records.COLUMNS if name != "active_b"]
    record.write_text(" ".join(names) + "\n" + "\n".join(" ".join(["1e-9"] * len(names)) for _ in range(3)) + "\n")
    with pytest.raises(model_records.waveform.WaveformError, match="active_b"):
        model_records.waveform.read(record, model_records.COLUMNS)
