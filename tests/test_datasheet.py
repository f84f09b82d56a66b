import pytest

from vieko import datasheet
from vieko.datasheet import DatasheetError

EFFICIENCY = {"name": "efficiency", "figure": "regulation.efficiency_pct", "min": 55, "unit": "%"}
RIPPLE = {"name": "ripple", "figure": "regulation.ripple_mv", "max": 80, "unit": "mV"}
MEAN = {"name": "vout_mean", "figure": "regulation.vout_mean_v", "min": 0.76, "max": 0.84, "unit": "V"}


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


# WORST POINT
@pytest.mark.parametrize("points", [[("tt", 60.7), ("fast_hot", 57.3)], [("fast_hot", 57.3), ("tt", 60.7)]])
def test_worst_of_a_lower_limit_is_the_least(points):
    assert datasheet.worst(EFFICIENCY, points) == ("fast_hot", 57.3)


@pytest.mark.parametrize("points", [[("slow", 70.6), ("tt", 18.2)], [("tt", 18.2), ("slow", 70.6)]])
def test_worst_of_an_upper_limit_is_the_greatest(points):
    assert datasheet.worst(RIPPLE, points) == ("slow", 70.6)


@pytest.mark.parametrize("points", [[("a", 0.790), ("b", 0.835)], [("b", 0.835), ("a", 0.790)]])
def test_worst_of_a_band_is_nearest_an_edge(points):
    assert datasheet.worst(MEAN, points) == ("b", 0.835)


def test_margin_is_negative_when_missed():
    assert datasheet.margin(EFFICIENCY, 54.0) == pytest.approx(-1.0)
    assert datasheet.margin(RIPPLE, 70.0) == pytest.approx(10.0)
    assert datasheet.margin(MEAN, 0.79) == pytest.approx(0.03)


def test_a_row_without_limit_fails():
    with pytest.raises(DatasheetError):
        datasheet.margin({"name": "x", "figure": "b.x"}, 1.0)


# VALUES
def test_values_are_read(tmp_path):
    path = write(tmp_path, "# record\nrow,where,value,unit,netlist\nripple,tt vin=3.0,59.3,mV,schematic\n")
    assert datasheet.read_values(path) == [("ripple", "tt vin=3.0", 59.3, "mV")]


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "absent.csv")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit\nripple,tt,5x9,mV\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_table_without_header_fails(tmp_path):
    path = write(tmp_path, "ripple,tt,59.3,mV\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_empty_table_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


# TABLE
def test_missed_and_unmeasured_rows_are_listed():
    specs = {"efficiency": EFFICIENCY, "ripple": RIPPLE}
    values = [("efficiency", "fast_hot", 54.7, "%"), ("efficiency", "tt", 60.7, "%")]
    lines, unmet = datasheet.row_table(specs, values, {"ripple": "not built"})
    assert any("| efficiency |" in line and "| missed |" in line and "54.7" in line for line in lines)
    assert any("| ripple |" in line and "| pending |" in line for line in lines)
    assert [name for name, _, _ in unmet] == ["efficiency", "ripple"]


def test_record_needs_a_verdict(tmp_path):
    (tmp_path / "spec").mkdir()
    write(tmp_path / "spec", "row,where,value,unit\nripple,tt,59.3,mV\n")
    with pytest.raises(DatasheetError):
        datasheet.record(tmp_path, "abc1234")
    (tmp_path / "report.json").write_text('{"verdict": "PASS"}')
    assert "verdict SIGNOFF PASS" in datasheet.record(tmp_path, "abc1234").splitlines()[0]


# SHUTDOWN CURRENT
def powerup_run(tmp_path, folders):
    for name, text in folders.items():
        folder = tmp_path / "spec" / "powerup" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path


def test_shutdown_figures_are_recorded_with_their_point(tmp_path):
    run = powerup_run(tmp_path, {"fast_vin_3.0": "shutdown_vin_ua = 3.1\nshutdown_vdd_ua = 0.2\n"})
    assert datasheet.printed(run) == ["shutdown_vin_ua,fast vin=3.0,3.1,uA,schematic",
                                      "shutdown_vdd_ua,fast vin=3.0,0.2,uA,schematic"]


@pytest.mark.parametrize("order", [("fast_vin_3.0", "tt_vin_3.0"), ("tt_vin_3.0", "fast_vin_3.0")])
def test_shutdown_text_takes_the_highest(tmp_path, order):
    logs = {"fast_vin_3.0": "shutdown_vin_ua = 7.5\n", "tt_vin_3.0": "shutdown_vin_ua = 3.6\n"}
    run = powerup_run(tmp_path, {name: logs[name] for name in order})
    values = write(tmp_path, "row,where,value,unit\n" + "\n".join(datasheet.printed(run)) + "\n")
    text = datasheet.shutdown_text([values])
    assert "7.5 uA from VIN (fast vin=3.0)" in text


def test_missing_powerup_log_fails(tmp_path):
    (tmp_path / "spec" / "powerup" / "tt_vin_3.0").mkdir(parents=True)
    with pytest.raises(DatasheetError):
        datasheet.printed(tmp_path)


# RECALIBRATION
def test_drift_figures_come_from_the_command_log(tmp_path):
    folder = tmp_path / "spec" / "drift" / "fast"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("code_q = 320\ncount_cold = 79.9\ncount_hot = 63.5\nvout_held_v = 0.9637\n")
    assert datasheet.printed(tmp_path) == ["vout_held_v,fast,0.9637,V,schematic",
                                           "count_cold,fast,79.9,,schematic", "count_hot,fast,63.5,,schematic"]


def test_recalibration_text_gives_the_drift_with_and_without(tmp_path):
    values = write(tmp_path, "row,where,value,unit\nvout_held_v,fast,0.9637,V\nvout_held_v,slow,0.8448,V\n"
                             "drift_after,fast,0.7992,V\nhandover_step,tt iload=0.003 vin=2.4,0.986,mV\n")
    text = datasheet.recalibration_text([values])
    assert "at 125 C at 0.9637 V (fast) and 0.8448 V (slow)" in text
    assert "after the first handover is 0.7992 V (fast)" in text
    assert "by 0.986 mV (tt iload=0.003 vin=2.4)" in text


def test_recalibration_text_without_figures_says_so(tmp_path):
    values = write(tmp_path, "row,where,value,unit\nripple,tt,30,mV\n")
    assert "recorded no drift or handover figure" in datasheet.recalibration_text([values])
