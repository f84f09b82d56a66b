import numpy as np


class MeasureError(ValueError):
    pass


# LIMITS AND WINDOWS
VOUT_TARGET = 0.80              # V
BAND_LO = 0.76                  # V, in-band lower edge of the moving mean
BAND_HI = 0.84                  # V
MEAN_SPAN = 1.5e-6              # s, moving mean and measurement windows
EN_TIME = 0.1e-6                # s, EN rise in every whole-converter bench
REGULATION_DELAY = 1.5e-6       # s, regulation before the window may open
REGULATION_SPAN = 2 * MEAN_SPAN  # s, shortest regulation window, each half a 1.5 us mean
SEGMENT_SETTLE = 1e-6           # s, earliest window start inside a typ segment
TYP_SEGMENTS = 4
DRIFT_LIMIT = 5e-3              # V, between the halves of the regulation window
CN_LIMIT = -0.3                 # V, S2/S4 drain junctions forward-bias below this
C_OUT = 10.4e-9                 # F, VOUT decap plus the flying capacitor's share
LOAD_KNEE = 0.5                 # V, the bench load falls to zero below this
LOAD_EDGE_SLOPE = 2e4           # A/s
LOAD_EDGE_STEP = 0.2e-3         # A
MIN_PERIODS = 2                 # toggle periods in a light-load window


# SAMPLING
def value_at(t, v, x):
    return np.interp(x, t, v)


def _cumulative(t, v):
    return np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))


def _integral_to(t, v, cumulative, x):
    x = np.asarray(x, dtype=float)
    k = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
    step = t[k + 1] - t[k]
    slope = np.divide(v[k + 1] - v[k], step, out=np.zeros_like(step), where=step > 0)
    dx = x - t[k]
    return cumulative[k] + dx * (v[k] + 0.5 * slope * dx)


def _check_window(t, t0, t1):
    if not t1 > t0:
        raise MeasureError(f"empty window [{t0:e}, {t1:e}]")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:e}, {t1:e}] outside the record [{t[0]:e}, {t[-1]:e}]")


def _window_samples(t, v, t0, t1):
    _check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    return np.concatenate(([value_at(t, v, t0)], v[inside], [value_at(t, v, t1)]))


# CROSSINGS
def crossings(t, v, level):
    above = v > level
    k = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - v[k]) / (v[k + 1] - v[k])
    times = t[k] + fraction * (t[k + 1] - t[k])
    return times, np.where(above[k + 1], 1, -1)


def toggle_times(t, phase, threshold):
    return crossings(t, phase, threshold)[0]


def first_rise(t, v, threshold):
    times, direction = crossings(t, v, threshold)
    rising = times[direction > 0]
    if rising.size == 0:
        raise MeasureError("signal never rises through the threshold")
    return rising[0]


# WINDOW STATISTICS
def mean(t, v, t0, t1):
    _check_window(t, t0, t1)
    cumulative = _cumulative(t, v)
    area = _integral_to(t, v, cumulative, [t0, t1])
    return (area[1] - area[0]) / (t1 - t0)


def ripple_pp(t, v, t0, t1):
    samples = _window_samples(t, v, t0, t1)
    return samples.max() - samples.min()


def half_drift(t, v, t0, t1, middle=None):
    middle = 0.5 * (t0 + t1) if middle is None else middle
    if not t0 < middle < t1:
        raise MeasureError(f"split {middle:e} s lies outside the window [{t0:e}, {t1:e}]")
    return mean(t, v, middle, t1) - mean(t, v, t0, middle)


# HANDOVER
# The first fall of core A's ring enable once it has been high is the first handover, when
# core B takes the loop.
def first_fall(t, v, threshold):
    times, direction = crossings(t, v, threshold)
    falling = times[direction < 0]
    if falling.size == 0:
        raise MeasureError("signal never falls through the threshold")
    return falling[0]


def handover_step(t, v, t_handover, span=MEAN_SPAN):
    return mean(t, v, t_handover, t_handover + span) - mean(t, v, t_handover - span, t_handover)


def droop(t, v, t_step, pre=MEAN_SPAN, t_end=None):
    t_end = t[-1] if t_end is None else t_end
    return mean(t, v, t_step - pre, t_step) - _window_samples(t, v, t_step, t_end).min()


def overshoot(t, v, t_step, pre=MEAN_SPAN, t_end=None):
    t_end = t[-1] if t_end is None else t_end
    return _window_samples(t, v, t_step, t_end).max() - mean(t, v, t_step - pre, t_step)


# MOVING MEAN AND BAND
# The mean is centred on its time, so it neither lags nor leads the level it tracks.
def centred_mean(t, v, x, span=MEAN_SPAN):
    cumulative = _cumulative(t, v)
    x = np.asarray(x, dtype=float)
    half = 0.5 * span
    return (_integral_to(t, v, cumulative, x + half) - _integral_to(t, v, cumulative, x - half)) / span


# The mean is quadratic in time between these knots, so a crossing found between two of
# them errs by a small part of one waveform step.
def _mean_knots(t, span, start, stop):
    half = 0.5 * span
    knots = np.union1d(t - half, t + half)
    knots = knots[(knots >= start) & (knots <= stop)]
    return np.union1d(knots, [start, stop])


def _mean_range(t, span, start, stop):
    half = 0.5 * span
    start, stop = max(start, t[0] + half), min(stop, t[-1] - half)
    if not stop > start:
        raise MeasureError(f"no {span:e} s mean fits between {start - half:e} and {stop + half:e} s")
    return _mean_knots(t, span, start, stop)


def moving_mean(t, v, span=MEAN_SPAN):
    times = _mean_range(t, span, t[0], t[-1])
    return times, centred_mean(t, v, times, span)


def _band_entry(times, means, lo, hi):
    inside = (means >= lo) & (means <= hi)
    if not inside[-1]:
        raise MeasureError(f"moving mean ends at {means[-1]:.4f} V, outside [{lo}, {hi}] V")
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return times[0]
    k = outside[-1]
    edge = hi if means[k] > hi else lo
    fraction = (edge - means[k]) / (means[k + 1] - means[k])
    return times[k] + fraction * (times[k + 1] - times[k])


def in_band_since(t, v, lo=BAND_LO, hi=BAND_HI, span=MEAN_SPAN):
    times, means = moving_mean(t, v, span)
    return _band_entry(times, means, lo, hi)


# The mean must not reach past t_end, where the next step starts.
def settling(t, v, t_step, t_end, lo=BAND_LO, hi=BAND_HI, span=MEAN_SPAN):
    _check_window(t, t_step, t_end)
    times = _mean_range(t, span, t_step, t_end - 0.5 * span)
    return _band_entry(times, centred_mean(t, v, times, span), lo, hi) - t_step


# TOGGLE WINDOWS
def whole_period_window(toggles, t_begin, min_span=MEAN_SPAN, min_periods=1):
    toggles = np.asarray(toggles, dtype=float)
    starts = np.arange(len(toggles) - 3, -1, -2)
    usable = np.zeros(0, dtype=bool)
    if starts.size:
        usable = (toggles[-1] - toggles[starts] >= min_span) & (toggles[starts] >= t_begin)
        usable &= len(toggles) - 1 - starts >= 2 * min_periods
    if not usable.any():
        raise MeasureError(f"no {min_periods} or more whole toggle periods of {min_span:e} s "
                           f"after {t_begin:e} s ({len(toggles)} toggles)")
    start = starts[np.argmax(usable)]
    return toggles[start], toggles[-1]


def even_toggle_window(toggles, min_periods=MIN_PERIODS):
    toggles = np.asarray(toggles, dtype=float)
    periods = len(toggles) - 1
    first = periods % 2
    periods -= first
    if periods < min_periods:
        raise MeasureError(f"{len(toggles)} toggles give {max(periods, 0)} whole periods, "
                           f"{min_periods} needed")
    return toggles[first], toggles[-1], periods


# POWER
def output_power(t, vout, iload, t0, t1):
    return mean(t, vout * iload, t0, t1)


# Power that went into the output capacitance over [t0, t1], negative where VOUT fell
def stored_power(t, vout, t0, t1, c_out=C_OUT):
    _check_window(t, t0, t1)
    v0, v1 = value_at(t, vout, [t0, t1])
    return 0.5 * c_out * (v1**2 - v0**2) / (t1 - t0)


def light_load_power(t, pvin, pvdd, vout, toggles, c_out=C_OUT, plogic=0.0):
    t0, t1, _ = even_toggle_window(toggles)
    supplied = mean(t, pvin + pvdd, t0, t1)
    return supplied + plogic - stored_power(t, vout, t0, t1, c_out)


def efficiency_pct(pout, pvin, pvdd, plogic):
    total = pvin + pvdd + plogic
    if not total > 0:
        raise MeasureError(f"input power {total:e} W is not positive")
    return 100.0 * pout / total


# DEVICE STRESS
def cn_min(cn):
    return float(np.min(cn))


def hv_max(vin, cp, cn):
    return float(np.max(np.maximum(vin, cp) - np.minimum(0.0, cn)))


def lv_max(*nodes):
    return float(max(np.max(node) for node in nodes))
