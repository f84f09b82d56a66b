import os
import shutil
import subprocess
from pathlib import Path

import pytest

from vieko import logic_power
from vieko.logic_power import LogicPowerError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def logic_vcd(tmp_path_factory):
    work = tmp_path_factory.mktemp("logic")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH, so the test VCD cannot be made")
    subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", str(CASES / "logic_power_tb.sv"),
                    str(ROOT / "rtl" / "vieko_ctrl.sv")], cwd=work, check=True)
    subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, check=True, capture_output=True)
    return work / "logic.vcd"


# WINDOW
def test_window_keeps_state_and_shifts_time(tmp_path):
    vcd = logic_power.Vcd(CASES / "window.vcd")
    assert vcd.tick == pytest.approx(1e-9)
    assert vcd.scope_of("ctrl") == "top/ctrl"
    vcd.write_window(tmp_path / "out.vcd", 15e-9, 40e-9)
    body = (tmp_path / "out.vcd").read_text().split("$enddefinitions $end")[1].split()
    assert body == ["#0", "$dumpvars", "1!", '0"', "0#", "b0000", "$", "$end",
                    "#5", "0!", '1"', "#10", "b0001", "$", "#15", "1!", "#25", "0!", "b0010", "$"]


def test_change_at_window_start_is_initial_state(tmp_path):
    vcd = logic_power.Vcd(CASES / "window.vcd")
    vcd.write_window(tmp_path / "out.vcd", 20e-9, 30e-9)
    body = (tmp_path / "out.vcd").read_text().split("$enddefinitions $end")[1].split()
    assert body == ["#0", "$dumpvars", "0!", '1"', "0#", "b0000", "$", "$end",
                    "#5", "b0001", "$", "#10", "1!"]


def test_window_ends_with_a_time_stamp(tmp_path):
    vcd = logic_power.Vcd(CASES / "window.vcd")
    vcd.write_window(tmp_path / "out.vcd", 0.0, 45e-9)
    body = (tmp_path / "out.vcd").read_text().split("$enddefinitions $end")[1].split()
    assert body[-3:] == ["b0010", "$", "#45"]


@pytest.mark.parametrize("t0, t1", [(15e-9, 80e-9), (30e-9, 30e-9), (40e-9, 20e-9)])
def test_window_outside_the_record_fails(tmp_path, t0, t1):
    vcd = logic_power.Vcd(CASES / "window.vcd")
    with pytest.raises(LogicPowerError):
        vcd.write_window(tmp_path / "out.vcd", t0, t1)


def test_scope_must_exist():
    with pytest.raises(LogicPowerError, match="scope"):
        logic_power.Vcd(CASES / "window.vcd").scope_of("dut")


# GARBLED INPUT
@pytest.mark.parametrize("old, new, reason", [
    ("$enddefinitions $end\n", "", "enddefinitions"),
    ("$timescale 1ns $end\n", "", "timescale"),
    ("#30\n1!", "#30\nq!", "cannot read"),
    ("#30\n1!", "#30\n1%", "undeclared"),
    ("#40\n", "#15\n", "back"),
    ("b0001 $", "b0201 $", "vector"),
    ("$upscope $end\n$upscope $end\n", "$upscope $end\n", "never closed"),
    ('$var wire 1 " en $end', '$var wire " en $end', "garbled"),
])
def test_garbled_vcd_fails(tmp_path, old, new, reason):
    text = (CASES / "window.vcd").read_text()
    assert old in text
    (tmp_path / "bad.vcd").write_text(text.replace(old, new, 1))
    with pytest.raises(LogicPowerError, match=reason):
        logic_power.Vcd(tmp_path / "bad.vcd")


def test_garbled_vcd_file_fails():
    with pytest.raises(LogicPowerError):
        logic_power.estimate_mw(CASES / "garbled.vcd", 0.0, 1e-6, "tt")


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(LogicPowerError, match="missing"):
        logic_power.estimate_mw(tmp_path / "logic.vcd", 0.0, 1e-6, "tt")


# REPORT
REPORT = """\
port bits 3 24
Annotated 27 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           5.945823e-04 3.076064e-06 7.371379e-08 5.977320e-04  97.7%
------------------------------------------------------------------------
Total                6.002789e-04 1.122836e-05 1.849191e-07 6.116922e-04 100.0%
"""


def test_report_total_in_milliwatts():
    assert logic_power.report_mw(REPORT) == pytest.approx(0.6116922, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ("Total                6.00", "Totl                 6.00"),
    ("Annotated 27", "Annotated 3"),
    ("port bits 3 24\n", ""),
    ("6.116922e-04 100.0%", "nan 100.0%"),
    ("port bits 3 24\n", "port bits 3 24\nWarning: power.tcl line 6, clock clk pin clk has no vcd transitions (1453).\n"),
    ("port bits 3 24\n", "port bits 3 24\nError: power.tcl, 6 cannot open 'window.vcd'.\n"),
])
def test_unreadable_report_fails(old, new):
    assert old in REPORT
    with pytest.raises(LogicPowerError):
        logic_power.report_mw(REPORT.replace(old, new))


# ESTIMATE
def test_estimate_is_sane(logic_vcd):
    running = logic_power.estimate_mw(logic_vcd, 5e-6, 8e-6, "tt")
    assert 0.01 < running < 1.0
    assert logic_power.estimate_mw(logic_vcd, 5e-6, 8e-6, "tt") == running

    # held in reset, the ring is stopped and only the clock tree and flip-flops switch
    assert logic_power.estimate_mw(logic_vcd, 0.0, 90e-9, "tt") < 0.9 * running


def test_missing_liberty_fails(logic_vcd, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(LogicPowerError, match="nokit"):
        logic_power.estimate_mw(logic_vcd, 5e-6, 8e-6, "tt")


def test_missing_sta_fails(logic_vcd, monkeypatch):
    monkeypatch.setattr(logic_power.shutil, "which", lambda name: None)
    with pytest.raises(LogicPowerError, match="PATH"):
        logic_power.estimate_mw(logic_vcd, 5e-6, 8e-6, "tt")


# CORNERS
@pytest.mark.parametrize("process, name", [
    ("ss", "slow_1p08V_125C"), ("tt", "typ_1p20V_25C"), ("ff", "fast_1p32V_m40C")])
def test_liberty_follows_the_process(process, name):
    assert name in logic_power.liberty(process).name


def test_unknown_process_fails():
    with pytest.raises(LogicPowerError, match="sf"):
        logic_power.liberty("sf")


def test_estimate_follows_the_liberty(logic_vcd):
    slow = logic_power.estimate_mw(logic_vcd, 5e-6, 8e-6, "ss")
    fast = logic_power.estimate_mw(logic_vcd, 5e-6, 8e-6, "ff")
    assert fast > 1.1 * slow


@pytest.mark.parametrize("process, vdd, temp, words", [
    ("tt", 1.2, 27, None),
    ("ff", 1.32, 125, ["125 C"]),
    ("ss", 1.08, -40, ["-40 C"]),
    ("ss", 1.2, 125, ["VDD 1.2 V"]),
])
def test_conditions_left_out(process, vdd, temp, words):
    left = logic_power.conditions_left_out(process, vdd, temp)
    if words is None:
        assert left is None
    else:
        assert all(word in left for word in words)


# NETLIST
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LogicPowerError, match="missing"):
        logic_power.netlist(tmp_path / "netlist.v")


def test_netlist_older_than_rtl_fails(tmp_path):
    stale = tmp_path / "netlist.v"
    stale.write_text("module vieko_ctrl();\nendmodule\n")
    rtl = logic_power.RTL.stat().st_mtime
    os.utime(stale, (rtl - 10, rtl - 10))
    with pytest.raises(LogicPowerError, match="older"):
        logic_power.netlist(stale)


# ACTIVITY
def test_activity_known_answer():
    vcd = logic_power.Vcd(CASES / "window.vcd")
    assert vcd.activity("top/ctrl", "clk", 0.0, 40e-9) == pytest.approx((1e8, 0.5))
    assert vcd.activity("top/ctrl", "en", 10e-9, 50e-9) == pytest.approx((2.5e7, 0.75))
    assert vcd.activity("top/ctrl", "ring", 0.0, 50e-9) == pytest.approx((0.0, 0.0))


@pytest.mark.parametrize("scope, name", [("top/ctrl", "gate"), ("top/dut", "clk"), ("top/ctrl", "count")])
def test_activity_of_a_missing_or_vector_signal_fails(scope, name):
    with pytest.raises(LogicPowerError):
        logic_power.Vcd(CASES / "window.vcd").activity(scope, name, 0.0, 40e-9)


def test_gate_enable_missing_from_the_vcd_fails():
    gates = [("gate_a.gate", "gate_a", "clk_a")]
    with pytest.raises(LogicPowerError, match="gate_a"):
        logic_power.gate_activities(logic_power.Vcd(CASES / "window.vcd"), "top/ctrl", gates, 0.0, 40e-9)


# CLOCK TREES
@pytest.mark.parametrize("sinks, buffers", [(0, 0), (1, 1), (8, 1), (9, 3), (64, 9), (148, 23)])
def test_tree_buffers_known_answer(sinks, buffers):
    assert logic_power.tree_buffers(sinks) == buffers


def test_clock_sinks_follow_gates_and_inverters():
    cells = logic_power.instances((CASES / "clock_netlist.v").read_text())
    gates = logic_power.clock_gates(cells)
    assert gates == [("gate_a.gate", "gate_a", "clk_a")]
    sinks = logic_power.clock_sinks(cells, gates)
    assert sinks["clk"] == (2, ["sg13g2_lgcp_1/CLK", "sg13g2_dfrbpq_1/CLK"])
    assert sinks["clk_a"] == (2, [])
    assert sinks["ring"] == (2, ["sg13g2_inv_1/A", "sg13g2_dfrbpq_1/CLK"])
    assert sinks["ring_b"] == (0, [])


def test_gated_tree_switches_at_its_enable_duty():
    # The same 16 sinks behind a gate open a quarter of the time cost a quarter of the tree
    sinks = {"clk": (0, []), "clk_a": (16, [])}
    full = logic_power.clock_tree_mw(TREE_REPORT, sinks, {"clk": 1e8, "clk_a": 1e8}, 1.2)[0]
    quarter = logic_power.clock_tree_mw(TREE_REPORT, sinks, {"clk": 1e8, "clk_a": 0.25e8}, 1.2)[0]
    assert quarter == pytest.approx(0.25 * full, rel=1e-9)
    assert full > 0


def test_clock_gate_without_its_pins_fails():
    with pytest.raises(LogicPowerError, match="gate_a"):
        logic_power.clock_gates([("sg13g2_lgcp_1", "gate_a.gate", {"CLK": "clk", "GATE": "d"})])


TREE_REPORT = """\
probe begin
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 1.000000e-06 3.600000e-06 1.000000e-10 4.600100e-06 tree_probe
probe end
pin capacitance sg13g2_buf_1/A 0.002
pin capacitance sg13g2_dfrbpq_1/CLK 0.003
"""


def test_clock_tree_known_answer():
    # 16 CLK sinks, 10 of them on the port: 3 buffers of 10 fJ a transition at 1e8 transitions a
    # second, and (30 fF of pins + 16 sinks of wire + 6 fF of buffer inputs) at 1.2 V
    sinks = {"clk": (16, ["sg13g2_dfrbpq_1/CLK"] * 10), "ring": (0, []), "ring_b": (0, [])}
    densities = {"clk": 1e8, "ring": 0.0, "ring_b": 0.0}
    tree, probe, buffers = logic_power.clock_tree_mw(TREE_REPORT, sinks, densities, 1.2)
    switched = 30e-15 + 16 * logic_power.TREE_WIRE_PF_PER_SINK * 1e-12 + 6e-15
    assert buffers == 3
    assert tree == pytest.approx(1e3 * 1e8 * (3 * 10e-15 + 0.72 * switched), rel=1e-6)
    assert probe == pytest.approx(4.6001e-3)


@pytest.mark.parametrize("old, new", [
    ("tree_probe\n", "other\n"),
    ("pin capacitance sg13g2_dfrbpq_1/CLK 0.003\n", ""),
    ("probe end\n", ""),
    ("sg13g2_buf_1/A 0.002", "sg13g2_buf_1/A 0.0"),
])
def test_garbled_tree_report_fails(old, new):
    sinks = {"clk": (16, ["sg13g2_dfrbpq_1/CLK"] * 10)}
    with pytest.raises(LogicPowerError):
        logic_power.clock_tree_mw(TREE_REPORT.replace(old, new), sinks, {"clk": 1e8}, 1.2)


def test_estimate_adds_the_clock_trees(logic_vcd, capsys):
    logic, tree, buffers = logic_power.estimate(logic_vcd, 5e-6, 8e-6, "tt")
    assert 0.02 < tree < 0.5 and buffers > 20
    assert logic_power.estimate_mw(logic_vcd, 5e-6, 8e-6, "tt") == pytest.approx(logic + tree)
    assert "estimate of the clock trees" in capsys.readouterr().err


def test_gated_core_follows_its_enable(logic_vcd):
    # the synthetic run's first slot runs both cores from 3.09 to 4.41 us, and core B alone after
    both, _, _ = logic_power.estimate(logic_vcd, 3.2e-6, 4.2e-6, "tt")
    one, _, _ = logic_power.estimate(logic_vcd, 5e-6, 8e-6, "tt")
    assert one < both - 0.1
