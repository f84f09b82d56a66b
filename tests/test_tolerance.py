from pathlib import Path

import numpy as np
import pytest

from vieko import tolerance, waveform
from vieko.tolerance import ToleranceError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
VIN = 3.0
TOGGLES = np.array([100, 120, 140, 180, 220, 300, 380, 530, 680]) * 1e-9
PACKET = 200e-12                # C into VOUT per toggle
VIN_CHARGE = 300e-12            # C from VIN per toggle
VDD_CHARGE = 2e-12              # C from VDD per toggle
STATIC = 1e-3                   # A on every rail before and after the toggles


# Every toggle moves its charges in a pulse of 1 ns rise and fall on top of a static current
def stage_wave(step=0.02e-9, packet=PACKET):
    t = np.arange(0.0, 830e-9 + 0.5 * step, step)
    phase = VDD * (np.searchsorted(TOGGLES, t) % 2)
    pulses = sum(np.clip(t - toggle, 0, None) * np.exp(-np.clip(t - toggle, 0, None) / 1e-9) / 1e-18
                 for toggle in TOGGLES)
    cn = -0.1 * np.exp(-((t - 300e-9) / 1e-9) ** 2)
    cp = 1.6 + 0.05 * np.exp(-((t - 220e-9) / 1e-9) ** 2)
    return {"time": t, "phase": phase, "vin": np.full_like(t, VIN), "vdd": np.full_like(t, VDD),
            "cp": cp, "cn": cn, "iout": STATIC + packet * pulses, "ivin": STATIC + VIN_CHARGE * pulses,
            "ivdd": STATIC + VDD_CHARGE * pulses}


def ring_wave(hertz, stop=1.75e-6, start=20e-9, step=0.01e-9):
    t = np.arange(0.0, stop + 0.5 * step, step)
    square = VDD * (np.floor(2 * hertz * np.clip(t - start, 0, None)) % 2)
    return {"time": t, "ring_count": square, "vring": np.full_like(t, 0.8), "vdd": np.full_like(t, VDD)}


# POWER STAGE
def test_stage_figures_take_the_static_current_out():
    found = tolerance.stage_figures(stage_wave(), VIN, VDD)
    assert found["packets"] == pytest.approx(np.full(9, PACKET), rel=5e-3)
    assert found["q"] == pytest.approx(PACKET, rel=5e-3)
    assert found["evin"] == pytest.approx(VIN * VIN_CHARGE, rel=5e-3)
    assert found["evdd"] == pytest.approx(VDD * VDD_CHARGE, rel=5e-3)
    assert found["cn"] == pytest.approx(-0.1, abs=1e-3)
    assert found["hv"] == pytest.approx(VIN + 0.1, abs=1e-3)


def test_twice_the_packet_reads_twice_the_charge():
    found = tolerance.stage_figures(stage_wave(packet=2 * PACKET), VIN, VDD)
    assert found["q"] == pytest.approx(2 * PACKET, rel=5e-3)


def test_a_packet_out_of_vout_fails():
    with pytest.raises(ToleranceError, match="not all positive"):
        tolerance.stage_figures(stage_wave(packet=-PACKET), VIN, VDD)


def test_a_missing_toggle_fails():
    wave = stage_wave()
    wave["phase"] = np.where(wave["time"] > 600e-9, 0.0, wave["phase"])
    with pytest.raises(ToleranceError, match="toggles"):
        tolerance.stage_figures(wave, VIN, VDD)


def test_stage_differences_keep_their_sign():
    reference = tolerance.stage_figures(stage_wave(), VIN, VDD)
    found = tolerance.stage_figures(stage_wave(packet=1.01 * PACKET), VIN, VDD)
    differences = tolerance.stage_differences(found, reference)
    assert differences["q_diff_pc"] == pytest.approx(2.0, rel=1e-2)
    assert differences["qtoggle_diff_pc"] == pytest.approx(2.0, rel=1e-2)
    assert differences["cn_diff_mv"] == pytest.approx(0.0, abs=1e-9)


# SENSOR CORE
def test_core_counts_both_edges_per_window():
    found = tolerance.core_figures(ring_wave(150e6), VDD)
    assert found["rate"] == pytest.approx(48.0, abs=1e-3)
    assert found["count"] == pytest.approx(48.0, abs=0.5)
    assert tolerance.core_figures(ring_wave(300e6), VDD)["rate"] == pytest.approx(96.0, abs=1e-3)


def test_a_ring_that_stops_fails():
    wave = ring_wave(150e6)
    wave["ring_count"] = np.where(wave["time"] > 0.9e-6, 0.0, wave["ring_count"])
    with pytest.raises(ToleranceError):
        tolerance.core_figures(wave, VDD)


def test_a_record_shorter_than_the_windows_fails():
    with pytest.raises(ToleranceError, match="outside the record"):
        tolerance.core_figures(ring_wave(150e6, stop=1.5e-6), VDD)


def test_count_converts_to_volts_with_the_local_slope():
    volts = np.array([0.78, 0.80, 0.82, 0.84])
    slope = tolerance.count_slope(volts, 50 + 100 * (volts - 0.78))
    assert slope == pytest.approx(np.full(4, 100.0))
    reference = {"count": 52.0, "rate": 52.0}
    differences = tolerance.core_differences({"count": 52.5, "rate": 51.9}, reference, 100.0)
    assert differences["rate_diff_mv"] == pytest.approx(-1.0)
    assert differences["count_diff"] == pytest.approx(0.5)
    with pytest.raises(ToleranceError, match="does not rise"):
        tolerance.count_slope(volts, 50 - 100 * (volts - 0.78))


# RUN LOG
LOG = """Override trtol to 7 for xspice 'A' devices
Transient timepoints = 1673
Total analysis time (seconds) = 2.34539
"""


def test_run_cost_reads_the_log():
    assert tolerance.run_cost(LOG, 7) == {"cpu_s": pytest.approx(2.34539), "points": 1673}


def test_a_setting_that_did_not_reach_the_run_fails():
    with pytest.raises(ToleranceError, match="3 expected"):
        tolerance.run_cost(LOG, 3)
    with pytest.raises(ToleranceError, match="override"):
        tolerance.run_cost(LOG.replace("Override", "Reducing"), 7)
    with pytest.raises(ToleranceError, match="one each"):
        tolerance.run_cost(LOG.splitlines()[0], 7)


# WAVEFORMS
def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read(tmp_path / "wave.txt", tolerance.STAGE_COLUMNS)
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / "non_numeric.txt", tolerance.CORE_COLUMNS)
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / "missing_vout.txt", tolerance.STAGE_COLUMNS)


# PAGE
def figures_of(core_raw=-1.0, packet=0.1, cn=0.2, hv=0.3):
    found = {"core_rate_t3_diff_mv": core_raw, "core_cal_t3_diff_mv": 0.5, "stage_qtoggle_t3_diff_pc": packet,
             "stage_cn_t3_diff_mv": cn, "stage_hv_t3_diff_mv": hv}
    for label in ("vin2", "vin3"):
        for name in ("ref", "t3"):
            found[f"stage_q_{label}_{name}_pc"] = 150.0
            found[f"stage_evin_{label}_{name}_pj"] = 200.0
            found[f"stage_evdd_{label}_{name}_pj"] = 0.2
    return found


def test_effects_take_each_row_in_its_own_unit():
    found = figures_of()
    found["stage_q_vin2_t3_pc"] = 151.5
    shifts = tolerance.effects(found, "t3")
    assert shifts["core_raw"] == pytest.approx(1.0)
    assert shifts["core_cal"] == pytest.approx(0.5)
    assert shifts["packet"] == pytest.approx(0.1e-12 / 10.4e-9 * 1e3)
    assert shifts["efficiency"] == pytest.approx(tolerance.EFFICIENCY_WORST * 0.01)
    assert shifts["light_load"] == pytest.approx(0.0)


def test_a_bench_is_within_only_below_a_tenth_of_every_margin():
    assert tolerance.allowed(tolerance.effects(figures_of(), "t3"), ("vout_mean", "ripple"))
    assert not tolerance.allowed(tolerance.effects(figures_of(core_raw=-3.4), "t3"), ("vout_mean",))
    assert not tolerance.allowed(tolerance.effects(figures_of(hv=-12.5), "t3"), ("vout_mean",))


def test_a_missing_figure_is_never_within():
    found = figures_of()
    del found["core_rate_t3_diff_mv"]
    assert not tolerance.allowed(tolerance.effects(found, "t3"), ("vout_mean",))


# CLOSED-LOOP SPREAD
DECK = """* regulation
.param ten=0.1u
.control
save vout vin
tran 0.25n $&tstop 0 1n
rusage time
.endc
"""


def test_spread_deck_sets_the_tolerance_and_the_enable_time():
    text = tolerance.spread_deck(DECK, 7, 103)
    assert ".param ten=103n" in text and ".param ten=0.1u" not in text
    lines = text.splitlines()
    assert lines[lines.index("tran 0.25n $&tstop 0 1n") - 1] == "set xtrtol=7"
    assert "save vout vin en" in lines
    assert any(line.startswith("meas tran en_rise when v(en)") for line in lines)


def test_a_deck_without_its_enable_time_fails():
    with pytest.raises(ToleranceError, match="one expected"):
        tolerance.spread_deck(DECK.replace(".param ten=0.1u\n", ""), 7, 103)
