import argparse
import json
import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vieko import curves, measure, records, waveform
from vieko.fit import ROOT, FitError

SOURCES = ("rtl/vieko_ctrl.sv", "model/vieko_model.sv", "model/tb_scenario.sv")
COLUMNS = ("time", "vout", "phase", "pwr_en", "ready", "vin", "iload", "energy_vin", "energy_vdd",
           "energy_quiescent", "energy_out", "slot", "active_b", "temperature")
CORNERS = ("tt", "slow", "slow_cold", "fast", "fast_hot")
LEAKAGE_CORNER = "fast_hot"
RECORD_FILE = "records.json"

# LIMITS
DROOP_LIMIT_MV = 150.0
SETTLE_LIMIT_US = 2.0
INBAND_LIMIT_US = 8.0
AGREEMENT_LIMIT_MV = 15.0

# LOAD STEP
# 0.5 to 4 mA in 10 ns and back 3 us later, once at each of the eight clock cycles of the window
STEP_VIN = (2.0, 3.0)
STEP_AT_NS = 6000.0
STEP_RAMP_NS = 10.0
STEP_HOLD_NS = 3000.0
CYCLE_NS = 20.0
PHASES = 8

# START-UP
# 12.1 us from time 0 with EN at 0.1 us, as the transistor start-up bench
STARTUP_STOP_NS = 12100.0
LIGHT_VIN = (2.0, 3.0)
LIGHT_LOAD = 0.1e-3
COMPARE_VIN = 2.0
COMPARE_LOAD = 4e-3

# LINE STEP
# VIN leaves its first level 3.9 us after EN, as the transistor line-step bench
LINE_AT_NS = 3900.0
LINE_RAMP_NS = 1000.0
LINE_AFTER_NS = 3000.0
LINE_LOADS = (0.5e-3, 4e-3)

# SWEEP
SWEEP_VIN = (2.0, 2.4, 3.0)
SWEEP_LOAD = (0.1e-3, 0.5e-3, 1e-3, 2e-3, 3e-3, 4e-3)
REGULATION_PERIODS = 2
LOGIC_MW = 0.5                  # estimate at tt from the synthesised netlist, not simulated here

# SLOTS
# The testbench's clock rises at 10 ns and every 20 ns after. A slot starts at a rising edge,
# and its handover comes 66 cycles later (18 on VREF, four windows summed, 16 on VOUT).
FIRST_EDGE_NS = 10.0
SLOT_CYCLES = 66
SLOT_CODES = {"ref": 1, "sum": 3, "out": 2}

# SECOND HANDOVER
# The first slot starts when READY rises, and the next one comes SECOND_SLOT_CYCLES later by
# deposit in place of 2^RECAL_LOG2.
HANDOVER_VIN = 2.4
HANDOVER_LOAD = 3e-3
SECOND_SLOT_CYCLES = 256
HANDOVER_STOP_NS = 14000.0

# LOAD STEP IN A SLOT
# The first slot starts at the first edge after SLOT_AT_NS from EN, with no slot before it. The
# 0.5 to 4 mA step lands at an offset in cycles from that edge: 10 cycles before the slot, in
# the middle of each of its three phases, and at the handover edge.
SLOT_AT_NS = 6000.0
SLOT_STEPS = {"before": -10, "ref": 9, "sum": 34, "out": 58, "handover": SLOT_CYCLES}

# TEMPERATURE RAMP
# Start-up and the first slot at -40 C, then a ramp to 125 C. A slot comes every RAMP_SLOT_CYCLES
# by deposit, so many slot intervals fit in the run; the fixed run holds every slot off.
RAMP_VIN = 2.4
RAMP_LOAD = 4e-3
RAMP_TEMPERATURES = (-40.0, 125.0)
RAMP_FROM_NS = 10000.0
RAMP_TO_NS = 260000.0
RAMP_STOP_NS = 300000.0
RAMP_SLOT_AT_NS = 5000.0
RAMP_SLOT_CYCLES = 1024
RAMP_RECORD_NS = 5.0
RAMP_KINDS = ("recal", "fixed")

SLOT_NAMES = {"before": "before the slot", "ref": "in SLOT_REF", "sum": "in SLOT_SUM", "out": "in SLOT_OUT",
              "handover": "at the handover"}
RAMP_LABELS = {"recal": "with recalibration", "fixed": "without recalibration"}

# MODEL BENCH FIGURES
AGREEMENT = ("vout_model_v", "vout_transistor_v", "vout_error_mv", "ripple_model_mv", "ripple_transistor_mv",
             "packet_fit_residual_pct", "ring_fit_residual_mhz", "ring_band_residual_mhz", "cpu_s")
STARTUP_FIGURES = ("t_inband_us", "ready_us", "vout_peak_v")


class Scenario:
    def __init__(self, name, rows, stop_ns, vout0, plusargs=()):
        self.name, self.rows, self.stop_ns, self.vout0 = name, rows, stop_ns, vout0
        self.plusargs = tuple(plusargs)


def compile_bench(directory):
    binary = Path(directory) / "tb_scenario.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / path) for path in SOURCES]],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError(f"iverilog failed: {result.stderr.strip()}")
    return binary


# vvp runs in the run folder, so every path it is given is absolute
def run(binary, params, directory, scenario):
    directory, binary = Path(directory).resolve(), Path(binary).resolve()
    stimulus = directory / f"{scenario.name}.stim"
    record = directory / f"{scenario.name}.txt"
    stimulus.write_text("".join(f"{t:.3f} {vin:.4f} {load:.6e}\n" for t, vin, load in scenario.rows))
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={Path(params).resolve()}", f"+stimulus={stimulus}",
                             f"+record={record}", f"+vout0={scenario.vout0}", f"+stop={scenario.stop_ns}",
                             *scenario.plusargs],
                            cwd=directory, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise FitError(f"{scenario.name}: model run failed: {(result.stdout + result.stderr).strip()}")
    return waveform.read(record, COLUMNS)


# SCENARIOS
# The load step and the line step start from VOUT 0.8 V as their transistor benches do
def loadstep(phase, vin):
    start = STEP_AT_NS + phase * CYCLE_NS
    back = start + STEP_HOLD_NS
    rows = [(0.0, vin, 0.5e-3), (start, vin, 0.5e-3), (start + STEP_RAMP_NS, vin, 4e-3),
            (back, vin, 4e-3), (back + STEP_RAMP_NS, vin, 0.5e-3)]
    return Scenario(f"loadstep_{vin:.1f}_{phase}", rows, back + STEP_HOLD_NS + 100.0, 0.8)


def startup(vin, load):
    return Scenario(f"startup_{vin:.1f}_{1e3 * load:g}", [(0.0, vin, load)], STARTUP_STOP_NS, 0.0)


def linestep(rising, load):
    start, end = (2.0, 3.0) if rising else (3.0, 2.0)
    rows = [(0.0, start, load), (LINE_AT_NS, start, load), (LINE_AT_NS + LINE_RAMP_NS, end, load)]
    return Scenario(f"linestep_{'rise' if rising else 'fall'}_{1e3 * load:g}", rows,
                    LINE_AT_NS + LINE_RAMP_NS + LINE_AFTER_NS + 100.0, 0.8)


def sweep(vin, load):
    # At 0.1 mA and VIN 3.0 V a toggle is 5.6 us apart, so two whole periods need 30 us
    stop = 30000.0 if load < 0.3e-3 else 10500.0 if load < 1e-3 and vin > 2.5 else 7500.0
    return Scenario(f"sweep_{vin:.1f}_{1e3 * load:g}", [(0.0, vin, load)], stop, 0.8)


def handover():
    return Scenario(f"handover_{HANDOVER_VIN:.1f}_{1e3 * HANDOVER_LOAD:g}", [(0.0, HANDOVER_VIN, HANDOVER_LOAD)],
                    HANDOVER_STOP_NS, 0.8, [f"+slot_period={SECOND_SLOT_CYCLES}"])


# Times in ns after EN
def first_edge_after(ns):
    absolute = measure.EN_TIME * 1e9 + ns
    return math.floor((absolute - FIRST_EDGE_NS) / CYCLE_NS + 1) * CYCLE_NS + FIRST_EDGE_NS - measure.EN_TIME * 1e9


def slot_step_at(where):
    return first_edge_after(SLOT_AT_NS) + SLOT_STEPS[where] * CYCLE_NS


def slotstep(where, vin):
    start = slot_step_at(where)
    back = start + STEP_HOLD_NS
    rows = [(0.0, vin, 0.5e-3), (start, vin, 0.5e-3), (start + STEP_RAMP_NS, vin, 4e-3),
            (back, vin, 4e-3), (back + STEP_RAMP_NS, vin, 0.5e-3)]
    return Scenario(f"slotstep_{vin:.1f}_{where}", rows, back + STEP_HOLD_NS + 100.0, 0.8,
                    [f"+slot_at={SLOT_AT_NS}"])


def ramp(kind):
    cold, hot = RAMP_TEMPERATURES
    slots = [f"+slot_at={RAMP_SLOT_AT_NS}", f"+slot_period={RAMP_SLOT_CYCLES}"] if kind == "recal" else ["+no_slots"]
    return Scenario(f"ramp_{kind}", [(0.0, RAMP_VIN, RAMP_LOAD)], RAMP_STOP_NS, 0.8,
                    [f"+temp_from={cold}", f"+temp_to={hot}", f"+ramp_from={RAMP_FROM_NS}", f"+ramp_to={RAMP_TO_NS}",
                     f"+record_ns={RAMP_RECORD_NS}", *slots])


# Handovers of the ramp's recalibrated run, in s; the fixed run is cut at the same times
def ramp_handovers():
    first = first_edge_after(RAMP_SLOT_AT_NS) + SLOT_CYCLES * CYCLE_NS
    times = np.arange(first, RAMP_STOP_NS, RAMP_SLOT_CYCLES * CYCLE_NS)
    return 1e-9 * times + measure.EN_TIME


def scenarios():
    cases = [loadstep(phase, vin) for vin in STEP_VIN for phase in range(PHASES)]
    cases += [handover()] + [slotstep(where, vin) for vin in STEP_VIN for where in SLOT_STEPS]
    cases += [ramp(kind) for kind in RAMP_KINDS]
    cases += [startup(vin, LIGHT_LOAD) for vin in LIGHT_VIN] + [startup(COMPARE_VIN, COMPARE_LOAD)]
    cases += [linestep(rising, load) for load in LINE_LOADS for rising in (True, False)]
    cases += [sweep(vin, load) for vin in SWEEP_VIN for load in SWEEP_LOAD]
    return cases


# MEASUREMENTS
def enable_time(wave):
    return measure.first_rise(wave["time"], wave["pwr_en"], 0.5)


def measure_loadstep(wave, phase):
    t, vout = wave["time"], wave["vout"]
    start = (measure.EN_TIME * 1e9 + STEP_AT_NS + phase * CYCLE_NS) * 1e-9
    back = start + STEP_HOLD_NS * 1e-9
    return {"droop_mv": 1e3 * measure.droop(t, vout, start, measure.MEAN_SPAN, back),
            "settle_up_us": 1e6 * measure.settling(t, vout, start, back),
            "settle_down_us": 1e6 * measure.settling(t, vout, back, t[-1])}


def measure_startup(wave):
    t, vout = wave["time"], wave["vout"]
    times, direction = measure.crossings(t, wave["ready"], 0.5)
    ready = times[direction > 0]
    return {"t_inband_us": 1e6 * (measure.in_band_since(t, vout) - measure.EN_TIME),
            "vout_peak_v": float(vout.max()),
            "ready_us": 1e6 * (ready[0] - measure.EN_TIME) if ready.size else math.nan}


# Means are taken from the ramp's first tenth on, where the transistor post starts them
def measure_linestep(wave):
    t, vout = wave["time"], wave["vout"]
    step = measure.EN_TIME + (LINE_AT_NS + 0.1 * LINE_RAMP_NS) * 1e-9
    times, means = measure.moving_mean(t, vout)
    after = times >= step
    if not after.any():
        raise measure.MeasureError("no 1.5 us mean after the line step")
    return {"mean_min_v": float(means[after].min()), "mean_max_v": float(means[after].max())}


def measure_regulation(wave):
    t = wave["time"]
    toggles = measure.toggle_times(t, wave["phase"], 0.5)
    t0, t1 = measure.whole_period_window(toggles, enable_time(wave) + measure.REGULATION_DELAY,
                                         measure.REGULATION_SPAN, REGULATION_PERIODS)
    energy_in = wave["energy_vin"] + wave["energy_vdd"] + wave["energy_quiescent"]
    supplied = np.diff(measure.value_at(t, energy_in, [t0, t1]))[0]
    delivered = np.diff(measure.value_at(t, wave["energy_out"], [t0, t1]))[0]
    if not supplied > 0:
        raise measure.MeasureError(f"model input energy {supplied:e} J is not positive")
    return {"vout_mean_v": measure.mean(t, wave["vout"], t0, t1),
            "ripple_mv": 1e3 * measure.ripple_pp(t, wave["vout"], t0, t1),
            "pin_mw": 1e3 * supplied / (t1 - t0),
            "efficiency_pct": 100 * delivered / supplied}


# Times at which the loop's core changes, in s
def handover_times(wave):
    times, direction = measure.crossings(wave["time"], wave["active_b"], 0.5)
    return times


def measure_handovers(wave, count=2):
    t, vout = wave["time"], wave["vout"]
    times = handover_times(wave)
    if times.size < count:
        raise measure.MeasureError(f"{times.size} handovers in the run, {count} expected")
    found = {}
    for k, at in enumerate(times[:count]):
        before = measure.mean(t, vout, at - measure.MEAN_SPAN, at)
        after = measure.mean(t, vout, at, at + measure.MEAN_SPAN)
        found.update({f"before_{k}_v": before, f"after_{k}_v": after, f"step_{k}_mv": 1e3 * (after - before),
                      f"at_{k}_us": 1e6 * (at - measure.EN_TIME)})
    return found


# The step must land where it was aimed: in the slot's phase, before the slot, or within a
# cycle of the handover
def measure_slotstep(wave, where):
    t, vout = wave["time"], wave["vout"]
    start = measure.EN_TIME + 1e-9 * slot_step_at(where)
    back = start + 1e-9 * STEP_HOLD_NS
    slot = int(round(float(measure.value_at(t, wave["slot"], [start + 2e-9])[0])))
    handovers = handover_times(wave)
    if where == "before":
        if slot != 0 or not np.any((handovers > start) & (handovers < back)):
            raise measure.MeasureError(f"the step before the slot found slot {slot} and no handover after it")
    elif where == "handover":
        if not np.any(np.abs(handovers - start) <= 1e-9 * CYCLE_NS):
            raise measure.MeasureError("no handover within a cycle of the step")
    elif slot != SLOT_CODES[where]:
        raise measure.MeasureError(f"the step aimed at {where} found slot code {slot}")
    times, means = measure.moving_mean(t, vout)
    inside = (times >= start) & (times <= back)
    if not inside.any():
        raise measure.MeasureError("no 1.5 us mean after the step")
    return {"droop_mv": 1e3 * measure.droop(t, vout, start, measure.MEAN_SPAN, back),
            "mean_min_v": float(means[inside].min())}


# Means between the recalibrated run's handovers, whole intervals only
def measure_ramp(wave, kind):
    t, vout = wave["time"], wave["vout"]
    edges = ramp_handovers()
    edges = edges[edges <= t[-1]]
    if edges.size < 2:
        raise measure.MeasureError(f"{edges.size} slot edges within the run, at least 2 needed")
    seen = handover_times(wave)
    if kind == "recal" and (seen.size != edges.size or np.max(np.abs(seen - edges)) > 1e-9 * CYCLE_NS):
        raise measure.MeasureError(f"{seen.size} handovers where {edges.size} were due")
    if kind == "fixed" and seen.size:
        raise measure.MeasureError(f"{seen.size} handovers with every slot held off")
    means = [measure.mean(t, vout, a, b) for a, b in zip(edges[:-1], edges[1:])]
    temperatures = [measure.mean(t, wave["temperature"], a, b) for a, b in zip(edges[:-1], edges[1:])]
    times, moving = measure.moving_mean(t, vout)
    after = times >= edges[0]
    deviation = np.array(means) - measure.VOUT_TARGET
    worst = int(np.argmax(np.abs(deviation)))
    found = {"deviation_mv": 1e3 * float(deviation[worst]), "mean_min_v": float(moving[after].min()),
             "mean_max_v": float(moving[after].max()), "intervals": float(len(means))}
    for k, (mean, temperature) in enumerate(zip(means, temperatures)):
        found[f"mean_{k}_v"] = mean
        found[f"temperature_{k}_c"] = temperature
    return found


def measure_case(name, wave):
    kind, *rest = name.split("_")
    if kind == "loadstep":
        return measure_loadstep(wave, int(rest[-1]))
    if kind == "handover":
        return measure_handovers(wave)
    if kind == "slotstep":
        return measure_slotstep(wave, rest[-1])
    if kind == "ramp":
        return measure_ramp(wave, rest[-1])
    if kind == "startup":
        return measure_startup(wave)
    if kind == "linestep":
        return measure_linestep(wave)
    if kind == "sweep":
        return measure_regulation(wave)
    raise ValueError(f"no measurement for case {name}")


# RUNS OF ONE CORNER
def commit():
    found = records.commit()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES, "vieko/model_records.py",
                              "vieko/measure.py"], cwd=ROOT, capture_output=True, text=True)
    return f"{found} with local changes" if changed.stdout.strip() else found


def run_case(binary, params, directory, scenario):
    try:
        wave = run(binary, params, directory, scenario)
        found = measure_case(scenario.name, wave)
        return {name: float(value) for name, value in found.items()}
    except (FitError, waveform.WaveformError, measure.MeasureError) as error:
        return {"error": str(error)}


def run_corner(params, directory, jobs=3):
    directory = Path(directory)
    shutil.rmtree(directory, ignore_errors=True)
    directory.mkdir(parents=True)
    params = Path(params).resolve()
    if not params.is_file():
        raise FitError(f"{params} does not exist")
    binary = compile_bench(directory)
    cases = scenarios()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda scenario: run_case(binary, params, directory, scenario), cases))
    result = {"params": str(params), "title": params.read_text().splitlines()[0].lstrip("# "),
              "commit": commit(), "cases": dict(zip([case.name for case in cases], found))}
    (directory / RECORD_FILE).write_text(json.dumps(result, indent=1) + "\n")
    return result


# READING RUNS
def read_records(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise records.RecordError(f"{path}: cannot read ({error})") from None
    if not isinstance(data.get("cases"), dict) or "commit" not in data:
        raise records.RecordError(f"{path}: no cases or no commit")
    return data


def bench_figures(folder):
    log = Path(folder) / "command.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise records.RecordError(f"{log}: cannot read ({error.strerror or error})") from None
    found = {name: float(value) for name, value in records.FIGURE.findall(text)}
    failures = records.FAIL.findall(text)
    if not found and not failures:
        raise records.RecordError(f"{log} holds no figures")
    return found, failures


def model_runs(out):
    root = Path(out) / "spec" / "model"
    if not root.is_dir():
        raise records.RecordError(f"no model bench run in {out}")
    runs = {}
    for folder in sorted(root.iterdir()):
        if folder.is_dir():
            corner, _ = records.split_point(folder.name)
            runs[corner] = folder
    return runs


def transistor_startup(out):
    points = records.runs(out, "startup")
    if len(points) != 1:
        raise records.RecordError(f"{out}: {len(points)} start-up runs, one expected")
    corner, params, found, failures = points[0]
    missing = [name for name in STARTUP_FIGURES if name not in found]
    if missing:
        raise records.RecordError(f"{out}: the start-up run printed no {', '.join(missing)}"
                                  + (f" ({'; '.join(failures)})" if failures else ""))
    return corner, params, found, failures


def ring_points(params):
    values = {}
    for line in Path(params).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise records.RecordError(f"{params}: unreadable line {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise records.RecordError(f"{params}: not a number in {line!r}") from None
    if "ring_points" not in values:
        raise records.RecordError(f"{params}: no ring_points")
    count = int(values["ring_points"])
    try:
        volts = np.array([values[f"ring_volts_{k}"] for k in range(count)])
        hertz = np.array([1e6 * values[f"ring_mhz_{k}"] for k in range(count)])
    except KeyError as error:
        raise records.RecordError(f"{params}: no {error.args[0]}") from None
    if count < 2 or np.any(np.diff(volts) <= 0):
        raise records.RecordError(f"{params}: ring points do not rise in VRING")
    return volts, hertz


# JUDGING
def worst(values):
    finite = [(value, index) for index, value in enumerate(values) if value is not None and math.isfinite(value)]
    if not finite:
        raise records.RecordError("no value to take the worst of")
    return max(finite, key=lambda pair: pair[0])[1]


def over(value, limit):
    return not (math.isfinite(value) and value <= limit)


def band_miss(low, high):
    return not (measure.BAND_LO <= low and high <= measure.BAND_HI)


# PAGE
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def number(value, digits):
    return "n/a" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


class Page:
    def __init__(self, corners):
        self.corners = corners      # corner name to its records, or to the reason it has none
        self.misses = [f"every model case at {corner}: {data}" for corner, data in corners.items()
                       if isinstance(data, str)]

    def case(self, corner, name):
        data = self.corners[corner]
        if isinstance(data, str):
            return None, "no records"
        found = data["cases"].get(name)
        if found is None:
            return None, "case not run"
        if "error" in found:
            return None, found["error"]
        return found, None

    # A corner without records is listed once, not once a case
    def failed(self, label, reason):
        if reason != "no records":
            self.misses.append(f"{label}: {reason}")
        return "failed"

    # Load step
    def loadstep(self):
        droop_rows, settle_rows = [], []
        for corner in self.corners:
            for vin in STEP_VIN:
                label = f"{corner}, VIN {vin:.1f} V"
                droops, settles = [], []
                for phase in range(PHASES):
                    found, reason = self.case(corner, f"loadstep_{vin:.1f}_{phase}")
                    if found is None:
                        self.failed(f"load step at {label}, cycle {phase}", reason)
                        droops.append(None)
                        settles.append(None)
                        continue
                    droops.append(found["droop_mv"])
                    settles.append(max(found["settle_up_us"], found["settle_down_us"]))
                droop_rows.append(self.phase_row(corner, vin, droops, 0, DROOP_LIMIT_MV, "droop", "mV"))
                settle_rows.append(self.phase_row(corner, vin, settles, 2, SETTLE_LIMIT_US, "settling", "us"))
        head = ["corner", "VIN (V)"] + [f"cycle {phase}" for phase in range(PHASES)] + ["worst", "limit"]
        return ("## Load step\n\n"
                "The load steps from 0.5 to 4 mA in 10 ns and back 3 us later, from VOUT 0.8 V at PWR_EN. "
                "The step comes 6 us after EN and then one clock cycle later in each run, so the eight runs "
                "place it at each cycle of the window. The droop is taken from the 1.5 us mean before the "
                "step. The settling is the longer of the two, after the step up and after the step down, and "
                "0.00 us means that the 1.5 us mean never left the band. The worst cycle of each row is in bold.\n\n"
                "Droop (mV):\n\n" + table(head, droop_rows) + "\n\n"
                "Settling (us):\n\n" + table(head, settle_rows))

    def phase_row(self, corner, vin, values, digits, limit, what, unit):
        cells = ["failed" if value is None else number(value, digits) for value in values]
        if all(value is None for value in values):
            return [corner, f"{vin:.1f}", *cells, "failed", f"{limit:g} {unit}"]
        index = worst(values)
        cells[index] = f"**{cells[index]}**"
        value = values[index]
        verdict = f"{number(value, digits)} at cycle {index}"
        if over(value, limit):
            self.misses.append(f"load step at {corner}, VIN {vin:.1f} V: {what} {number(value, digits)} {unit} "
                               f"at cycle {index}, limit {limit:g} {unit}")
            verdict += ", missed"
        return [corner, f"{vin:.1f}", *cells, verdict, f"{limit:g} {unit}"]

    # Load step in a slot
    def slotstep(self):
        droop_rows, mean_rows = [], []
        for corner in self.corners:
            for vin in STEP_VIN:
                droops, lows = [], []
                for where in SLOT_STEPS:
                    found, reason = self.case(corner, f"slotstep_{vin:.1f}_{where}")
                    if found is None:
                        self.failed(f"load step in a slot at {corner}, VIN {vin:.1f} V, {SLOT_NAMES[where]}", reason)
                        droops.append(None)
                        lows.append(None)
                        continue
                    droops.append(found["droop_mv"])
                    lows.append(found["mean_min_v"])
                droop_rows.append(self.slot_row(corner, vin, droops, 0, DROOP_LIMIT_MV, "droop", "mV"))
                mean_rows.append(self.slot_row(corner, vin, lows, 3, measure.BAND_LO, "lowest 1.5 us mean", "V"))
        head = ["corner", "VIN (V)", *SLOT_NAMES.values(), "worst", "limit"]
        return ("## Load step in a slot\n\n"
                "The load steps from 0.5 to 4 mA in 10 ns and back 3 us later, from VOUT 0.8 V at PWR_EN, as in "
                "the load step above. No slot comes before the first clock edge 6 us after EN, where core B's "
                "first slot starts. The step lands 10 cycles before that edge, in the middle of each of the "
                f"slot's three phases ({SLOT_STEPS['ref']}, {SLOT_STEPS['sum']} and {SLOT_STEPS['out']} cycles "
                f"after it) and at the handover edge, {SLOT_CYCLES} cycles after it. A run whose step does not "
                "find the slot where it was aimed fails. The droop is taken from the 1.5 us mean before the "
                "step, and the lowest 1.5 us mean is taken over the 3 us at 4 mA. The worst phase of each row "
                "is in bold.\n\n"
                "Droop (mV):\n\n" + table(head, droop_rows) + "\n\n"
                "Lowest 1.5 us mean (V):\n\n" + table(head, mean_rows))

    # The droop's worst is its highest value, the mean's its lowest
    def slot_row(self, corner, vin, values, digits, limit, what, unit):
        cells = ["failed" if value is None else number(value, digits) for value in values]
        lowest = unit == "V"
        bound = f"at least {limit:g} {unit}" if lowest else f"{limit:g} {unit}"
        if all(value is None for value in values):
            return [corner, f"{vin:.1f}", *cells, "failed", bound]
        index = worst([-value if lowest and value is not None else value for value in values])
        cells[index] = f"**{cells[index]}**"
        value = values[index]
        where = list(SLOT_NAMES.values())[index]
        verdict = f"{number(value, digits)} {where}"
        if (not math.isfinite(value) or value < limit) if lowest else over(value, limit):
            self.misses.append(f"load step in a slot at {corner}, VIN {vin:.1f} V: {what} {number(value, digits)} "
                               f"{unit} {where}, limit {limit:g} {unit}")
            verdict += ", missed"
        return [corner, f"{vin:.1f}", *cells, verdict, bound]

    # Second handover
    def handover(self):
        rows = []
        name = f"handover_{HANDOVER_VIN:.1f}_{1e3 * HANDOVER_LOAD:g}"
        for corner in self.corners:
            found, reason = self.case(corner, name)
            if found is None:
                rows.append([corner, self.failed(f"second handover at {corner}", reason)] + [""] * 7)
                continue
            row = [corner]
            for k in range(2):
                row += [number(found[f"at_{k}_us"], 2), number(found[f"before_{k}_v"], 4),
                        number(found[f"after_{k}_v"], 4), number(found[f"step_{k}_mv"], 1)]
            rows.append(row)
        head = ["corner"] + [f"{which} {what}" for which in ("first", "second")
                             for what in ("at (us)", "before (V)", "after (V)", "step (mV)")]
        return ("## Second handover\n\n"
                f"The converter runs at VIN {HANDOVER_VIN:.1f} V and {1e3 * HANDOVER_LOAD:g} mA from VOUT 0.8 V at "
                "PWR_EN. Core B's first slot starts when READY rises and hands the loop to B. The slot timer is "
                f"deposited at that slot's start, so core A's slot follows {SECOND_SLOT_CYCLES} cycles later in "
                "place of 2^RECAL_LOG2 and hands the loop back to A. Times are from EN. The means are over the "
                "1.5 us before and after each handover, and the step is the mean after less the mean before. "
                "The step has no limit here.\n\n" + table(head, rows))

    # Temperature ramp
    def ramp(self):
        summary, intervals, failed = [], {}, set()
        for corner in self.corners:
            found = {}
            for kind in RAMP_KINDS:
                found[kind], reason = self.case(corner, f"ramp_{kind}")
                if found[kind] is None:
                    self.failed(f"temperature ramp at {corner}, {RAMP_LABELS[kind]}", reason)
                    failed.add((corner, kind))
            row = [corner]
            for kind in RAMP_KINDS:
                data = found[kind]
                row += ["failed", "failed"] if data is None else \
                    [number(data["deviation_mv"], 1),
                     f"{number(data['mean_min_v'], 3)} to {number(data['mean_max_v'], 3)}"]
            data = found["recal"]
            if data is None:
                row.append("failed")
            elif band_miss(data["mean_min_v"], data["mean_max_v"]):
                row.append("missed")
                self.misses.append(f"temperature ramp at {corner} with recalibration: 1.5 us mean from "
                                   f"{number(data['mean_min_v'], 3)} to {number(data['mean_max_v'], 3)} V, band "
                                   f"{measure.BAND_LO} to {measure.BAND_HI} V")
            else:
                row.append("met")
            summary.append(row)
            for kind in RAMP_KINDS:
                data = found[kind]
                if data is None:
                    continue
                for k in range(int(data["intervals"])):
                    intervals.setdefault(k, {"temperature": data[f"temperature_{k}_c"]})
                    intervals[k][(corner, kind)] = data[f"mean_{k}_v"]
        rows = []
        for k, cells in sorted(intervals.items()):
            row = [str(k), f"{cells['temperature']:.0f}"]
            for corner in self.corners:
                row.append(" / ".join("failed" if (corner, kind) in failed else
                                      number(cells.get((corner, kind), math.nan), 3) for kind in RAMP_KINDS))
            rows.append(row)
        cold, hot = RAMP_TEMPERATURES
        period_us = 1e-3 * RAMP_SLOT_CYCLES * CYCLE_NS
        span_us = 1e-3 * (RAMP_TO_NS - RAMP_FROM_NS)
        return ("## Temperature ramp\n\n"
                f"The converter runs at VIN {RAMP_VIN:.1f} V and {1e3 * RAMP_LOAD:g} mA from VOUT 0.8 V at PWR_EN, "
                f"calibrates at {cold:g} C and holds that temperature until {1e-3 * RAMP_FROM_NS:g} us after EN. "
                f"The temperature then rises linearly to {hot:g} C in {span_us:g} us "
                f"({(hot - cold) / span_us:.2f} C/us) and stays there to the end of the "
                f"{1e-3 * RAMP_STOP_NS:g} us run. The ring's f(VRING) is interpolated linearly in temperature "
                "between the corner's own fit and its fit at -40 C or at 125 C. With recalibration the first "
                f"slot starts at the first clock edge {1e-3 * RAMP_SLOT_AT_NS:g} us after EN, and the slot timer "
                f"is deposited so that a slot comes every {RAMP_SLOT_CYCLES} cycles ({period_us:g} us) in place "
                f"of the product's 2^RECAL_LOG2, because the product's period (1311 us) would leave the ramp "
                f"without a slot. Each interval between handovers then sees about "
                f"{(hot - cold) * period_us / span_us:.0f} C. The fixed run holds every slot off, so the loop "
                "keeps the threshold of the start-up. The deviation is that of the interval mean farthest from "
                f"{measure.VOUT_TARGET:.2f} V, and the 1.5 us means are taken from the first handover on. The "
                "1.5 us mean with recalibration must stay within "
                f"{measure.BAND_LO} to {measure.BAND_HI} V; the fixed run is recorded, not judged.\n\n"
                + table(["corner", "deviation with (mV)", "1.5 us mean with (V)", "deviation fixed (mV)",
                         "1.5 us mean fixed (V)", "verdict"], summary)
                + "\n\nMean VOUT in each interval between handovers (V), with recalibration / fixed. The "
                "temperature is the interval's mean.\n\n"
                + table(["interval", "temperature (C)", *self.corners], rows)
                + "\n\n![Interval means of VOUT against temperature, with and without recalibration](ramp.png)")

    # Light-load start-up
    def light_startup(self):
        rows = []
        for corner in self.corners:
            for vin in LIGHT_VIN:
                label = f"light-load start-up at {corner}, VIN {vin:.1f} V"
                found, reason = self.case(corner, f"startup_{vin:.1f}_{1e3 * LIGHT_LOAD:g}")
                if found is None:
                    rows.append([corner, f"{vin:.1f}", self.failed(label, reason), "", "", ""])
                    continue
                verdict = []
                if over(found["t_inband_us"], INBAND_LIMIT_US):
                    verdict.append(f"in band at {number(found['t_inband_us'], 2)} us, limit {INBAND_LIMIT_US:g} us")
                if not math.isfinite(found["ready_us"]):
                    verdict.append("READY never rose")
                for reason in verdict:
                    self.misses.append(f"{label}: {reason}")
                rows.append([corner, f"{vin:.1f}", number(found["t_inband_us"], 2), number(found["ready_us"], 2),
                             number(found["vout_peak_v"], 3), "; ".join(verdict) or "met"])
        return ("## Light-load start-up\n\n"
                f"VOUT starts from 0 V with {1e3 * LIGHT_LOAD:g} mA switched on at PWR_EN. Times are from EN. "
                f"VOUT is in band once its 1.5 us mean stays within {measure.BAND_LO} to {measure.BAND_HI} V "
                f"to the end of the 12.1 us run, and the limit is {INBAND_LIMIT_US:g} us. READY has no limit "
                "at this load, but it must rise.\n\n"
                + table(["corner", "VIN (V)", "in band (us)", "READY (us)", "peak VOUT (V)", "verdict"], rows))

    # Line steps
    def linestep(self):
        rows = []
        for corner in self.corners:
            for load in LINE_LOADS:
                for rising, label in ((True, "2.0 to 3.0"), (False, "3.0 to 2.0")):
                    name = f"linestep_{'rise' if rising else 'fall'}_{1e3 * load:g}"
                    what = f"line step {label} V at {corner}, {1e3 * load:g} mA"
                    found, reason = self.case(corner, name)
                    if found is None:
                        rows.append([corner, f"{1e3 * load:g}", label, self.failed(what, reason), "", ""])
                        continue
                    low, high = found["mean_min_v"], found["mean_max_v"]
                    verdict = "met"
                    if band_miss(low, high):
                        verdict = "missed"
                        self.misses.append(f"{what}: 1.5 us mean from {number(low, 3)} to {number(high, 3)} V, "
                                           f"band {measure.BAND_LO} to {measure.BAND_HI} V")
                    rows.append([corner, f"{1e3 * load:g}", label, number(low, 3), number(high, 3), verdict])
        return ("## Line steps\n\n"
                "VIN moves between 2.0 and 3.0 V in 1 us, 3.9 us after EN, with the load on since PWR_EN and "
                "VOUT from 0.8 V. The 1.5 us means are taken from the first tenth of the ramp to the end "
                f"of the run, 3 us after the ramp, and must stay within {measure.BAND_LO} to "
                f"{measure.BAND_HI} V.\n\n"
                + table(["corner", "load (mA)", "VIN (V)", "lowest mean (V)", "highest mean (V)", "verdict"], rows))

    # Sweep
    def sweep(self):
        rows = []
        for vin in SWEEP_VIN:
            for load in SWEEP_LOAD:
                row = [f"{vin:.1f}", f"{1e3 * load:g}"]
                for corner in self.corners:
                    found, reason = self.case(corner, f"sweep_{vin:.1f}_{1e3 * load:g}")
                    if found is None:
                        row.append(self.failed(f"sweep at {corner}, VIN {vin:.1f} V, {1e3 * load:g} mA", reason))
                    else:
                        row.append(f"{found['vout_mean_v']:.3f} / {found['efficiency_pct']:.1f}")
                rows.append(row)
        return ("## Mean VOUT and efficiency against load\n\n"
                "Each cell gives the mean VOUT (V) and the efficiency (%) over whole toggle periods spanning "
                "at least 1.5 us from 2.5 us after PWR_EN, at least two of them. The input power is the "
                "model's VIN and VDD energy with the quiescent power of the fit. The logic's power is left "
                f"out, because the model has no estimate of its own. It is about {LOGIC_MW:g} mW at tt from "
                "the synthesised netlist (Control logic, Size and power)" + self.with_logic() + " The curve "
                "below is tt.\n\n"
                + table(["VIN (V)", "load (mA)", *self.corners], rows)
                + "\n\n![Efficiency and mean VOUT against load at tt](load_sweep.png)")


    def with_logic(self, corner="tt", vin=2.0):
        parts = []
        for load in (SWEEP_LOAD[-1], SWEEP_LOAD[0]):
            found, _ = self.case(corner, f"sweep_{vin:.1f}_{1e3 * load:g}") if corner in self.corners else (None, "")
            if found is None:
                continue
            output_mw = 1e3 * found["vout_mean_v"] * load
            added = 100 * output_mw / (100 * output_mw / found["efficiency_pct"] + LOGIC_MW)
            parts.append(f"from {found['efficiency_pct']:.1f} to {added:.1f} % at {1e3 * load:g} mA")
        if not parts:
            return "."
        return f". Added to the input power, it would take the {corner} figures at VIN {vin:.1f} V " \
               + " and ".join(parts) + "."


def agreement_section(bench_runs, page):
    rows = []
    for corner in page.corners:
        folder = bench_runs.get(corner)
        if folder is None:
            rows.append([corner, page.failed(f"model bench at {corner}", "no run folder")] + [""] * 9)
            continue
        try:
            found, failures = bench_figures(folder)
        except records.RecordError as error:
            rows.append([corner, page.failed(f"model bench at {corner}", str(error))] + [""] * 9)
            continue
        for failure in failures:
            page.failed(f"model bench at {corner}", failure)
        error = found.get("vout_error_mv", math.nan)
        if corner == LEAKAGE_CORNER:
            verdict = "not judged"
        elif not math.isfinite(error):
            verdict = page.failed(f"model agreement at {corner}", "no vout_error_mv")
        elif abs(error) > AGREEMENT_LIMIT_MV:
            verdict = "missed"
            page.misses.append(f"model agreement at {corner}: {error:.1f} mV, limit ±{AGREEMENT_LIMIT_MV:g} mV")
        else:
            verdict = "met"
        digits = {"vout_model_v": 4, "vout_transistor_v": 4, "vout_error_mv": 1, "ripple_model_mv": 1,
                  "ripple_transistor_mv": 1, "packet_fit_residual_pct": 2, "ring_fit_residual_mhz": 2,
                  "ring_band_residual_mhz": 2, "cpu_s": 0}
        cells = [number(found.get(name, math.nan), digits[name]) for name in AGREEMENT]
        rows.append([corner, *cells[:3], verdict, *cells[3:]])
    return ("## Agreement with the transistors\n\n"
            "The model bench fits the blocks at each corner and runs the model and the transistor regulation "
            "at VIN 2.4 V and 3 mA. The error is the model's mean VOUT less the transistors', with a limit of "
            f"±{AGREEMENT_LIMIT_MV:g} mV at tt, slow, slow_cold and fast. The leakage corner fast_hot is run "
            "and recorded but not judged. The residuals are the packet fit's RMS miss and the largest "
            "leave-one-out miss of f(VRING), over all points and within the band. The CPU time is the "
            "whole bench, both ngspice runs included.\n\n"
            + table(["corner", "VOUT model (V)", "VOUT transistors (V)", "error (mV)", "verdict",
                     "ripple model (mV)", "ripple transistors (mV)", "packet residual (%)",
                     "ring residual (MHz)", "ring band residual (MHz)", "CPU (s)"], rows)
            + "\n\n![f(VRING) of the ring at each corner, from the fitted points](ring_f.png)")


def startup_section(startup_out, page):
    label = f"start-up at tt, VIN {COMPARE_VIN:.1f} V, {1e3 * COMPARE_LOAD:g} mA"
    model, reason = page.case("tt", f"startup_{COMPARE_VIN:.1f}_{1e3 * COMPARE_LOAD:g}") \
        if "tt" in page.corners else (None, "no tt records")
    try:
        _, _, transistor, failures = transistor_startup(startup_out)
    except records.RecordError as error:
        transistor, failures = None, [str(error)]
    if model is None:
        page.failed(f"model {label}", reason)
    for failure in failures:
        page.failed(f"transistor {label}", failure)
    rows = []
    for name, text, digits in (("t_inband_us", "in band (us)", 2), ("ready_us", "READY (us)", 2),
                               ("vout_peak_v", "peak VOUT (V)", 3)):
        left = model[name] if model else math.nan
        right = transistor[name] if transistor else math.nan
        rows.append([text, number(left, digits), number(right, digits), number(left - right, digits)])
    return ("## Start-up against the transistors\n\n"
            f"Both start from VOUT 0 V at tt, VIN {COMPARE_VIN:.1f} V, with {1e3 * COMPARE_LOAD:g} mA switched "
            "on at PWR_EN. The transistor run is the start-up bench of the same target. The difference is "
            "the model less the transistors.\n\n"
            + table(["figure", "model", "transistors", "difference"], rows))


def open_cases(page):
    lines = ["## Cases left open on the hand-valued plant", ""]
    found, reason = page.case("fast", f"startup_3.0_{1e3 * LIGHT_LOAD:g}") if "fast" in page.corners \
        else (None, "no fast records")
    if found is None:
        lines.append(f"- Light-load start-up at fast, VIN 3.0 V, 0.1 mA (8.70 us on the plant): the model run "
                     f"failed ({reason}).")
    else:
        value = found["t_inband_us"]
        verdict = "misses" if over(value, INBAND_LIMIT_US) else "meets"
        lines.append(f"- Light-load start-up at fast, VIN 3.0 V, 0.1 mA: VOUT is in band at {number(value, 2)} us "
                     f"on the fitted model, so it {verdict} the {INBAND_LIMIT_US:g} us limit. The plant read "
                     "8.70 us.")
    found, reason = page.case("slow", "linestep_fall_4") if "slow" in page.corners else (None, "no slow records")
    if found is None:
        lines.append(f"- Falling line step at slow, 4 mA (0.753 V on the plant): the model run failed ({reason}).")
    else:
        value = found["mean_min_v"]
        verdict = "below" if value < measure.BAND_LO else "above"
        lines.append(f"- Falling line step at slow, 4 mA: the lowest 1.5 us mean is {number(value, 3)} V on the "
                     f"fitted model, {verdict} the {measure.BAND_LO} V edge of the band. The plant read 0.753 V "
                     "and the transistors 0.762 V (Corners, linestep).")
    return "\n".join(lines)


def page_text(bench_out, records_out, startup_out, command, made_at):
    bench_runs = model_runs(bench_out)
    corners = {}
    for corner in CORNERS:
        path = Path(records_out) / corner / RECORD_FILE
        try:
            corners[corner] = read_records(path)
        except records.RecordError as error:
            corners[corner] = str(error)
    page = Page(corners)
    sections = [agreement_section(bench_runs, page), startup_section(startup_out, page), page.loadstep(),
                page.slotstep(), page.handover(), page.ramp(), page.light_startup(), page.linestep(), page.sweep()]
    commits = sorted({data["commit"] for data in corners.values() if isinstance(data, dict)})
    made = "no commit" if not commits else f"commit {commits[0]}" if len(commits) == 1 else \
        f"commits {', '.join(commits[:-1])} and {commits[-1]}"
    head = ["# Fitted model records", "",
            f"Generated by `python -m vieko.model_records page` for `{command}`. The model and transistor "
            f"benches ran at commit {made_at} and the fitted model's runs at {made} (folders {bench_out}, "
            f"{startup_out} and {records_out}). "
            "Do not edit by hand; run the target again.", "",
            "The model is the real-number model of the analog part with parameters fitted from block "
            "simulations at each corner, driven by the logic's RTL in Icarus. It runs the cases that are "
            "too long for transistors. Every figure below is from the model except those marked as "
            "transistor runs.", ""]
    if page.misses:
        head += [f"{len(page.misses)} cases failed:", "", *[f"- {miss}" for miss in page.misses], ""]
    else:
        head += ["No case failed.", ""]
    text = "\n".join(head) + "\n" + "\n\n".join(sections[:2] + [open_cases(page)] + sections[2:]) + "\n"
    return text, page


# CURVES
def ring_curve(bench_out, png, made_at):
    plt = curves.pyplot()
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    runs = model_runs(bench_out)
    drawn = 0
    for corner in CORNERS:
        params = runs.get(corner)
        if params is None or not (params / "fit" / "params.txt").is_file():
            continue
        volts, hertz = ring_points(params / "fit" / "params.txt")
        axis.plot(volts, 1e-6 * hertz, marker="o", markersize=3, linewidth=0.8, label=corner)
        drawn += 1
    if not drawn:
        raise records.RecordError(f"{bench_out}: no fitted ring points")
    axis.set_title(f"ring fits of make model at commit {made_at}", fontsize=8)
    axis.set_xlabel("VRING (V)", fontsize=8)
    axis.set_ylabel("f (MHz)", fontsize=8)
    axis.tick_params(labelsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def sweep_curve(records_out, png, corner="tt"):
    data = read_records(Path(records_out) / corner / RECORD_FILE)
    plt = curves.pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    for vin in SWEEP_VIN:
        points = [(1e3 * load, data["cases"].get(f"sweep_{vin:.1f}_{1e3 * load:g}", {})) for load in SWEEP_LOAD]
        points = [(load, found) for load, found in points if "error" not in found and found]
        if not points:
            continue
        loads = [load for load, _ in points]
        left.plot(loads, [found["efficiency_pct"] for _, found in points], marker="o", markersize=3,
                  linewidth=0.8, label=f"VIN {vin:.1f} V")
        right.plot(loads, [found["vout_mean_v"] for _, found in points], marker="o", markersize=3,
                   linewidth=0.8, label=f"VIN {vin:.1f} V")
    for axis, label in ((left, "efficiency without logic (%)"), (right, "mean VOUT (V)")):
        axis.set_xlabel("load (mA)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    right.axhspan(measure.BAND_LO, measure.BAND_HI, color="0.9", zorder=0)
    figure.suptitle(f"fitted model at {corner}, make model at commit {data['commit']}", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def ramp_curve(records_out, png):
    plt = curves.pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    commits = set()
    for index, corner in enumerate(CORNERS):
        try:
            data = read_records(Path(records_out) / corner / RECORD_FILE)
        except records.RecordError:
            continue
        for kind, style in zip(RAMP_KINDS, ("-", "--")):
            found = data["cases"].get(f"ramp_{kind}", {})
            if not found or "error" in found:
                continue
            count = int(found["intervals"])
            axis.plot([found[f"temperature_{k}_c"] for k in range(count)], [found[f"mean_{k}_v"] for k in range(count)],
                      linestyle=style, marker="o", markersize=2.5, linewidth=0.8, color=f"C{index}",
                      label=f"{corner}, {RAMP_LABELS[kind]}")
            commits.add(data["commit"])
    if not commits:
        raise records.RecordError(f"{records_out}: no temperature ramp")
    axis.axhspan(measure.BAND_LO, measure.BAND_HI, color="0.9", zorder=0)
    axis.set_title(f"temperature ramp, make model at commit {', '.join(sorted(commits))}", fontsize=8)
    axis.set_xlabel("interval mean temperature (C)", fontsize=8)
    axis.set_ylabel("interval mean VOUT (V)", fontsize=8)
    axis.tick_params(labelsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vieko.model_records")
    commands = parser.add_subparsers(dest="command", required=True)
    corner = commands.add_parser("run", help="run every case on one params file")
    corner.add_argument("--params", required=True, help="params.txt written by the model bench's fit")
    corner.add_argument("--out", required=True, help="folder for the model's runs, emptied first")
    corner.add_argument("--jobs", type=int, default=3)
    page = commands.add_parser("page", help="write the records page and its curves")
    page.add_argument("--bench", required=True, help="the --out folder of the model bench")
    page.add_argument("--startup", required=True, help="the --out folder of the transistor start-up at tt")
    page.add_argument("--records", required=True, help="folder of one run folder per corner")
    page.add_argument("--made-at", required=True, help="the commit of the bench runs")
    page.add_argument("--command", default="make model", help="the command named on the page")
    page.add_argument("--page", required=True)
    page.add_argument("--sweep-png", required=True)
    page.add_argument("--ring-png", required=True)
    page.add_argument("--ramp-png", required=True)
    args = parser.parse_args(argv)

    if args.command == "run":
        try:
            result = run_corner(args.params, args.out, args.jobs)
        except (FitError, OSError, IndexError) as error:
            print(f"model_records: FAIL: {error}", file=sys.stderr)
            return 1
        failed = [name for name, found in result["cases"].items() if "error" in found]
        for name in failed:
            print(f"model_records: {name}: {result['cases'][name]['error']}", file=sys.stderr)
        print(f"model_records: {len(result['cases'])} cases, {len(failed)} failed to run or measure")
        return 0

    try:
        text, record = page_text(args.bench, args.records, args.startup, args.command, args.made_at)
        Path(args.page).write_text(text)
    except (records.RecordError, OSError) as error:
        print(f"model_records: FAIL: {error}", file=sys.stderr)
        return 1
    status = 0
    for draw, png in ((lambda png: ring_curve(args.bench, png, args.made_at), args.ring_png),
                      (lambda png: sweep_curve(args.records, png), args.sweep_png),
                      (lambda png: ramp_curve(args.records, png), args.ramp_png)):
        try:
            draw(png)
        except (records.RecordError, RuntimeError, OSError, KeyError) as error:
            print(f"model_records: FAIL: {png}: {error}", file=sys.stderr)
            status = 1
    for miss in record.misses:
        print(f"model_records: {miss}", file=sys.stderr)
    print(f"model_records: {args.page} written, {len(record.misses)} cases failed")
    return 1 if record.misses or status else status


if __name__ == "__main__":
    sys.exit(main())
