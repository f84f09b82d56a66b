import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vieko import measure, waveform
from vieko.fit import ROOT, FitError

SOURCES = ("rtl/vieko_ctrl.sv", "model/vieko_model.sv", "model/tb_scenario.sv")
COLUMNS = ("time", "vout", "phase", "pwr_en", "ready", "vin", "iload", "energy_vin", "energy_vdd",
           "energy_quiescent", "energy_out")

# LOAD STEP
# 0.5 to 4 mA in 10 ns and back 3 us later, once at each of the eight clock cycles of the window
STEP_AT_NS = 6000.0
STEP_RAMP_NS = 10.0
STEP_HOLD_NS = 3000.0
CYCLE_NS = 20.0
PHASES = 8

# LINE STEP
LINE_AT_NS = 3900.0
LINE_RAMP_NS = 1000.0
LINE_AFTER_NS = 3000.0
LINE_LOAD = 4e-3
LINE_SETTLE = 0.75e-6           # s after the ramp's end where the 1.5 us mean is first judged

# SWEEP
SWEEP_VIN = (2.0, 2.4, 3.0)
SWEEP_LOAD = (0.1e-3, 0.5e-3, 1e-3, 2e-3, 3e-3, 4e-3)
REGULATION_PERIODS = 2


class Scenario:
    def __init__(self, name, rows, stop_ns, vout0):
        self.name, self.rows, self.stop_ns, self.vout0 = name, rows, stop_ns, vout0


def compile_bench(directory):
    binary = Path(directory) / "tb_scenario.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / path) for path in SOURCES]],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run(binary, params, directory, scenario):
    stimulus = Path(directory) / f"{scenario.name}.stim"
    record = Path(directory) / f"{scenario.name}.txt"
    stimulus.write_text("".join(f"{t:.3f} {vin:.4f} {load:.6e}\n" for t, vin, load in scenario.rows))
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+stimulus={stimulus}",
                             f"+record={record}", f"+vout0={scenario.vout0}", f"+stop={scenario.stop_ns}"],
                            cwd=directory, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise FitError(f"{scenario.name}: model run failed: {(result.stdout + result.stderr).strip()}")
    return waveform.read(record, COLUMNS)


# SCENARIOS
def loadstep(phase, vin=2.4):
    start = STEP_AT_NS + phase * CYCLE_NS
    back = start + STEP_HOLD_NS
    rows = [(0.0, vin, 0.5e-3), (start, vin, 0.5e-3), (start + STEP_RAMP_NS, vin, 4e-3),
            (back, vin, 4e-3), (back + STEP_RAMP_NS, vin, 0.5e-3)]
    return Scenario(f"loadstep_{phase}", rows, back + STEP_HOLD_NS + 100.0, 0.0)


def startup_light():
    return Scenario("startup_light", [(0.0, 3.0, 0.1e-3)], 12000.0, 0.0)


def linestep(rising):
    start, end = (2.0, 3.0) if rising else (3.0, 2.0)
    rows = [(0.0, start, LINE_LOAD), (LINE_AT_NS, start, LINE_LOAD), (LINE_AT_NS + LINE_RAMP_NS, end, LINE_LOAD)]
    return Scenario(f"linestep_{'rise' if rising else 'fall'}", rows,
                    LINE_AT_NS + LINE_RAMP_NS + LINE_AFTER_NS + 100.0, 0.8)


def sweep(vin, load):
    # At 0.1 mA and VIN 3.0 V a toggle is 5.6 us apart, so two whole periods need 30 us
    stop = 30000.0 if load < 0.3e-3 else 10500.0 if load < 1e-3 and vin > 2.5 else 7500.0
    return Scenario(f"sweep_{vin:.1f}_{1e3 * load:g}", [(0.0, vin, load)], stop, 0.8)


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
    rises = measure.crossings(t, wave["ready"], 0.5)
    ready = rises[0][rises[1] > 0]
    return {"t_inband_us": 1e6 * (measure.in_band_since(t, vout) - measure.EN_TIME),
            "vout_peak_v": float(vout.max()),
            "ready_us": 1e6 * (ready[0] - measure.EN_TIME) if ready.size else float("nan")}


def measure_linestep(wave):
    t, vout = wave["time"], wave["vout"]
    ramp_end = measure.EN_TIME + (LINE_AT_NS + LINE_RAMP_NS) * 1e-9
    times, means = measure.moving_mean(t, vout)
    after = times >= ramp_end - LINE_RAMP_NS * 1e-9 + LINE_SETTLE
    if not after.any():
        raise measure.MeasureError("no 1.5 us mean after the line step")
    return {"mean_min_v": float(means[after].min()), "mean_max_v": float(means[after].max())}


def measure_regulation(wave):
    t = wave["time"]
    toggles = measure.toggle_times(t, wave["phase"], 0.5)
    t0, t1 = measure.whole_period_window(toggles, enable_time(wave) + measure.REGULATION_DELAY,
                                         measure.MEAN_SPAN, REGULATION_PERIODS)
    energy_in = wave["energy_vin"] + wave["energy_vdd"] + wave["energy_quiescent"]
    supplied = np.diff(measure.value_at(t, energy_in, [t0, t1]))[0]
    delivered = np.diff(measure.value_at(t, wave["energy_out"], [t0, t1]))[0]
    return {"vout_mean_v": measure.mean(t, wave["vout"], t0, t1),
            "efficiency_pct": 100 * delivered / supplied}


# TABLES
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(rows_item for rows_item in row) + " |" for row in rows]
    return "\n".join(lines)


def number(value, digits):
    return "n/a" if not np.isfinite(value) else f"{value:.{digits}f}"


def records(params, directory, jobs=3):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    binary = compile_bench(directory)
    scenarios = [loadstep(phase) for phase in range(PHASES)] + [startup_light(), linestep(True), linestep(False)]
    scenarios += [sweep(vin, load) for vin in SWEEP_VIN for load in SWEEP_LOAD]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        waves = dict(zip([s.name for s in scenarios],
                         pool.map(lambda scenario: run(binary, params, directory, scenario), scenarios)))

    sections = []
    rows, failures = [], 0
    for phase in range(PHASES):
        try:
            found = measure_loadstep(waves[f"loadstep_{phase}"], phase)
            rows.append([f"{phase}", number(found["droop_mv"], 0), number(found["settle_up_us"], 2),
                         number(found["settle_down_us"], 2)])
        except measure.MeasureError as error:
            failures += 1
            rows.append([f"{phase}", "failed", str(error), ""])
    sections.append("## Load step 0.5 to 4 mA at VIN 2.4 V\n\nThe step starts at each clock cycle of the "
                    "eight-cycle window in turn. A settling time of 0.00 us means that the 1.5 us mean "
                    "never left the band.\n\n"
                    + table(["cycle", "droop (mV)", "settling up (us)", "settling down (us)"], rows))

    try:
        found = measure_startup(waves["startup_light"])
        rows = [[number(found["t_inband_us"], 2), number(found["vout_peak_v"], 3), number(found["ready_us"], 2)]]
    except measure.MeasureError as error:
        failures += 1
        rows = [["failed", str(error), ""]]
    sections.append("## Start-up at 0.1 mA, VIN 3.0 V\n\n"
                    + table(["in band (us)", "peak VOUT (V)", "READY (us)"], rows))

    rows = []
    for name, label in (("linestep_rise", "2.0 to 3.0 V"), ("linestep_fall", "3.0 to 2.0 V")):
        try:
            found = measure_linestep(waves[name])
            rows.append([label, number(found["mean_min_v"], 3), number(found["mean_max_v"], 3)])
        except measure.MeasureError as error:
            failures += 1
            rows.append([label, "failed", str(error)])
    sections.append("## Line steps in 1 us at 4 mA\n\n"
                    + table(["VIN", "lowest 1.5 us mean (V)", "highest 1.5 us mean (V)"], rows))

    rows = []
    for load in SWEEP_LOAD:
        row = [f"{1e3 * load:g}"]
        for vin in SWEEP_VIN:
            try:
                found = measure_regulation(waves[f"sweep_{vin:.1f}_{1e3 * load:g}"])
                row.append(f"{found['vout_mean_v']:.3f} / {found['efficiency_pct']:.1f}")
            except measure.MeasureError as error:
                failures += 1
                row.append(f"failed: {error}")
        rows.append(row)
    sections.append("## Mean VOUT and efficiency against load\n\nEach cell gives the mean VOUT (V) and the "
                    "efficiency (%) over whole toggle periods from 2.5 us after PWR_EN. The efficiency leaves "
                    "out the logic's power.\n\n"
                    + table(["load (mA)"] + [f"VIN {vin:.1f} V" for vin in SWEEP_VIN], rows))
    return "\n\n".join(sections) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vieko.model_records")
    parser.add_argument("--params", required=True, help="params.txt written by python -m vieko.fit")
    parser.add_argument("--out", required=True, help="folder for the model's runs")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--command", default="python -m vieko.model_records", help="command named in the tables")
    args = parser.parse_args(argv)
    try:
        params = Path(args.params).resolve()
        first = params.read_text().splitlines()[0]
        text, failures = records(params, args.out, args.jobs)
    except (FitError, OSError, IndexError, waveform.WaveformError, measure.MeasureError) as error:
        print(f"model_records: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"# Fitted model runs\n\nRuns of the fitted model with the logic, made by {args.command} "
          f"with {args.params} ({first.lstrip('# ')}).\n\n{text}", end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
