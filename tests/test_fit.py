import shutil
import subprocess

import numpy as np
import pytest

from vieko import fit, model_bench, waveform
from vieko.fit import FitError

TOGGLES = np.array([100, 120, 140, 180, 260, 410]) * 1e-9


def synthetic_point(vin, vout, c_eff, tau, delay):
    point = {"vin": vin, "vout": vout, "toggles": TOGGLES, "end": 560e-9}
    point["packets"] = c_eff * fit.packet_shapes(point, [tau], delay)[0]
    return point


def synthetic_points(c_eff=0.4e-9, tau=5e-9, delay=2e-9):
    return [synthetic_point(vin, vout, c_eff, tau, delay) for vin in fit.PACKET_VIN for vout in fit.PACKET_VOUT]


# PACKETS
def test_packet_fit_recovers_its_parameters():
    result = fit.fit_packets(synthetic_points())
    assert result["c_eff"] == pytest.approx(0.4e-9, rel=1e-3)
    assert result["tau"] == pytest.approx(5e-9, abs=0.06e-9)
    assert result["delay"] == pytest.approx(2e-9, abs=0.11e-9)
    assert result["residual"] < 1e-3


def test_packet_fit_sees_twice_the_capacitance():
    result = fit.fit_packets(synthetic_points(c_eff=0.8e-9, tau=8e-9, delay=1e-9))
    assert result["c_eff"] == pytest.approx(0.8e-9, rel=1e-3)
    assert result["tau"] == pytest.approx(8e-9, abs=0.06e-9)


def test_packet_charge_follows_vin_less_twice_vout():
    point = synthetic_point(2.4, 0.8, 0.4e-9, 5e-9, 2e-9)
    assert point["packets"].sum() > 0
    assert point["packets"][-1] == pytest.approx(0.4e-9 * 0.8, rel=2e-2)
    assert synthetic_point(1.4, 0.8, 0.4e-9, 5e-9, 2e-9)["packets"].sum() < 0


def test_close_toggles_give_smaller_packets():
    shapes = fit.packet_shapes({"vin": 2.4, "vout": 0.8, "toggles": TOGGLES, "end": 2e-6}, [10e-9], 0.0)[0]
    size = shapes.sum()
    settled = 0.8 * (1 + (len(TOGGLES) - 1))
    assert size < settled
    assert size == pytest.approx(0.8 * (1 + np.sum(1 - np.exp(-np.diff(TOGGLES) / 10e-9))), rel=1e-6)


def test_packet_fit_rejects_a_parameter_on_its_grid_edge():
    with pytest.raises(FitError, match="edge"):
        fit.fit_packets(synthetic_points(tau=60e-9))


def test_packet_fit_needs_points():
    with pytest.raises(FitError):
        fit.fit_packets([])


def test_energy_fit_recovers_share_and_drive():
    points = synthetic_points()
    for point in points:
        point["vin_charge"] = 0.5 * point["packets"].sum() + len(TOGGLES) * 7e-12 * point["vin"]
        point["vdd_charge"] = len(TOGGLES) * 0.2e-12 / 1.2
    energy = fit.fit_energy(points, 1.2)
    assert energy["vin_share"] == pytest.approx(0.5, rel=1e-6)
    assert energy["drive"] == pytest.approx(7e-12, rel=1e-6)
    assert energy["vdd_energy"] == pytest.approx(0.2e-12, rel=1e-6)


def test_packet_files_missing_or_garbled_fail(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        fit.read_packets(tmp_path, 1.2)
    (tmp_path / "packet_0.txt").write_text("time phase iout ivin ivdd\n0 0 0 0 0\n1e-9 1.2 x 0 0\n")
    with pytest.raises(FitError, match="not a number"):
        fit.read_packets(tmp_path, 1.2)


def test_packet_point_counts_its_toggles():
    t = np.linspace(0, 560e-9, 5601)
    phase = np.where((t > 100e-9) & (t < 120e-9), 1.2, 0.0)
    wave = {"time": t, "phase": phase, "iout": np.zeros_like(t), "ivin": np.zeros_like(t), "ivdd": np.zeros_like(t)}
    with pytest.raises(FitError, match="2 toggles"):
        fit.packet_point(wave, 2.4, 0.8, 1.2)


# RING
RING_TEXT = "\n".join(f"ring_point {1000 * v:g} {1e8 + 4e8 * (v - 0.45):.6e} 1e-6 2e-6" for v in fit.RING_VOLTS)


def test_ring_parse_and_straight_line_residual():
    volts, hertz, ivring, ivdd = fit.parse_ring("noise\n" + RING_TEXT + "\nmore\n")
    assert volts == pytest.approx(fit.RING_VOLTS)
    assert hertz[5] == pytest.approx(1e8 + 4e8 * 0.35)
    assert fit.ring_residual(volts, hertz) == pytest.approx(0.0, abs=1.0)


def test_ring_residual_of_a_kink():
    volts = np.array([0.7, 0.8, 0.9, 1.0])
    hertz = np.array([100e6, 150e6, 180e6, 210e6])
    # left out, 0.8 V reads 140 MHz (10 MHz low) and 0.9 V reads 180 MHz
    assert fit.ring_residual(volts, hertz) == pytest.approx(10e6)
    assert fit.ring_residual(volts, hertz, 0.85, 0.95) == pytest.approx(0.0, abs=1.0)


def test_ring_missing_point_or_falling_curve_fails():
    with pytest.raises(FitError, match="9 points"):
        fit.parse_ring(RING_TEXT.split("\n", 1)[1])
    volts = np.array(fit.RING_VOLTS)
    hertz = 1e8 + 4e8 * (volts - 0.45)
    hertz[3], hertz[4] = hertz[4], hertz[3]
    with pytest.raises(FitError, match="does not rise"):
        fit.ring_residual(volts, hertz)


def temperature_text(cold_scale=1.1, hot_scale=0.9, drop=None):
    lines = [f"ring_temp_point {celsius:g} {1000 * v:g} {scale * (1e8 + 4e8 * (v - 0.45)):.6e} 1e-6 2e-6"
             for celsius, scale in ((-40, cold_scale), (125, hot_scale)) for v in fit.RING_TEMP_VOLTS]
    if drop is not None:
        del lines[drop]
    return "\n".join(lines)


def test_ring_temperatures_parse():
    curves = fit.parse_ring_temperatures(RING_TEXT + "\n" + temperature_text())
    volts, hertz, _, _ = curves["cold"]
    assert volts == pytest.approx(fit.RING_TEMP_VOLTS)
    # 1.1 and 0.9 times 1e8 + 4e8 x 0.35 at 0.8 V
    assert np.interp(0.8, volts, hertz) == pytest.approx(264e6)
    assert np.interp(0.8, *curves["hot"][:2]) == pytest.approx(216e6)


def test_ring_temperatures_missing_unmoved_or_falling_fail():
    with pytest.raises(FitError, match="at 125 C: 9 points"):
        fit.parse_ring_temperatures(temperature_text(drop=-1))
    with pytest.raises(FitError, match="did not move"):
        fit.parse_ring_temperatures(temperature_text(cold_scale=1.0, hot_scale=1.0))
    with pytest.raises(FitError, match="did not move"):
        fit.parse_ring_temperatures(temperature_text(cold_scale=0.9, hot_scale=1.1))
    with pytest.raises(FitError, match="at -40 C: 0 points"):
        fit.parse_ring_temperatures(RING_TEXT)
    text = temperature_text().replace("ring_temp_point -40 800", "ring_temp_point -40 810")
    with pytest.raises(FitError, match="points at"):
        fit.parse_ring_temperatures(text)


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n")
    assert fit.header_temperature(header) == 27.0
    header.write_text("* slow_cold\n.TEMP -40\n")
    assert fit.header_temperature(header) == -40.0
    header.write_text("* none\n.param temp=27\n")
    with pytest.raises(FitError, match="no .temp"):
        fit.header_temperature(header)
    with pytest.raises(FitError, match="cannot read"):
        fit.header_temperature(tmp_path / "absent.spice")


# OUTPUT CAPACITANCE AND QUIESCENT POWER
def test_cout_parse_and_missing_figure():
    text = "cout_decap = 1.0e-08\ncout_parallel = 4.1e-10\ncout_series = 4.2e-10\n"
    assert fit.parse_cout(text) == {"decap": 1e-8, "parallel": 4.1e-10, "series": 4.2e-10}
    with pytest.raises(FitError, match="series"):
        fit.parse_cout(text.replace("cout_series", "cout_sries"))


def test_quiescent_parse_averages_both_states():
    lines = [f"quiescent_point {vin} {state} {1e-6 * (1 + state)} 2e-9 1e-5"
             for vin in fit.QUIESCENT_VIN for state in (0, 1)]
    table = fit.parse_quiescent("\n".join(lines))
    assert table[2.4][0] == pytest.approx(1.5e-6)
    with pytest.raises(FitError, match="5 points"):
        fit.parse_quiescent("\n".join(lines[1:]))


# MODEL
def write_record(path, vout_offset=0.0):
    t = np.arange(0, 7.5e-6, 1e-9)
    enable = 1e-6
    period = 100e-9
    phase = (np.floor((t - enable) / period) % 2).astype(int) * (t >= enable)
    # sawtooth of 20 mV peak to peak about 0.8 V in each toggle period, so the mean is exact
    fraction = ((t - enable) / period) % 1.0
    vout = 0.8 + vout_offset + 0.02 * (fraction - 0.5)
    rows = ["time vout phase pwr_en ready energy_vin energy_vdd energy_quiescent energy_out"]
    rows += [f"{x:.12e} {v:.9f} {p} {int(x >= enable)} 0 {3e-3 * x:.9e} {0.5e-3 * x:.9e} {0.5e-3 * x:.9e} {2e-3 * x:.9e}"
             for x, v, p in zip(t, vout, phase)]
    path.write_text("\n".join(rows) + "\n")


def test_model_regulation_known_answer(tmp_path):
    write_record(tmp_path / "record.txt", vout_offset=-0.05)
    result = model_bench.model_regulation(waveform.read(tmp_path / "record.txt", model_bench.COLUMNS))
    assert result["vout_model_v"] == pytest.approx(0.75, abs=0.2e-3)
    assert result["pin_model_mw"] == pytest.approx(4.0, rel=1e-6)
    assert result["efficiency_model_pct"] == pytest.approx(50.0, rel=1e-6)
    assert result["ripple_model_mv"] == pytest.approx(20.0, abs=0.5)


def test_model_regulation_garbled_record_fails(tmp_path):
    write_record(tmp_path / "record.txt")
    text = (tmp_path / "record.txt").read_text().replace(" energy_out", "")
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(Exception, match="energy_out"):
        model_bench.model_regulation(waveform.read(tmp_path / "record.txt", model_bench.COLUMNS))


PARAMS = {"c_eff_nf": 0.4, "tau_ns": 4, "delay_ns": 1.5, "c_out_nf": 10.5, "vin_share": 0.5, "drive_pf": 7,
          "vdd_pj": 0.2, "vref_v": 0.8, "vdd_v": 1.2, "ring_points": 2, "ring_volts_0": 0.45, "ring_volts_1": 1.5,
          "ring_mhz_0": 30, "ring_mhz_1": 400, "ring_vring_ua_0": 1, "ring_vring_ua_1": 40, "ring_vdd_ua_0": 1,
          "ring_vdd_ua_1": 2, "quiescent_points": 1, "quiescent_vin_0": 2.0, "quiescent_uw_0": 3,
          "quiescent_vout_ua_0": 12}

READER = """`timescale 1ns/1ps
module reader;
  logic phase = 0, pwr_en = 0, sel = 1, ring_en = 0, ring;
  vieko_model model (.phase, .pwr_en, .sel, .ring_en, .ring);
  initial begin
    #1;
    $display("tau %.3f ring %.3f", model.tau_ns, model.ring_frequency(0.975) * 1e-6);
    $finish;
  end
endmodule
"""


@pytest.fixture
def reader(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    (tmp_path / "reader.sv").write_text(READER)
    binary = tmp_path / "reader.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(fit.ROOT / "model" / "vieko_model.sv"),
                    str(tmp_path / "reader.sv")], check=True)
    return binary


def run_reader(binary, path):
    return subprocess.run(["vvp", "-n", str(binary), f"+params={path}"], capture_output=True, text=True)


def test_model_reads_its_parameters(reader, tmp_path):
    fit.write_params(tmp_path / "params.txt", "tt", PARAMS)
    result = run_reader(reader, tmp_path / "params.txt")
    assert result.returncode == 0, result.stdout
    assert "tau 4.000 ring 215.000" in result.stdout


# Own curve 30 to 400 MHz from 0.45 to 1.5 V at 27 C, cold 60 to 500 MHz and hot 20 to 300 MHz
TEMPERATURE_PARAMS = {**PARAMS, "temp_c": 27, "ring_cold_c": -40, "ring_cold_points": 2, "ring_cold_volts_0": 0.45,
                      "ring_cold_volts_1": 1.5, "ring_cold_mhz_0": 60, "ring_cold_mhz_1": 500, "ring_hot_c": 125,
                      "ring_hot_points": 2, "ring_hot_volts_0": 0.45, "ring_hot_volts_1": 1.5, "ring_hot_mhz_0": 20,
                      "ring_hot_mhz_1": 300}

TEMPERATURE_READER = """`timescale 1ns/1ps
module reader;
  logic phase = 0, pwr_en = 0, sel = 1, ring_en = 0, ring;
  vieko_model model (.phase, .pwr_en, .sel, .ring_en, .ring);
  task automatic show(input real celsius);
    model.temperature = celsius;
    $display("at %.1f %.3f", celsius, model.ring_frequency(0.975) * 1e-6);
  endtask
  initial begin
    #1;
    $display("own %.3f", model.ring_frequency(0.975) * 1e-6);
    show(-40.0);
    show(-6.5);
    show(27.0);
    show(76.0);
    show(150.0);
    $finish;
  end
endmodule
"""


def test_model_interpolates_in_temperature(tmp_path):
    (tmp_path / "reader.sv").write_text(TEMPERATURE_READER)
    binary = tmp_path / "reader.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(fit.ROOT / "model" / "vieko_model.sv"),
                    str(tmp_path / "reader.sv")], check=True)
    fit.write_params(tmp_path / "params.txt", "tt", TEMPERATURE_PARAMS)
    result = run_reader(binary, tmp_path / "params.txt")
    assert result.returncode == 0, result.stdout
    # at 0.975 V, half way: own 215, cold 280, hot 160 MHz; half way to cold 247.5, to hot 187.5
    for line in ("own 215.000", "at -40.0 280.000", "at -6.5 247.500", "at 27.0 215.000", "at 76.0 187.500",
                 "at 150.0 160.000"):
        assert line in result.stdout
    fit.write_params(tmp_path / "params.txt", "tt", PARAMS)
    result = run_reader(binary, tmp_path / "params.txt")
    assert result.returncode != 0 and "one curve" in result.stdout
    fit.write_params(tmp_path / "params.txt", "tt", {k: v for k, v in TEMPERATURE_PARAMS.items()
                                                     if k != "ring_hot_mhz_1"})
    result = run_reader(binary, tmp_path / "params.txt")
    assert result.returncode != 0 and "ring_hot_mhz_1" in result.stdout


def test_model_stops_on_a_missing_name_or_file(reader, tmp_path):
    fit.write_params(tmp_path / "params.txt", "tt", {k: v for k, v in PARAMS.items() if k != "tau_ns"})
    result = run_reader(reader, tmp_path / "params.txt")
    assert result.returncode != 0 and "tau_ns" in result.stdout
    result = run_reader(reader, tmp_path / "absent.txt")
    assert result.returncode != 0 and "cannot open" in result.stdout
