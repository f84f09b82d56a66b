import pytest

from vieko import records
from vieko.records import RecordError


def make_run(root, bench, name, text, log="post.log"):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


# RUN FOLDERS
@pytest.mark.parametrize("name, corner, params", [
    ("tt", "tt", {}),
    ("slow_cold_iload_0.004_vin_2.0", "slow_cold", {"iload": "0.004", "vin": "2.0"}),
    ("slow_iload_0.004_vin_2.0", "slow", {"iload": "0.004", "vin": "2.0"}),
    ("fast_hot_sample_3", "fast_hot", {"sample": "3"}),
    ("fast_vin_3.0", "fast", {"vin": "3.0"}),
    ("slow_iload_0.004_vin_dir_-1.0", "slow", {"iload": "0.004", "vin_dir": "-1.0"}),
    ("ss_1v08_m40_v0_0.8_vin_3.0", "ss_1v08_m40", {"v0": "0.8", "vin": "3.0"}),
    ("tt_cold_iload_0.003_vin_2.4", "tt_cold", {"iload": "0.003", "vin": "2.4"}),
])
def test_point_names(name, corner, params):
    assert records.split_point(name) == (corner, params)


@pytest.mark.parametrize("name", ["typical", "tt_vin", "nokit_vin_2.0", "tt_2.0", "tt_vin_2.0_dir"])
def test_unknown_point_name_fails(name):
    with pytest.raises(RecordError):
        records.split_point(name)


# FIGURES
def test_figures_from_post_and_print(tmp_path):
    post = make_run(tmp_path, "regulation", "tt_vin_2.0", "vout_mean_v = 0.8\nregulation: note: x\n")
    assert records.figures(post) == ({"vout_mean_v": 0.8}, [])
    sensor = make_run(tmp_path, "sensor", "tt", "tran3.ring_uw = 1.5e+01\nconst.lsb_mv = 6.0\n", "run.log")
    assert records.figures(sensor) == ({"ring_uw": 15.0, "lsb_mv": 6.0}, [])


def test_failure_lines_are_kept(tmp_path):
    folder = make_run(tmp_path, "startup", "tt", "t_inband_us = 3\nstartup: FAIL: READY never rose\n")
    assert records.figures(folder)[1] == ["READY never rose"]


def test_empty_log_fails(tmp_path):
    with pytest.raises(RecordError, match="no figures"):
        records.figures(make_run(tmp_path, "startup", "tt", "garbage\n"))


def test_missing_bench_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        records.runs(tmp_path, "loadstep")


# TABLES
def test_corner_table_orders_corners_and_marks_missing(tmp_path):
    make_run(tmp_path, "loadstep", "fast_vin_3.0", "droop_mv = 90\n")
    make_run(tmp_path, "loadstep", "tt_vin_3.0", "droop_mv = 80\nsettle_us = 0.5\n")
    table, misses = records.corner_table(tmp_path, "loadstep", ("droop_mv", "settle_us"))
    assert table[0] == "| figure | tt vin 3.0 | fast vin 3.0 |"
    assert table[2:] == ["| droop_mv | 80 | 90 |", "| settle_us | 0.5 | - |"]
    assert misses == []


def test_start_grid_rows_and_failures(tmp_path):
    make_run(tmp_path, "start", "ff_1v32_125_v0_0.0_vin_2.0", "ring_edges = 140\ncpu_s = 30\n")
    make_run(tmp_path, "start", "ff_1v32_125_v0_0.8_vin_2.0", "ring_edges = 143\ncpu_s = 31\n")
    make_run(tmp_path, "start", "ss_1v08_m40_v0_0.0_vin_2.0",
             "ring_edges = 0\ncpu_s = 20\nstart: FAIL: core A's ring never toggled after EN\n")
    page = records.starts_page(tmp_path, "make starts", "abc1234")
    assert "at commit abc1234" in page
    assert "| ss_1v08_m40 | 0 | - | 20 |" in page
    assert "| ff_1v32_125 | 140 | 143 | 31 |" in page
    assert page.index("ss_1v08_m40 |") < page.index("ff_1v32_125 |")
    assert "- ss_1v08_m40 VOUT 0.0 V, VIN 2.0 V: core A's ring never toggled after EN" in page


def test_start_grid_without_runs_fails(tmp_path):
    with pytest.raises(RecordError, match="no run of start"):
        records.starts_page(tmp_path, "make starts")


def test_mismatch_statistics(tmp_path):
    for index, value in enumerate((-1.0, 3.0, 1.0), 1):
        make_run(tmp_path, "sensor", f"slow_sample_{index}", f"cal_error_mv = {value}\n", "run.log")
    make_run(tmp_path, "sensor", "slow", "cal_error_mv = 9\n", "run.log")
    row = records.mismatch_page(tmp_path, "test").splitlines()[-1]
    assert row == "| slow | 3 | 1 | 2 | -1 | 3 | - | - |"


def test_mismatch_sample_without_figure_fails(tmp_path):
    make_run(tmp_path, "sensor", "tt_sample_1", "ring_mhz = 200\n", "run.log")
    with pytest.raises(RecordError, match="cal_error_mv"):
        records.mismatch_page(tmp_path, "test")


# SPLICE
def test_splice_replaces_only_the_marked_block(tmp_path):
    page = tmp_path / "sensor.md"
    page.write_text(f"# Sensor\n\n{records.BEGIN}\nold\n{records.END}\n\nafter\n")
    table = tmp_path / "table.md"
    table.write_text("| new |\n")
    records.splice(page, table)
    assert page.read_text() == f"# Sensor\n\n{records.BEGIN}\n| new |\n{records.END}\n\nafter\n"


def test_splice_without_markers_fails(tmp_path):
    page = tmp_path / "sensor.md"
    page.write_text("# Sensor\n")
    (tmp_path / "table.md").write_text("x\n")
    with pytest.raises(RecordError, match="needs one"):
        records.splice(page, tmp_path / "table.md")


def test_runs_merge_folders_and_later_ones_win(tmp_path):
    make_run(tmp_path / "signoff", "powerup", "tt_vin_3.0", "vout_max_mv = 50\n")
    make_run(tmp_path / "signoff", "powerup", "fast_vin_3.0", "vout_max_mv = 60\n")
    make_run(tmp_path / "extra", "powerup", "fast_vin_3.0", "vout_max_mv = 61\n")
    make_run(tmp_path / "extra", "powerup", "fast_vin_2.0", "vout_max_mv = 40\n")
    points = records.runs([tmp_path / "signoff", tmp_path / "extra", tmp_path / "none"], "powerup")
    found = {(corner, params["vin"]): figures["vout_max_mv"] for corner, params, figures, _ in points}
    assert found == {("tt", "3.0"): 50, ("fast", "3.0"): 61, ("fast", "2.0"): 40}


def test_a_later_run_stands_in_for_a_broken_one(tmp_path):
    make_run(tmp_path / "signoff", "startup", "fast_vin_2.0", "garbage\n")
    make_run(tmp_path / "again", "startup", "fast_vin_2.0", "t_inband_us = 4.4\n")
    points = records.runs([tmp_path / "signoff", tmp_path / "again"], "startup")
    assert [figures for _, _, figures, _ in points] == [{"t_inband_us": 4.4}]
    with pytest.raises(RecordError, match="no figures"):
        records.runs([tmp_path / "again", tmp_path / "signoff"], "startup")


def test_same_point_written_two_ways_is_one_point(tmp_path):
    make_run(tmp_path / "signoff", "linestep", "fast_iload_0.004_vin_dir_1", "mean_max_v = 0.81\n")
    make_run(tmp_path / "again", "linestep", "fast_iload_0.004_vin_dir_1.0", "mean_max_v = 0.82\n")
    points = records.runs([tmp_path / "signoff", tmp_path / "again"], "linestep")
    assert [figures["mean_max_v"] for _, _, figures, _ in points] == [0.82]


# CPU BY BENCH
def test_cpu_page_sums_benches_and_ranks_runs(tmp_path):
    for name, cpu in (("tt_vin_2.0", 100.0), ("fast_vin_3.0", 300.0)):
        folder = make_run(tmp_path, "regulation", name, f"vout_mean_v = 0.8\ncpu_s = {cpu}\n")
        (folder / "run.log").write_text("Total analysis time (seconds) = 1\n")
    make_run(tmp_path, "sensor", "tt", "const.lsb_mv = 6.0\nTotal analysis time (seconds) = 20\n"
             "Total analysis time (seconds) = 30\n", "run.log")
    make_run(tmp_path / "faults" / "slip", "stage", "tt", "CPU 7.5 s, wall 9.0 s\ncfly_nf = 0.4\n", "run.log")
    make_run(tmp_path, "drift", "slow", "vout_after_v = 0.8\ncpu_s = 40\n", "command.log")
    page = records.cpu_page(tmp_path, "make", made_at="abc1234", longest=2)
    assert "| drift | 1 | 40 | 40 | slow |" in page
    assert "| regulation | 2 | 400 | 300 | fast_vin_3.0 |" in page
    assert "| sensor | 1 | 50 | 50 | tt |" in page
    assert "| stage (faults slip) | 1 | 8 | 8 | tt |" in page
    assert page.index("| regulation |") < page.index("| sensor |") < page.index("| stage (faults slip) |")
    assert "CPU of the timed runs: 498 s." in page
    assert page.endswith("- regulation at fast_vin_3.0: 300 s\n- regulation at tt_vin_2.0: 100 s\n")


def test_cpu_page_marks_an_untimed_run(tmp_path):
    make_run(tmp_path, "flow", "tt", "setup_slack_ns = 0.4\n", "run.log")
    page = records.cpu_page(tmp_path, "make", made_at="abc1234")
    assert "| flow | 1 (1 untimed) | - | - | - |" in page
    assert "Runs: 1, of which 1 untimed." in page


def test_cpu_page_without_runs_fails(tmp_path):
    with pytest.raises(RecordError):
        records.cpu_page(tmp_path, "make")


def test_garbled_cpu_time_fails(tmp_path):
    make_run(tmp_path, "sensor", "tt", "const.lsb_mv = 6.0\nTotal analysis time (seconds) = 1.2.3\n", "run.log")
    with pytest.raises(RecordError):
        records.cpu_page(tmp_path, "make")
