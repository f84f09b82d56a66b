import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from vieko import logic_power, measure, waveform
from vieko.measure import MeasureError

CPU_LINE = re.compile(r"^Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.MULTILINE)
STRESS = ("vout", "vin", "vdd", "cp", "cn", "vring")
LOAD_ON_SPAN = 0.1e-6           # s, a load edge this close after PWR_EN is the load switching on
REGULATION_PERIODS = 2          # whole toggle periods in the regulation window, one a half
LINE_STEP_MIN = 0.2             # V, smallest VIN change taken for a line step


class BenchError(Exception):
    pass


class Run:
    def __init__(self, bench, directory, vdd, process=None, temp=None):
        self.bench = bench
        self.directory = Path(directory)
        self.vdd = vdd
        self.threshold = 0.5 * vdd
        self.process = process
        self.temp = temp
        self.failures = []

    def put(self, name, value):
        value = float(value)
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}", flush=True)

    def fail(self, message):
        self.failures.append(message)

    def enable_time(self, wave):
        return measure.first_rise(wave["time"], wave["pwr_en"], self.threshold)

    def toggles(self, wave):
        return measure.toggle_times(wave["time"], wave["phase"], self.threshold)

    def logic_mw(self, t0, t1):
        if self.process is None or self.temp is None:
            raise BenchError("the logic power estimate needs the run's process and temperature "
                             "(--process and --temp, or SIGNOFF_PROCESS and SIGNOFF_TEMP)")
        vcd = self.directory / "logic.vcd"
        try:
            estimate = float(logic_power.estimate_mw(vcd, t0, t1, self.process))
            left_out = logic_power.conditions_left_out(self.process, self.vdd, self.temp)
        except Exception as error:
            raise BenchError(f"logic power estimate failed: {error}") from error
        if not (math.isfinite(estimate) and estimate > 0):
            raise BenchError(f"logic power estimate is {estimate} mW")
        library = Path(logic_power.LIBERTIES[self.process][0]).name
        print(f"{self.bench}: note: logic_mw is an OpenSTA estimate from the synthesised logic "
              f"and this run's switching activity with {library}, with an estimate of its clock trees, "
              f"added to the 1.2 V rail",
              file=sys.stderr)
        if left_out:
            print(f"{self.bench}: note: logic_mw leaves out {left_out}", file=sys.stderr)
        return estimate


def cpu_seconds(directory):
    log = Path(directory) / "run.log"
    try:
        found = CPU_LINE.findall(log.read_text(errors="replace"))
    except OSError as error:
        raise BenchError(f"{log}: cannot read ({error.strerror or error})") from error
    if not found:
        raise BenchError(f"{log} has no 'Total analysis time' line, so cpu_s is unknown")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{log}: analysis time {found[-1]!r} is not a number") from None


def put_stress(run, wave):
    run.put("cn_min_v", measure.cn_min(wave["cn"]))
    run.put("hv_max_v", measure.hv_max(wave["vin"], wave["cp"], wave["cn"]))
    run.put("lv_max_v", measure.lv_max(wave["vout"], wave["vring"], wave["vdd"]))


# Skip steps while VOUT is below the load's knee. There the sink follows VOUT packet by
# packet, and its jumps would read as level changes.
def load_edges(t, iload, vout):
    keep = np.append(np.diff(t) > 0, True)
    t, iload, vout = t[keep], iload[keep], vout[keep]
    steep = np.abs(np.diff(iload)) > measure.LOAD_EDGE_SLOPE * np.diff(t)
    steep &= (vout[:-1] >= measure.LOAD_KNEE) & (vout[1:] >= measure.LOAD_KNEE)
    flags = np.concatenate(([0], steep.astype(int), [0]))
    starts = np.flatnonzero(np.diff(flags) == 1)
    stops = np.flatnonzero(np.diff(flags) == -1)
    return [0.5 * (t[start] + t[stop]) for start, stop in zip(starts, stops)
            if abs(iload[stop] - iload[start]) >= measure.LOAD_EDGE_STEP]


def segment_window(toggles, start, stop):
    inside = toggles[(toggles >= start) & (toggles <= stop)]
    try:
        return measure.whole_period_window(inside, start + measure.SEGMENT_SETTLE, measure.MEAN_SPAN)
    except MeasureError as error:
        raise MeasureError(f"load segment [{start:e}, {stop:e}] s: {error}") from None


# BENCHES
def regulation(run, wave):
    t, vout = wave["time"], wave["vout"]
    begin = run.enable_time(wave) + measure.REGULATION_DELAY
    toggles = run.toggles(wave)
    t0, t1 = measure.whole_period_window(toggles, begin, measure.REGULATION_SPAN, REGULATION_PERIODS)

    # Split at the middle toggle, so each half holds whole periods and the sawtooth's phase,
    # or a series state against a parallel one, cannot read as drift. With one period, at
    # tt, VIN 3.0 V, 0.5 mA, a series half and a parallel half differed by 5.2 mV.
    inside = toggles[(toggles >= t0) & (toggles <= t1)]
    drift = measure.half_drift(t, vout, t0, t1, inside[len(inside) // 2])
    run.put("vout_mean_v", measure.mean(t, vout, t0, t1))
    run.put("ripple_mv", 1e3 * measure.ripple_pp(t, vout, t0, t1))
    run.put("drift_mv", 1e3 * drift)
    if abs(drift) > measure.DRIFT_LIMIT:
        run.fail(f"window halves differ by {1e3 * drift:.2f} mV, limit {1e3 * measure.DRIFT_LIMIT:g} mV")

    # The window holds whole toggle periods, but the packets' spacing varies, so VOUT can end
    # it tens of millivolts from where it began; that energy went to the output too.
    pout = measure.output_power(t, vout, wave["iload"], t0, t1)
    stored = measure.stored_power(t, vout, t0, t1)
    pvin = measure.mean(t, wave["pvin"], t0, t1)
    pvdd = measure.mean(t, wave["pvdd"], t0, t1)
    run.put("pout_mw", 1e3 * pout)
    run.put("stored_mw", 1e3 * stored)
    run.put("pvin_mw", 1e3 * pvin)
    run.put("pvdd_mw", 1e3 * pvdd)
    logic = run.logic_mw(t0, t1)
    run.put("logic_mw", logic)
    run.put("efficiency_pct", measure.efficiency_pct(pout + stored, pvin, pvdd, 1e-3 * logic))


def startup(run, wave):
    t, vout = wave["time"], wave["vout"]

    try:
        run.put("t_inband_us", 1e6 * (measure.in_band_since(t, vout) - measure.EN_TIME))
    except MeasureError as error:
        run.fail(f"VOUT never in band: {error}")
    run.put("vout_peak_v", vout.max())

    times, direction = measure.crossings(t, wave["ready"], run.threshold)
    rises = times[direction > 0]
    if rises.size:
        run.put("ready_us", 1e6 * (rises[0] - measure.EN_TIME))
        if np.any(times[direction < 0] > rises[0]):
            run.fail("READY fell after rising")
    else:
        run.fail("READY never rose")

    lowest = measure.cn_min(wave["cn"])
    if lowest < measure.CN_LIMIT:
        run.fail(f"CN fell to {lowest:.3f} V, below {measure.CN_LIMIT} V")


def loadstep(run, wave):
    t, vout, iload = wave["time"], wave["vout"], wave["iload"]

    if iload.max() - iload.min() < measure.LOAD_EDGE_STEP:
        raise MeasureError("no load step in iload")
    times, direction = measure.crossings(t, iload, 0.5 * (iload.min() + iload.max()))
    up = times[direction > 0]
    if up.size == 0:
        raise MeasureError("no rising load step")
    later = times > up[0]
    if not np.any(later & (direction < 0)):
        raise MeasureError("no falling load step after the rising one")
    down = times[later & (direction < 0)][0]
    after_down = times[times > down]
    end = after_down[0] if after_down.size else t[-1]

    run.put("droop_mv", 1e3 * measure.droop(t, vout, up[0], measure.MEAN_SPAN, down))
    run.put("overshoot_mv", 1e3 * measure.overshoot(t, vout, down, measure.MEAN_SPAN, end))
    settle = max(measure.settling(t, vout, up[0], down), measure.settling(t, vout, down, end))
    run.put("settle_us", 1e6 * settle)


# The window starts at PWR_EN, because at 0.1 mA a toggle comes only every 2.5 us or so. The
# stored-energy term removes any charge that VOUT gains or loses over the window.
def lightload(run, wave):
    t = wave["time"]
    begin = run.enable_time(wave)
    toggles = run.toggles(wave)
    toggles = toggles[toggles >= begin]
    t0, t1, periods = measure.even_toggle_window(toggles)

    run.put("pvin_mw", 1e3 * measure.mean(t, wave["pvin"], t0, t1))
    run.put("pvdd_mw", 1e3 * measure.mean(t, wave["pvdd"], t0, t1))
    run.put("periods", periods)
    logic = run.logic_mw(t0, t1)
    run.put("logic_mw", logic)
    power = measure.light_load_power(t, wave["pvin"], wave["pvdd"], wave["vout"], toggles,
                                     measure.C_OUT, 1e-3 * logic)
    run.put("power_mw", 1e3 * power)


def typ(run, wave):
    t, vout = wave["time"], wave["vout"]

    t_enable = run.enable_time(wave)
    edges = [edge for edge in load_edges(t, wave["iload"], vout) if edge > t_enable + LOAD_ON_SPAN]
    bounds = [t_enable, *edges, t[-1]]
    if len(bounds) - 1 != measure.TYP_SEGMENTS:
        raise MeasureError(f"found {len(bounds) - 1} load segments after PWR_EN, "
                           f"{measure.TYP_SEGMENTS} expected")
    toggles = run.toggles(wave)

    errors = []
    for number, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:]), 1):
        t0, t1 = segment_window(toggles, start, stop)
        level = measure.mean(t, vout, t0, t1)
        run.put(f"vout_seg{number}_v", level)
        run.put(f"ripple_seg{number}_mv", 1e3 * measure.ripple_pp(t, vout, t0, t1))
        errors.append(level - measure.VOUT_TARGET)
    # The row bounds the error's size, so the signed worst goes out under its own name.
    worst = max(errors, key=abs)
    run.put("vout_error_signed_mv", 1e3 * worst)
    run.put("vout_error_mv", 1e3 * abs(worst))


# The deck ends with a VDD collapse while regulating, so only the part before PWR_EN
# first rises counts. Calibration is inside that part and must leave VOUT alone too.
def powerup(run, wave):
    t, vout = wave["time"], wave["vout"]
    try:
        end = run.enable_time(wave)
    except MeasureError:
        end = t[-1]
    run.put("vout_max_mv", 1e3 * vout[t <= end].max())


# The step starts where VIN leaves its first level by a tenth of the swing, the last such
# crossing before the mid-level one, so package ringing before the ramp is not taken for it.
def linestep(run, wave):
    t, vout, vin = wave["time"], wave["vout"], wave["vin"]

    first, last = vin[0], vin[-1]
    if abs(last - first) < LINE_STEP_MIN:
        raise MeasureError(f"VIN moves {last - first:.3f} V, no line step")
    sign = 1 if last > first else -1
    middle = measure.crossings(t, vin, 0.5 * (first + last))
    middle = middle[0][middle[1] == sign]
    if middle.size == 0:
        raise MeasureError("VIN never crosses its mid-level")
    times, direction = measure.crossings(t, vin, first + 0.1 * (last - first))
    starts = times[(direction == sign) & (times <= middle[0])]
    t_step = starts[-1]

    times, means = measure.moving_mean(t, vout)
    after = times >= t_step
    if not after.any():
        raise MeasureError(f"no moving mean after the step at {t_step:e} s")
    run.put("vin_start_v", first)
    run.put("vin_end_v", last)
    run.put("step_us", 1e6 * t_step)
    run.put("mean_before_v", measure.mean(t, vout, t_step - measure.MEAN_SPAN, t_step))
    run.put("mean_max_v", means[after].max())
    run.put("mean_min_v", means[after].min())
    run.put("mean_end_v", means[-1])
    tail = t >= t_step
    run.put("vout_max_v", vout[tail].max())
    run.put("vout_min_v", vout[tail].min())
    run.put("settle_us", 1e6 * measure.settling(t, vout, t_step, t[-1]))


# The loop moves to core B at the first handover; the means on either side show the step that
# the two cores' calibration residuals leave.
def handover(run, wave):
    t, vout = wave["time"], wave["vout"]
    t_handover = measure.first_fall(t, wave["ring_en"], run.threshold)
    if t_handover <= run.enable_time(wave):
        raise MeasureError(f"core A's ring stopped at {t_handover:e} s, before PWR_EN")
    run.put("handover_us", 1e6 * t_handover)
    run.put("vout_before_v", measure.mean(t, vout, t_handover - measure.MEAN_SPAN, t_handover))
    run.put("vout_after_v", measure.mean(t, vout, t_handover, t_handover + measure.MEAN_SPAN))
    run.put("handover_step_mv", 1e3 * measure.handover_step(t, vout, t_handover))


# The run got past its operating point; the ring from VREF must have started by the end
def start(run, wave):
    t = wave["time"]
    edges = measure.crossings(t, wave["ring"], run.threshold)[0]
    run.put("ring_edges", edges.size)
    if edges.size == 0:
        run.fail("core A's ring never toggled after EN")
    run.put("vout_end_v", wave["vout"][-1])


BENCHES = {
    "regulation": (regulation, ("phase", "pwr_en", "iload", "pvin", "pvdd")),
    "startup": (startup, ("ready",)),
    "loadstep": (loadstep, ("iload",)),
    "lightload": (lightload, ("phase", "pwr_en", "pvin", "pvdd")),
    "typ": (typ, ("phase", "pwr_en", "iload")),
    "powerup": (powerup, ("pwr_en",)),
    "brownout": (lambda run, wave: None, ()),
    "linestep": (linestep, ()),
    "handover": (handover, ("pwr_en", "ring_en")),
    "start": (start, ("ring",)),
}


# COMMAND LINE
def env_float(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vieko.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="logic rail in V (default $SIGNOFF_VDD)")
    parser.add_argument("--process", help="process corner, tt, ss or ff (default $SIGNOFF_PROCESS)")
    parser.add_argument("--temp", type=float, help="temperature in C (default $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)

    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    vdd = args.vdd if args.vdd is not None else env_float("SIGNOFF_VDD")
    if not directory or vdd is None or not vdd > 0:
        print(f"{args.bench}: FAIL: give the run folder and VDD (--dir, --vdd or "
              f"SIGNOFF_DIR, SIGNOFF_VDD)", file=sys.stderr)
        return 2

    process = args.process or os.environ.get("SIGNOFF_PROCESS")
    temp = args.temp if args.temp is not None else env_float("SIGNOFF_TEMP")
    run = Run(args.bench, directory, vdd, process, temp)
    measurement, columns = BENCHES[args.bench]
    try:
        wave = waveform.read(run.directory / "wave.txt", ("time", *columns, *STRESS))
    except waveform.WaveformError as error:
        run.fail(str(error))
        wave = None

    if wave is not None:
        try:
            measurement(run, wave)
        except (MeasureError, BenchError) as error:
            run.fail(str(error))
        put_stress(run, wave)

    try:
        run.put("cpu_s", cpu_seconds(run.directory))
    except BenchError as error:
        run.fail(str(error))

    for message in run.failures:
        print(f"{args.bench}: FAIL: {message}", file=sys.stderr)
    return 1 if run.failures else 0


if __name__ == "__main__":
    sys.exit(main())
