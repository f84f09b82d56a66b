import numpy as np
import pytest

from vieko import measure
from vieko.measure import MeasureError


def uneven_time(stop, step, start=0.0, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.2, 1.8, int(2 * (stop - start) / step) + 10)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


# VOUT jumps up by one packet at each toggle and discharges linearly until the next
def sawtooth(t, period, low, high, start=0.0):
    phase = np.mod(t - start, period) / period
    return high - (high - low) * phase


# AVERAGES
def test_mean_is_time_weighted():
    t = np.concatenate((np.linspace(0.0, 1.0, 101), [1.001, 3.0]))
    v = np.where(t <= 1.0, 1.0, 0.0)
    assert measure.mean(t, v, 0.0, 3.0) == pytest.approx(1.0005 / 3, rel=1e-9)


def test_mean_of_ramp_on_uneven_steps():
    t = uneven_time(10e-6, 7e-9)
    v = 0.7 + 2e4 * t
    assert measure.mean(t, v, 2e-6, 5e-6) == pytest.approx(0.7 + 2e4 * 3.5e-6, abs=1e-9)


def test_repeated_time_points():
    t = np.array([0.0, 1.0, 1.0, 2.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.mean(t, v, 0.0, 2.0) == pytest.approx(0.5)
    assert measure.mean(t, v, 0.5, 1.75) == pytest.approx(0.6)
    assert measure.ripple_pp(t, v, 0.5, 1.5) == pytest.approx(1.0)


def test_window_outside_record_fails():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        measure.mean(t, t, 0.5, 1.5)
    with pytest.raises(MeasureError):
        measure.mean(t, t, 0.5, 0.5)


def test_ripple_of_sawtooth():
    t = uneven_time(10e-6, 2e-9)
    v = sawtooth(t, 1.23e-6, 0.7705, 0.8295)
    assert measure.ripple_pp(t, v, 3e-6, 8e-6) == pytest.approx(0.059, abs=2e-4)


def test_half_drift_sign_and_size():
    t = uneven_time(4e-6, 5e-9)
    rising = 0.8 + 5e3 * t
    assert measure.half_drift(t, rising, 1e-6, 4e-6) == pytest.approx(5e3 * 1.5e-6, rel=1e-9)
    assert measure.half_drift(t, 1.6 - rising, 1e-6, 4e-6) == pytest.approx(-5e3 * 1.5e-6, rel=1e-9)


def test_half_drift_split_at_a_toggle():
    # two teeth of 1.0 and 1.5 us, each centred on 0.8 V
    t = np.array([0.0, 1.0, 1.0, 2.5])
    v = np.array([0.83, 0.77, 0.83, 0.77])
    assert measure.half_drift(t, v, 0.0, 2.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert measure.half_drift(t, v, 0.0, 2.5) == pytest.approx(-0.010, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.half_drift(t, v, 0.0, 2.5, 2.5)


# CROSSINGS
def test_toggle_times_interpolate_both_edges():
    t = np.array([0.0, 10e-9, 20e-9, 100e-9, 110e-9, 200e-9])
    phase = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    np.testing.assert_allclose(measure.toggle_times(t, phase, 0.3), [12.5e-9, 107.5e-9], rtol=1e-12)
    times, direction = measure.crossings(t, phase, 0.3)
    np.testing.assert_array_equal(direction, [1, -1])


def test_first_rise_skips_a_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([1.2, 0.0, 0.0, 1.2, 1.2])
    assert measure.first_rise(t, v, 0.6) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        measure.first_rise(t, np.zeros(5), 0.6)


# TOGGLE WINDOWS
def test_whole_period_window_is_latest_even_span():
    toggles = np.arange(11.0)
    assert measure.whole_period_window(toggles, 2.5, 3.0) == (6.0, 10.0)
    assert measure.whole_period_window(toggles[:10], 2.5, 3.0) == (5.0, 9.0)
    assert measure.whole_period_window(toggles, 2.5, 6.0) == (4.0, 10.0)
    with pytest.raises(MeasureError):
        measure.whole_period_window(toggles, 6.5, 4.0)
    with pytest.raises(MeasureError):
        measure.whole_period_window(toggles[:2], 0.0, 0.1)


def test_whole_period_window_holds_the_periods_asked_for():
    # Slow toggles: a span of 1.5 is met by one period, but two are asked for.
    toggles = np.array([0.0, 1.2, 2.4, 3.6, 4.8, 6.0])
    assert measure.whole_period_window(toggles, 0.0, 1.5) == (3.6, 6.0)
    assert measure.whole_period_window(toggles, 0.0, 1.5, 2) == (1.2, 6.0)
    with pytest.raises(MeasureError):
        measure.whole_period_window(toggles, 1.0, 1.5, 3)


def test_even_toggle_window_drops_the_earliest():
    assert measure.even_toggle_window([1.0, 2.0, 3.0, 4.0]) == (2.0, 4.0, 2)
    assert measure.even_toggle_window([1.0, 2.0, 3.0, 4.0, 5.0]) == (1.0, 5.0, 4)
    with pytest.raises(MeasureError):
        measure.even_toggle_window([1.0, 2.0])


# MOVING MEAN AND BAND
def test_moving_mean_of_ramp_is_centred():
    t = uneven_time(5e-6, 10e-9)
    times, means = measure.moving_mean(t, 3e4 * t, 1.5e-6)
    assert times[0] == pytest.approx(0.75e-6)
    assert times[-1] == pytest.approx(4.25e-6)
    np.testing.assert_allclose(means, 3e4 * times, atol=1e-9)


def test_moving_mean_needs_a_span_of_record():
    t = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.moving_mean(t, t, 1.5e-6)


# The centred mean enters the band when the step covers 95% (from 0 V) or 80% (from 1 V) of it
@pytest.mark.parametrize("before, share", [(0.0, 0.45), (1.0, 0.3)])
def test_in_band_after_a_step(before, share):
    t = np.array([0.0, 4e-6, 4e-6, 12e-6])
    v = np.array([before, before, 0.8, 0.8])
    assert measure.in_band_since(t, v) == pytest.approx(4e-6 + share * 1.5e-6, abs=1e-12)


def test_packet_sawtooth_reads_in_band():
    t = uneven_time(20e-6, 2e-9)
    v = np.where(t < 1e-6, 0.8 * t / 1e-6, sawtooth(t, 1.23e-6, 0.7705, 0.8295, start=1e-6))
    assert 1.30e-6 < measure.in_band_since(t, v) < 1.40e-6
    times, means = measure.moving_mean(t, v)
    settled = means[times > 2.5e-6]
    assert settled.min() > 0.795 and settled.max() < 0.805


def test_sawtooth_off_centre_never_settles():
    t = uneven_time(20e-6, 2e-9)
    with pytest.raises(MeasureError):
        measure.in_band_since(t, sawtooth(t, 1.23e-6, 0.8155, 0.8745))


def test_leaving_band_at_end_fails():
    t = np.array([0.0, 8e-6, 8e-6, 10e-6])
    v = np.array([0.8, 0.8, 0.6, 0.6])
    with pytest.raises(MeasureError):
        measure.in_band_since(t, v)


# STEPS
def dip(height, start=10e-6, width=1e-6, stop=20e-6):
    t = np.array([0.0, start, start, start + width, start + width, stop])
    v = 0.8 + np.array([0.0, 0.0, height, height, 0.0, 0.0])
    return t, v


def test_droop_and_overshoot():
    t, v = dip(-0.1)
    assert measure.droop(t, v, 10e-6, t_end=15e-6) == pytest.approx(0.1)
    assert measure.overshoot(t, v, 10e-6, t_end=15e-6) == pytest.approx(0.0)
    t, v = dip(0.07)
    assert measure.overshoot(t, v, 10e-6, t_end=15e-6) == pytest.approx(0.07)
    assert measure.droop(t, v, 10e-6, t_end=15e-6) == pytest.approx(0.0)


def test_droop_uses_pre_step_mean():
    t = uneven_time(20e-6, 5e-9)
    before, after = t[t < 10e-6], t[t > 10e-6]
    t = np.concatenate((before, [10e-6, 10e-6], after))
    v = np.concatenate((0.8 + 1e3 * (before - 9.25e-6), [0.80075, 0.7], np.full(after.size, 0.7)))
    assert measure.droop(t, v, 10e-6, pre=1.5e-6) == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.72, 0.75), (0.75, 0.72)])
def test_droop_finds_the_lowest_dip_in_either_order(first, second):
    t = np.array([0.0, 10e-6, 11e-6, 12e-6, 13e-6, 14e-6, 20e-6])
    v = np.array([0.8, 0.8, first, 0.8, second, 0.8, 0.8])
    assert measure.droop(t, v, 10e-6, t_end=20e-6) == pytest.approx(0.08)
    assert measure.overshoot(t, 1.6 - v, 10e-6, t_end=20e-6) == pytest.approx(0.08)


# The 1.5 us mean is out of band while the dip overlaps its window by more than 0.3 us
def test_settling_after_dip():
    t, v = dip(-0.2)
    assert measure.settling(t, v, 10e-6, 20e-6) == pytest.approx(1.45e-6, abs=1e-12)
    t, v = dip(0.2)
    assert measure.settling(t, v, 10e-6, 20e-6) == pytest.approx(1.45e-6, abs=1e-12)


def test_settling_ignores_the_next_step():
    t = np.array([0.0, 10e-6, 10e-6, 15e-6, 15e-6, 20e-6])
    v = np.array([0.8, 0.8, 0.8, 0.8, 0.6, 0.6])
    assert measure.settling(t, v, 10e-6, 15e-6) == pytest.approx(0.0)


def test_settling_small_dip_is_zero():
    t, v = dip(-0.05)
    assert measure.settling(t, v, 10e-6, 20e-6) == pytest.approx(0.0)


def test_settling_never_fails():
    t, v = dip(-0.2, width=5e-6)
    with pytest.raises(MeasureError):
        measure.settling(t, v, 10e-6, 15e-6)


# POWER
TOGGLE_PERIOD = 6.4e-6          # 0.1 mA at VIN 2.4 V
PACKET_ENERGY = 2 * 0.12e-3 * TOGGLE_PERIOD
PULSE = 20e-9


# VIN delivers a triangular 20 ns pulse after every other toggle
def light_load_record(stop, vout_rate=0.0):
    toggles = 1e-6 + TOGGLE_PERIOD * np.arange(int((stop - 1e-6) / TOGGLE_PERIOD) + 1)
    knots = np.concatenate([[toggle, toggle + 0.5 * PULSE, toggle + PULSE] for toggle in toggles[::2]])
    peaks = np.tile([0.0, 2 * PACKET_ENERGY / PULSE, 0.0], len(toggles[::2]))
    t = np.union1d(np.linspace(0.0, stop, 2001), knots)
    vout = 0.70 + vout_rate * t
    pvin = np.interp(t, knots, peaks) + 10.4e-9 * vout * vout_rate
    pvdd = np.full_like(t, 5e-6)
    return t, pvin, pvdd, vout, toggles


# 4.5 and 5.3 toggle periods in the record
@pytest.mark.parametrize("stop", [30e-6, 35e-6])
def test_light_load_power_over_whole_periods(stop):
    t, pvin, pvdd, vout, toggles = light_load_record(stop)
    power = measure.light_load_power(t, pvin, pvdd, vout, toggles, 10.4e-9, plogic=0.2e-3)
    assert power == pytest.approx(0.12e-3 + 5e-6 + 0.2e-3, rel=1e-6)


def test_light_load_fixed_window_is_wrong():
    t, pvin, pvdd, vout, toggles = light_load_record(30e-6)
    assert measure.mean(t, pvin, 0.0, 10e-6) == pytest.approx(0.1536e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.light_load_power(t, pvin, pvdd, vout, toggles[toggles < 10e-6], 10.4e-9)


def test_light_load_removes_stored_energy():
    t, pvin, pvdd, vout, toggles = light_load_record(35e-6, vout_rate=0.2 / 35e-6)
    power = measure.light_load_power(t, pvin, pvdd, vout, toggles, 10.4e-9)
    assert power == pytest.approx(0.12e-3 + 5e-6, rel=1e-6)


def test_efficiency_adds_logic_to_the_rail():
    t = uneven_time(3e-6, 5e-9)
    vout = 0.8 + 0.02 * np.sin(2 * np.pi * t / 0.5e-6)
    iload = np.full_like(t, 4e-3)
    pout = measure.output_power(t, vout, iload, 0.5e-6, 2.5e-6)
    assert pout == pytest.approx(3.2e-3, rel=1e-5)
    assert measure.efficiency_pct(pout, 4.0e-3, 0.5e-3, 0.4e-3) == pytest.approx(100 * 3.2 / 4.9, rel=1e-5)
    assert measure.efficiency_pct(3.2e-3, 4.0e-3, 0.5e-3, 0.0) == pytest.approx(100 * 3.2 / 4.5)
    with pytest.raises(MeasureError):
        measure.efficiency_pct(1e-3, 0.0, 0.0, 0.0)


# DEVICE STRESS
def test_device_stress():
    vin = np.array([2.4, 2.4, 2.4, 2.4])
    cp = np.array([1.6, 2.5, 1.0, 2.0])
    cn = np.array([0.8, 1.6, -0.2, -0.1])
    assert measure.cn_min(cn) == pytest.approx(-0.2)
    assert measure.cn_min(cn[::-1]) == pytest.approx(-0.2)
    assert measure.hv_max(vin, cp, cn) == pytest.approx(2.6)
    assert measure.hv_max(vin, cp[::-1], cn[::-1]) == pytest.approx(2.6)


@pytest.mark.parametrize("first, second", [([0.8, 0.9], [1.25, 0.0]), ([1.25, 0.0], [0.8, 0.9])])
def test_lv_max_in_either_order(first, second):
    assert measure.lv_max(np.array(first), np.array(second)) == pytest.approx(1.25)


# HANDOVER
def test_first_fall_finds_the_first_falling_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.2, 1.2, 0.0, 1.2, 0.0])
    assert measure.first_fall(t, v, 0.6) == pytest.approx(2.5)


def test_first_fall_without_a_fall_fails():
    t = np.linspace(0.0, 1.0, 5)
    with pytest.raises(MeasureError, match="never falls"):
        measure.first_fall(t, np.full(5, 1.2), 0.6)


@pytest.mark.parametrize("before, after", [(0.800, 0.803), (0.806, 0.798)])
def test_handover_step_is_after_less_before(before, after):
    t = np.array([0.0, 2.0e-6, 2.0e-6, 4.0e-6])
    v = np.array([before, before, after, after])
    assert measure.handover_step(t, v, 2.0e-6) == pytest.approx(after - before, abs=1e-9)


def test_handover_step_needs_a_span_on_each_side():
    t = np.linspace(0.0, 2.0e-6, 11)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.handover_step(t, np.full(11, 0.8), 1.0e-6)


# STORED ENERGY
@pytest.mark.parametrize("v0, v1", [(0.78, 0.81), (0.81, 0.78)])
def test_stored_power_is_the_capacitor_energy_change(v0, v1):
    t = np.array([0.0, 1.0e-6, 2.0e-6])
    vout = np.array([v0, 0.9, v1])
    expected = 0.5 * 10e-9 * (v1**2 - v0**2) / 2.0e-6
    assert measure.stored_power(t, vout, 0.0, 2.0e-6, 10e-9) == pytest.approx(expected, rel=1e-9)


def test_stored_power_outside_the_record_fails():
    t = np.linspace(0.0, 1.0e-6, 3)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.stored_power(t, np.full(3, 0.8), 0.0, 2.0e-6)
