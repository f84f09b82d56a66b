from pathlib import Path

import numpy as np
import pytest

from vieko import drift_bench, measure, waveform
from vieko.drift_bench import DriftError

CASES = Path(__file__).parent / "cases"
VDD = 1.32
ENABLE = 1.47e-6
HANDOVER = 2.81e-6


# Rails of the logic as steep ramps, VOUT held high before the handover and low after it
def synthetic_wave(before=0.96, after=0.80, stop=5.2e-6, handover=HANDOVER, step=1e-9):
    t = np.arange(0.0, stop + 0.5 * step, step)
    pwr_en = VDD * np.clip((t - ENABLE) / 0.1e-9, 0, 1)
    ring_en = VDD * np.clip((t - 0.15e-6) / 0.1e-9, 0, 1) * np.clip((handover - t) / 0.1e-9, 0, 1)
    ripple = 0.02 * np.sin(2 * np.pi * t / 40e-9)
    vout = np.where(t < handover + 0.3e-6, before, after) + ripple
    return {"time": t, "vout": vout, "pwr_en": pwr_en, "ring_en": ring_en}


# CONVERTER
def test_means_before_and_after_the_handover():
    found = drift_bench.measure_drift(synthetic_wave(), VDD)
    assert found["handover_us"] == pytest.approx(1e6 * HANDOVER, abs=1e-3)
    assert found["vout_before_v"] == pytest.approx(0.96, abs=1e-3)
    assert found["vout_after_v"] == pytest.approx(0.80, abs=1e-3)
    assert found["vout_max_v"] == pytest.approx(0.98, abs=1e-4)


def test_a_rising_level_after_the_handover_reads_higher():
    found = drift_bench.measure_drift(synthetic_wave(before=0.72, after=0.84), VDD)
    assert found["vout_before_v"] == pytest.approx(0.72, abs=1e-3)
    assert found["vout_after_v"] == pytest.approx(0.84, abs=1e-3)


def test_ring_enable_before_pwr_en_is_no_handover():
    wave = synthetic_wave()
    wave["ring_en"] = VDD * np.clip((wave["time"] - 0.15e-6) / 0.1e-9, 0, 1) \
        * np.clip((1.0e-6 - wave["time"]) / 0.1e-9, 0, 1)
    with pytest.raises(DriftError, match="no handover"):
        drift_bench.measure_drift(wave, VDD)


def test_a_run_too_short_after_the_handover_fails():
    with pytest.raises(DriftError, match="after the handover"):
        drift_bench.measure_drift(synthetic_wave(stop=4.5e-6), VDD)


def test_no_pwr_en_fails():
    wave = synthetic_wave()
    wave["pwr_en"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        drift_bench.measure_drift(wave, VDD)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read(tmp_path / "wave.txt", ("time", "vout", "pwr_en", "ring_en"))
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / "non_numeric.txt", ("time", "vout", "pwr_en", "ring_en"))
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / "missing_vout.txt", ("time", "vout"))


# SENSOR CORE
CORE_LOG = """Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
core_point vref 63.5
core_point 780 61.0
core_point 820 67.0
core_point 860 73.0
core_point 900 79.0
core_point 940 85.0
"""


def test_core_log_gives_counts_and_points():
    count, volts, counts = drift_bench.parse_core(CORE_LOG, True)
    assert count == 63.5
    assert volts == pytest.approx([0.78, 0.82, 0.86, 0.90, 0.94])
    assert counts[-1] == 85.0


def test_core_log_without_its_vref_count_fails():
    with pytest.raises(DriftError, match="VREF"):
        drift_bench.parse_core(CORE_LOG.replace("core_point vref 63.5\n", ""), True)
    with pytest.raises(DriftError, match="VREF"):
        drift_bench.parse_core("core_point vref nan\n", False)
    with pytest.raises(DriftError):
        drift_bench.parse_core("core_point vref -2\n", False)


def test_cold_run_holds_no_sweep():
    assert drift_bench.parse_core("core_point vref 79.9\n", False)[0] == 79.9
    with pytest.raises(DriftError, match="without the sweep"):
        drift_bench.parse_core(CORE_LOG, False)


def test_code_is_the_nearest_quarter_count():
    assert drift_bench.stored_code(79.94) == 320
    assert drift_bench.stored_code(79.86) == 319
    with pytest.raises(DriftError, match="outside"):
        drift_bench.stored_code(25.0)
    with pytest.raises(DriftError, match="outside"):
        drift_bench.stored_code(101.0)


def test_held_level_interpolates_the_hot_sweep():
    _, volts, counts = drift_bench.parse_core(CORE_LOG, True)
    assert drift_bench.held_level(volts, counts, 320) == pytest.approx(0.9066667, abs=1e-6)
    assert drift_bench.held_level(volts, counts, 4 * 67) == pytest.approx(0.82, abs=1e-9)


def test_held_level_needs_a_bracket_and_a_rising_count():
    _, volts, counts = drift_bench.parse_core(CORE_LOG, True)
    with pytest.raises(DriftError, match="outside"):
        drift_bench.held_level(volts, counts, 360)
    with pytest.raises(DriftError, match="does not rise"):
        drift_bench.held_level(volts, counts[::-1], 300)


def test_analysis_temperature_is_checked():
    drift_bench.check_temperature(CORE_LOG, 125.0)
    with pytest.raises(DriftError, match="-40 C expected"):
        drift_bench.check_temperature(CORE_LOG, -40.0)
    with pytest.raises(DriftError, match="no analysis temperature"):
        drift_bench.check_temperature("core_point vref 63.5\n", 125.0)


# DECKS
def test_converter_deck_carries_code_temperature_and_precharge():
    text = drift_bench.converter_deck("header.spice", "cells.spice", 320, 0.9612)
    assert text.count("vieko_logic d_cosim") == 1
    assert '"+threshold_a=320" "+skip_reference" "+slot_in=0"' in text
    control = text.index("\n.control\n")
    assert text.rindex(".temp 125") < control
    assert text.rindex(".ic v(vout)=0.961200") < control
    assert text.index(".include header.spice") < text.index(".temp 125")


def test_core_deck_sets_its_own_temperature_last():
    text = drift_bench.core_deck("header.spice", "cells.spice", -40.0, False)
    control = text.index("\n.control\n")
    assert text.rindex(".param sweep=0") > text.index(".param vout_mv=800 selref=1 sweep=1")
    assert text.rindex(".temp -40") < control
