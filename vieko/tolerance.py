import argparse
import re
import sys
from pathlib import Path

import numpy as np

from vieko import fit, measure, records, waveform
from vieko.drift_bench import DriftError, complete
from vieko.fit import FitError, ROOT
from vieko.model_bench import cpu_seconds, put

STAGE_DECK = ROOT / "benches" / "tolerance_stage.sp"
CORE_DECK = ROOT / "benches" / "tolerance_core.sp"

# Name, trtol and maximum step of each setting; the first is the reference
SETTINGS = (("ref", 1, "0.1n"), ("t1", 1, "1n"), ("t3", 3, "1n"), ("t7", 7, "1n"))
STAGE_VIN = (2.0, 3.0)          # V
CORE_VRING = (0.78, 0.80, 0.82, 0.84)     # V
STAGE_TOGGLES = 9
STAGE_COLUMNS = ("time", "phase", "vin", "vdd", "cp", "cn", "iout", "ivin", "ivdd")
CORE_COLUMNS = ("time", "ring_count", "vring", "vdd")
WINDOW_START = 110e-9           # s, a CLK edge 90 ns after the ring starts
WINDOWS = 10
CALIBRATION_VRING = 0.80        # V, the core's point nearest VREF

NUMBER = r"[-+0-9.eE]+"
OVERRIDE = re.compile(rf"^Override trtol to ({NUMBER}) for xspice", re.MULTILINE)
TIME_POINTS = re.compile(r"^Transient timepoints\s*=\s*(\d+)\s*$", re.MULTILINE)
ANALYSIS_TIME = re.compile(rf"^Total analysis time \(seconds\)\s*=\s*({NUMBER})\s*$", re.MULTILINE)
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})\s*$", re.MULTILINE)


class ToleranceError(Exception):
    pass


# RUN LOG
# The override line proves that the setting reached the run
def run_cost(text, tolerance):
    found = OVERRIDE.findall(text)
    if len(found) != 1:
        raise ToleranceError(f"{len(found)} trtol override lines in the log, one expected")
    if float(found[0]) != tolerance:
        raise ToleranceError(f"the log overrides trtol to {found[0]}, {tolerance:g} expected")
    points, seconds = TIME_POINTS.findall(text), ANALYSIS_TIME.findall(text)
    if len(points) != 1 or len(seconds) != 1:
        raise ToleranceError(f"{len(points)} time point and {len(seconds)} analysis time lines, one each expected")
    cost = {"cpu_s": float(seconds[0]), "points": int(points[0])}
    if not (np.isfinite(cost["cpu_s"]) and cost["cpu_s"] > 0 and cost["points"] > 0):
        raise ToleranceError(f"run cost {cost} is not positive")
    return cost


# POWER STAGE
# Charges per toggle interval with the static current before the first toggle taken out
def stage_figures(wave, vin, vdd, toggle_count=STAGE_TOGGLES):
    t = wave["time"]
    toggles = measure.toggle_times(t, wave["phase"], 0.5 * vdd)
    if len(toggles) != toggle_count:
        raise ToleranceError(f"{len(toggles)} toggles, {toggle_count} expected")
    edges = np.append(toggles, t[-1])
    charges = {}
    for name in ("iout", "ivin", "ivdd"):
        static = fit.static_current(t, wave[name], toggles[0])
        charges[name] = fit.interval_charges(t, wave[name], edges) - static * np.diff(edges)
    packets = charges["iout"]
    if not np.all(packets > 0):
        raise ToleranceError(f"packet charges {packets} are not all positive")
    evin = vin * charges["ivin"].sum() / len(toggles)
    evdd = vdd * charges["ivdd"].sum() / len(toggles)
    if not (evin > 0 and evdd > 0):
        raise ToleranceError(f"energy per toggle from VIN {evin:e} J or VDD {evdd:e} J is not positive")
    return {"packets": packets, "q": float(packets.mean()), "evin": evin, "evdd": evdd,
            "cn": measure.cn_min(wave["cn"]), "hv": measure.hv_max(wave["vin"], wave["cp"], wave["cn"])}


# SENSOR CORE
# Both edges in each window, as the logic counts them, and the same count per window from the
# mean edge spacing over whole ring periods, which is not quantised
def core_figures(wave, vdd, start=WINDOW_START, windows=WINDOWS):
    t = wave["time"]
    stop = start + windows * fit.WINDOW_S
    if not (t[0] <= start and stop <= t[-1]):
        raise ToleranceError(f"windows from {start:e} to {stop:e} s lie outside the record")
    edges, _ = measure.crossings(t, wave["ring_count"], 0.5 * vdd)
    bounds = start + fit.WINDOW_S * np.arange(windows + 1)
    counts = np.diff(np.searchsorted(edges, bounds))
    inside = edges[(edges >= start) & (edges < stop)]
    if np.any(counts < 2) or len(inside) < 3:
        raise ToleranceError(f"window counts {counts}: the ring does not run")
    gaps = np.diff(inside)
    if gaps.max() > 3 * np.median(gaps):
        raise ToleranceError(f"a {1e9 * gaps.max():.2f} ns gap between ring edges, median "
                             f"{1e9 * np.median(gaps):.2f} ns")
    intervals = len(inside) - 1 - (len(inside) - 1) % 2
    rate = intervals * fit.WINDOW_S / (inside[intervals] - inside[0])
    if abs(rate - counts.mean()) > 1:
        raise ToleranceError(f"windows count {counts.mean():g} against {rate:g} from the edge spacing")
    return {"count": float(counts.mean()), "rate": float(rate), "counts": counts}


# Counts per volt at each point, from the reference's curve
def count_slope(volts, rates):
    volts, rates = np.asarray(volts, dtype=float), np.asarray(rates, dtype=float)
    if len(volts) < 2 or np.any(np.diff(volts) <= 0):
        raise ToleranceError("VRING points must rise")
    slope = np.gradient(rates, volts)
    if not np.all(slope > 0):
        raise ToleranceError(f"the count does not rise with VRING ({rates})")
    return slope


# DIFFERENCES FROM THE REFERENCE
def largest(values):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def stage_differences(found, reference):
    return {"q_diff_pc": 1e12 * (found["q"] - reference["q"]),
            "qtoggle_diff_pc": 1e12 * largest(found["packets"] - reference["packets"]),
            "cn_diff_mv": 1e3 * (found["cn"] - reference["cn"]),
            "hv_diff_mv": 1e3 * (found["hv"] - reference["hv"]),
            "evin_diff_pj": 1e12 * (found["evin"] - reference["evin"]),
            "evdd_diff_pj": 1e12 * (found["evdd"] - reference["evdd"])}


def core_differences(found, reference, slope):
    return {"count_diff": found["count"] - reference["count"],
            "rate_diff_mv": 1e3 * (found["rate"] - reference["rate"]) / slope}


# RUNS
def run_deck(directory, deck, header, netlist, lines):
    return fit.run_ngspice(directory, "run", complete(deck, header, netlist, lines), f"{Path(directory).name} deck")


def stage_label(vin):
    return f"vin{vin:g}".replace(".", "v")


def core_label(vring):
    return f"{round(100 * vring):03d}"


def run_stage(directory, header, netlist, vdd, setting, vin):
    name, tolerance, step = setting
    folder = Path(directory) / f"stage_{stage_label(vin)}_{name}"
    text = run_deck(folder, STAGE_DECK, header, netlist,
                    [f".param vin={vin:g} tolerance={tolerance} max_step={step}"])
    cost = run_cost(text, tolerance)
    found = stage_figures(waveform.read(folder / "wave.txt", STAGE_COLUMNS), vin, vdd)
    return found, cost


def run_core(directory, header, netlist, vdd, setting, vring):
    name, tolerance, step = setting
    folder = Path(directory) / f"core_{core_label(vring)}_{name}"
    text = run_deck(folder, CORE_DECK, header, netlist,
                    [f".param vring_held={vring:g} tolerance={tolerance} max_step={step}"])
    cost = run_cost(text, tolerance)
    found = core_figures(waveform.read(folder / "wave.txt", CORE_COLUMNS), vdd)
    return found, cost


ERRORS = (ToleranceError, DriftError, FitError, measure.MeasureError, waveform.WaveformError, ValueError, OSError)


def bench(directory, header, netlist, vdd):
    stage, core, failures = {}, {}, []
    for setting in SETTINGS:
        name = setting[0]
        for vin in STAGE_VIN:
            label = f"stage_{stage_label(vin)}_{name}"
            try:
                found, cost = run_stage(directory, header, netlist, vdd, setting, vin)
            except ERRORS as error:
                failures.append(f"{label}: {error}")
                continue
            stage[vin, name] = found
            put(f"stage_q_{stage_label(vin)}_{name}_pc", 1e12 * found["q"])
            put(f"stage_cn_{stage_label(vin)}_{name}_v", found["cn"])
            put(f"stage_hv_{stage_label(vin)}_{name}_v", found["hv"])
            put(f"stage_evin_{stage_label(vin)}_{name}_pj", 1e12 * found["evin"])
            put(f"stage_evdd_{stage_label(vin)}_{name}_pj", 1e12 * found["evdd"])
            put(f"stage_cpu_{stage_label(vin)}_{name}_s", cost["cpu_s"])
            put(f"stage_points_{stage_label(vin)}_{name}", cost["points"])
        for vring in CORE_VRING:
            label = f"core_{core_label(vring)}_{name}"
            try:
                found, cost = run_core(directory, header, netlist, vdd, setting, vring)
            except ERRORS as error:
                failures.append(f"{label}: {error}")
                continue
            core[vring, name] = found
            put(f"core_count_{core_label(vring)}_{name}", found["count"])
            put(f"core_rate_{core_label(vring)}_{name}", found["rate"])
            put(f"core_cpu_{core_label(vring)}_{name}_s", cost["cpu_s"])
            put(f"core_points_{core_label(vring)}_{name}", cost["points"])

    # DIFFERENCES
    reference = SETTINGS[0][0]
    try:
        slope = count_slope(CORE_VRING, [core[vring, reference]["rate"] for vring in CORE_VRING])
    except KeyError:
        slope = None
        failures.append("core: no reference curve, so no count converts to VOUT")
    except ToleranceError as error:
        slope = None
        failures.append(f"core: {error}")
    for name, _, _ in SETTINGS[1:]:
        collected = {}
        for vin in STAGE_VIN:
            if (vin, name) in stage and (vin, reference) in stage:
                for figure, value in stage_differences(stage[vin, name], stage[vin, reference]).items():
                    put(f"stage_{figure.replace('_diff', f'_{stage_label(vin)}_{name}_diff')}", value)
                    collected.setdefault(f"stage_{figure}", []).append(value)
        shifts = {}
        for k, vring in enumerate(CORE_VRING):
            if slope is not None and (vring, name) in core and (vring, reference) in core:
                for figure, value in core_differences(core[vring, name], core[vring, reference], slope[k]).items():
                    put(f"core_{figure.replace('_diff', f'_{core_label(vring)}_{name}_diff')}", value)
                    collected.setdefault(f"core_{figure}", []).append(value)
                shifts[vring] = collected["core_rate_diff_mv"][-1]

        # Calibration counts VREF on the same ring, so what reaches VOUT is the shift at each level
        # less the shift at the calibration level
        if CALIBRATION_VRING in shifts:
            for vring, shift in shifts.items():
                value = shift - shifts[CALIBRATION_VRING]
                put(f"core_cal_{core_label(vring)}_{name}_diff_mv", value)
                collected.setdefault("core_cal_diff_mv", []).append(value)
        for figure, values in collected.items():
            put(figure.replace("_diff", f"_{name}_diff"), largest(values))
    return failures


# PAGE
# Each row that a setting could move: its limit, its worst figure in the sign-off at commit
# 4af375c (the committed records, or the plan's figure where no record holds it), its margin in
# its own unit, and what of the pieces moves it
MARGINS = (
    ("vout_mean", "0.76 to 0.84 V", "0.793 to 0.805 V", 33.0, "mV", "core_raw"),
    ("ripple", "at most 80 mV", "65.6 mV (fast, VIN 3.0 V, 4 mA)", 14.4, "mV", "packet"),
    ("efficiency", "at least 55 %", "56.4 % (fast_hot, VIN 2.0 V, 4 mA)", 1.4, "points", "efficiency"),
    ("droop", "at most 150 mV", "112.5 mV (slow, VIN 3.0 V)", 37.5, "mV", "droop"),
    ("linestep means", "0.76 to 0.84 V", "0.7613 V (slow, VIN falling, 4 mA)", 1.3, "mV", "core_raw"),
    ("light_load_power", "at most 1.0 mW", "0.654 mW (tt, VIN 2.4 V, 0.1 mA)", 0.346, "mW", "light_load"),
    ("typical_run", "at most 40 mV", "10.9 mV (tt, VIN 2.4 V, 3 mA)", 29.1, "mV", "core_raw"),
    ("handover_step", "-5 to 5 mV", "0.99 mV (tt, VIN 2.4 V, 3 mA)", 4.0, "mV", "core_raw"),
    ("drift_after", "0.79 to 0.81 V", "0.7963 V (slow)", 6.3, "mV", "core_raw"),
    ("model_agreement", "-15 to 15 mV", "5.1 mV (slow, VIN 2.4 V, 3 mA)", 9.9, "mV", "core_raw"),
    ("CN", "at least -0.3 V", "-0.204 V (start-up, slow, VIN 3.0 V)", 96.0, "mV", "cn"),
    ("thick-oxide voltage", "at most 3.3 V", "3.18 V", 120.0, "mV", "hv"),
)
EFFICIENCY_WORST = 56.4         # %, the efficiency row's worst figure
LIGHT_LOAD_WORST = 0.654        # mW, the light-load row's worst figure

# The benches that hold a closed loop, with the rows above that each carries
BENCH_ROWS = (
    ("regulation", ("vout_mean", "ripple", "efficiency")),
    ("loadstep", ("droop",)),
    ("linestep", ("linestep means",)),
    ("lightload", ("light_load_power",)),
    ("typ", ("typical_run",)),
    ("handover", ("handover_step",)),
    ("drift", ("drift_after",)),
    ("model", ("model_agreement",)),
)
DEVICE_ROWS = ("CN", "thick-oxide voltage")
SETTING_NAMES = {"ref": "reference", "t1": "trtol 1", "t3": "trtol 3", "t7": "trtol 7"}


class PageError(Exception):
    pass


def command_figures(out):
    root = Path(out) / "spec" / "tolerance"
    if not root.is_dir():
        raise PageError(f"no run of tolerance in {out}")
    corners = {}
    for folder in sorted(root.iterdir()):
        if not folder.is_dir():
            continue
        corner = folder.name.split("_vin_")[0]
        log = folder / "command.log"
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise PageError(f"{log}: cannot read ({error.strerror or error})") from error
        corners[corner] = ({name: float(value) for name, value in FIGURE.findall(text)},
                           re.findall(r"^tolerance: FAIL: (.*)$", text, re.MULTILINE))
    if not corners:
        raise PageError(f"no run folder of tolerance in {root}")
    return corners


# What each row's figure moves by at one setting and corner, in the row's own unit, or None
# where a figure is missing
def effects(found, name):
    def get(key):
        return found.get(key)

    def ratio_shift(key):
        worst = 0.0
        for vin in STAGE_VIN:
            label = stage_label(vin)
            values = [get(f"stage_{part}_{label}_{setting}_pj") for setting in ("ref", name)
                      for part in ("evin", "evdd")]
            charges = [get(f"stage_q_{label}_{setting}_pc") for setting in ("ref", name)]
            if None in values or None in charges:
                return None
            energy = (values[0] + values[1], values[2] + values[3])
            if key == "energy":
                shift = energy[1] / energy[0] - 1
            else:
                shift = (charges[1] / energy[1]) / (charges[0] / energy[0]) - 1
            worst = max(worst, abs(shift))
        return worst

    packet = get(f"stage_qtoggle_{name}_diff_pc")
    core_raw, core_cal = get(f"core_rate_{name}_diff_mv"), get(f"core_cal_{name}_diff_mv")
    cn, hv = get(f"stage_cn_{name}_diff_mv"), get(f"stage_hv_{name}_diff_mv")
    packet_mv = None if packet is None else abs(packet) * 1e-12 / measure.C_OUT * 1e3
    efficiency, energy = ratio_shift("efficiency"), ratio_shift("energy")
    return {"core_raw": None if core_raw is None else abs(core_raw),
            "core_cal": None if core_cal is None else abs(core_cal),
            "packet": packet_mv,
            "droop": None if packet_mv is None or core_raw is None else packet_mv + abs(core_raw),
            "efficiency": None if efficiency is None else EFFICIENCY_WORST * efficiency,
            "light_load": None if energy is None else LIGHT_LOAD_WORST * energy,
            "cn": None if cn is None else abs(cn),
            "hv": None if hv is None else abs(hv)}


def worst_effects(corners, name):
    worst = {}
    for found, _ in corners.values():
        for key, value in effects(found, name).items():
            if key not in worst or worst[key] is not None and (value is None or value > worst[key]):
                worst[key] = value
    return worst


def allowed(worst, rows):
    margins = {row[0]: row for row in MARGINS}
    for row in (*rows, *DEVICE_ROWS):
        value = worst[margins[row][5]]
        if value is None or not value < 0.1 * margins[row][3]:
            return False
    return True


def corner_order(name):
    return records.CORNERS.index(name) if name in records.CORNERS else len(records.CORNERS)


def spoken(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def number(value, digits=4, sign=False):
    if value is None:
        return "-"
    return f"{value:+.{digits}g}" if sign else f"{value:.{digits}g}"


PAGE_ROWS = []
for _vin in STAGE_VIN:
    _label, _volts = stage_label(_vin), f"VIN {_vin:.1f} V"
    PAGE_ROWS += [
        (f"Packet charge per toggle, {_volts} (pC)", f"stage_q_{_label}_{{}}_pc", f"stage_q_{_label}_{{}}_diff_pc"),
        (f"Largest change of one packet, {_volts} (pC)", None, f"stage_qtoggle_{_label}_{{}}_diff_pc"),
        (f"Lowest CN, {_volts} (V, change in mV)", f"stage_cn_{_label}_{{}}_v", f"stage_cn_{_label}_{{}}_diff_mv"),
        (f"Highest thick-oxide voltage, {_volts} (V, change in mV)", f"stage_hv_{_label}_{{}}_v",
         f"stage_hv_{_label}_{{}}_diff_mv"),
        (f"VIN energy per toggle, {_volts} (pJ)", f"stage_evin_{_label}_{{}}_pj", f"stage_evin_{_label}_{{}}_diff_pj"),
        (f"VDD energy per toggle, {_volts} (pJ)", f"stage_evdd_{_label}_{{}}_pj", f"stage_evdd_{_label}_{{}}_diff_pj"),
        (f"Stage run, {_volts}: CPU (s)", f"stage_cpu_{_label}_{{}}_s", None),
        (f"Stage run, {_volts}: time points", f"stage_points_{_label}_{{}}", None),
    ]
for _vring in CORE_VRING:
    _label, _volts = core_label(_vring), f"VOUT {_vring:.2f} V"
    PAGE_ROWS += [
        (f"Count per window from the edge spacing, {_volts} (change in mV of VOUT)", f"core_rate_{_label}_{{}}",
         f"core_rate_{_label}_{{}}_diff_mv"),
        (f"Change after calibration, {_volts} (mV)", None, f"core_cal_{_label}_{{}}_diff_mv"),
        (f"Mean of the windows' counts, {_volts}", f"core_count_{_label}_{{}}", f"core_count_{_label}_{{}}_diff"),
        (f"Core run, {_volts}: CPU (s)", f"core_cpu_{_label}_{{}}_s", None),
        (f"Core run, {_volts}: time points", f"core_points_{_label}_{{}}", None),
    ]


def corner_table(found):
    heads = [SETTING_NAMES[name] for name, _, _ in SETTINGS]
    lines = [f"| Figure | {' | '.join(heads)} |", "|---" * (len(heads) + 1) + "|"]
    for label, value_key, diff_key in PAGE_ROWS:
        cells = []
        for name, _, _ in SETTINGS:
            value = None if value_key is None else found.get(value_key.format(name))
            if name == SETTINGS[0][0]:
                cells.append(number(value, 6))
                continue
            diff = None if diff_key is None else found.get(diff_key.format(name))
            if diff_key is None:
                cells.append(number(value, 6))
            elif value_key is None:
                cells.append(number(diff, 3, sign=True))
            else:
                cells.append(f"{number(value, 6)} ({number(diff, 3, sign=True)})")
        lines.append(f"| {label} | {' | '.join(cells)} |")
    return lines


def page(out, command, made_at=None, spread=None, spread_made_at=None):
    corners = command_figures(out)
    lines = [f"Generated by `python3 -m vieko.tolerance page` from the runs of `{command}` at commit "
             f"{made_at or records.commit()} (folder {out}). Do not edit by hand; run the target again.", "",
             "# Integration tolerance", "",
             "Every converter deck holds XSPICE devices (the co-simulated logic and its bridges), and any "
             "of them makes ngspice lower trtol from 7 to 1 for the whole circuit. `set xtrtol=N` in the "
             "control block, before `tran`, sets the value used instead. A closed-loop run cannot show by "
             "itself that a looser value is safe, because one ring edge moved by a picosecond moves a toggle "
             "by a cycle and two runs then follow different sequences. We therefore run two open-loop pieces "
             "of the converter, where one run is deterministic, each with the converter's own bridges so that "
             "the override means the same as in the converter:", "",
             "- The power stage with its shifters, drivers and non-overlap, VIN through the converter's "
             "package, VOUT held at 0.8 V through 0.1 ohm, toggled by a fixed PHASE pattern from a digital "
             "source through a dac_bridge and the kit inverter (20, 40, 80 and 150 ns spacings, each "
             "series to parallel and parallel to series), at VIN 2.0 and 3.0 V (benches/tolerance_stage.sp).",
             "- The extracted sensor core (sense_mux and ring) with VOUT held at 0.78, 0.80, 0.82 and 0.84 V, "
             "its ring counted through the kit inverter and the adc_bridge as in the converter, both edges, "
             "over ten windows of eight 50 MHz cycles (benches/tolerance_core.sp).", "",
             "Each piece runs with trtol 1 and a 0.1 ns maximum step (the reference), then with trtol 1, 3 "
             "and 7 at the benches' own step settings (`tran 0.25n TSTOP 0 1n`). The command bench "
             "`python -m vieko.tolerance` runs them all at each corner.", "",
             "## Figures", "",
             "Each cell gives the figure and, in parentheses, its change from the reference. The packet "
             "charge is the mean over the nine toggles of the charge into VOUT, with the static current "
             "before the first toggle taken out, and the energies are per toggle at the sources. The count "
             "per window from the edge spacing is 2 x 160 ns x f over whole ring periods and is not "
             "quantised. Its change is given in mV of VOUT through the reference's local slope. Calibration "
             "counts VREF on the same ring in the same run, so the change after calibration is the change "
             "at each level less the change at 0.80 V.", ""]
    for corner in sorted(corners, key=corner_order):
        found, failures = corners[corner]
        lines += [f"### {corner}", "", *corner_table(found), ""]
        if failures:
            lines += ["Failures of this run:", "", *[f"- {failure}" for failure in failures], ""]

    lines += ["## Margins", "",
              "A row's figure may move by less than a tenth of its margin. The worst figures are those of the "
              "sign-off at commit 4af375c. The shift of each row is the largest over both corners and all "
              "points of the pieces, taken as follows:", "",
              "- Every row on VOUT's level takes the count's change itself. The regulation runs calibrate on "
              "VREF with the same ring, but the closed-loop spread below shows that calibration does not "
              "cancel the change. The drift bench's code comes from the core's own deck, which holds no "
              "XSPICE device and so runs at trtol 7 with 20 and 50 ps steps.",
              "- Ripple takes the largest change of one packet on 10.4 nF.",
              "- Droop takes that and the count's change.",
              f"- Efficiency takes the relative change of packet charge over input energy, times "
              f"{EFFICIENCY_WORST:g} %.",
              f"- Light-load power takes the relative change of input energy per toggle, times "
              f"{LIGHT_LOAD_WORST:g} mW.",
              "- CN and the thick-oxide voltage take their own changes.", ""]
    settings = [name for name, _, _ in SETTINGS[1:]]
    worst = {name: worst_effects(corners, name) for name in settings}
    lines += ["The last three columns give the shift in the margin's unit.", "",
              "| Row | Limit | Worst | Margin | A tenth | " + " | ".join(SETTING_NAMES[name] for name in settings) + " |",
              "|---" * (5 + len(settings)) + "|"]
    for row, limit, figure, margin, unit, part in MARGINS:
        shifts = " | ".join(number(worst[name][part], 3) for name in settings)
        lines.append(f"| {row} | {limit} | {figure} | {margin:g} {unit} | {0.1 * margin:.3g} {unit} | {shifts} |")

    lines += ["", "## Benches", ""]
    table = ["| Bench | Rows | " + " | ".join(SETTING_NAMES[name] for name in settings) + " |",
             "|---" * (2 + len(settings)) + "|"]
    verdicts = {}
    for bench, rows in BENCH_ROWS:
        verdicts[bench] = {name: allowed(worst[name], rows) for name in settings}
        table.append(f"| {bench} | {', '.join(rows)} | "
                     + " | ".join("within" if verdicts[bench][name] else "beyond" for name in settings) + " |")
    lines += ["A bench's column reads within where every figure that bears on its rows, and on CN and the "
              "thick-oxide voltage, moves by less than a tenth of the row's margin.", "", *table, ""]
    verdict_sentences, notes = [], []
    for name in ("t7", "t3"):
        benches = [bench for bench, verdict in verdicts.items()
                   if verdict[name] and not (name == "t3" and verdict["t7"])]
        if benches:
            verdict_sentences.append(f"The pieces allow {SETTING_NAMES[name]} on the {spoken(benches)} "
                                     f"bench{'es' if len(benches) > 1 else ''}.")
    kept = [bench for bench, verdict in verdicts.items() if not (verdict["t3"] or verdict["t7"])]
    if kept:
        verdict_sentences.append(f"The {spoken(kept)} bench{'es keep' if len(kept) > 1 else ' keeps'} trtol 1.")
    verdict_sentences.append("Start-up, start-up with late VIN, power-up and brown-out keep trtol 1 whatever the "
                             "pieces show, because their CN dip and thick-oxide peak are sub-nanosecond extremes.")
    today = [bench for bench, verdict in verdicts.items() if not verdict["t1"]]
    if today:
        notes.append(f"Note that trtol 1 at the benches' own step already moves the figures of the {spoken(today)} "
                     f"bench{'es' if len(today) > 1 else ''} by a tenth of a margin or more against the reference.")
    notes.append("A load or line step that starts from a code summed by a calibration run in another deck must "
                 "run both decks at the same setting, because the count's change itself then reaches VOUT "
                 f"({number(worst['t7']['core_raw'], 3)} mV at trtol 7).")
    notes.append(f"The pieces ran at {spoken(sorted(corners, key=corner_order))} only.")
    lines += [" ".join(verdict_sentences), "", " ".join(notes), ""]
    if spread is not None:
        lines += spread_section(spread, spread_made_at or made_at or records.commit())
    return "\n".join(lines) + "\n"


# CLOSED-LOOP SPREAD
# Copies of the regulation deck, each with its own trtol and EN time, run by signoff sim from a
# configuration of their own beside them
REGULATION_DECK = ROOT / "benches" / "regulation.sp"
LIMITS = ROOT / "signoff" / "vieko.limits.toml"
SPREAD_TOLERANCES = (1, 3, 7)
SPREAD_EN_NS = (100, 103, 106)
SPREAD_FIGURES = (("vout_mean_v", "Mean VOUT (V)", 4), ("ripple_mv", "Ripple (mV)", 3),
                  ("efficiency_pct", "Efficiency (%)", 3), ("cpu_s", "CPU (s)", 4))
EN_FIGURE = "en_rise_ns"
SPREAD_CONFIG = """kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "copies of the regulation deck, compared among themselves"

[library]
cells = ["power_stage", "level_shifter", "nonoverlap", "vout_decap", "sense_mux", "ring"]
schematic = "circuits/{{cell}}.sp"

[[cell]]
name = "sense_mux"
layout = "build/gds/sense_mux.gds"

[[cell]]
name = "ring"
layout = "build/gds/ring.gds"

[spice]
include = ["$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]

[[corner]]
name = "tt"
process = "{process}"
vdd = {vdd}
temp = {temp}
params = {{vin = {vin}, vref = {vref}}}
"""
SPREAD_BENCH = """
[[bench]]
name = "{name}"
deck = "{deck}"
post = "python3 -m vieko.post regulation"
minutes = 45

[[spec]]
name = "{name}_mean"
figure = "{name}.vout_mean_v"
min = 0.76
max = 0.84
unit = "V"
"""


def spread_name(tolerance, en_ns):
    return f"regulation_t{tolerance}_en{en_ns}"


def edit_once(text, pattern, replace):
    text, count = re.subn(pattern, replace, text, flags=re.MULTILINE)
    if count != 1:
        raise ToleranceError(f"the regulation deck holds {count} lines matching {pattern!r}, one expected")
    return text


# The EN edge is measured in the run, so a shift that the deck's own .param hid would show
def spread_deck(text, tolerance, en_ns):
    text = edit_once(text, r"^\.param ten=\S+$", f".param ten={en_ns}n")
    text = edit_once(text, r"^(save .*)$", r"\1 en")
    text = edit_once(text, r"^(tran .*)$", rf"set xtrtol={tolerance}\n\1\nmeas tran en_rise when v(en)=0.5 rise=1\n"
                     rf"let {EN_FIGURE} = en_rise * 1e9\necho {EN_FIGURE} = $&{EN_FIGURE}")
    return text


def write_spread(folder):
    import tomllib

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = next(corner for corner in tomllib.loads(LIMITS.read_text())["corner"] if corner["name"] == "tt")
    config = SPREAD_CONFIG.format(process=corner["process"], vdd=corner["vdd"], temp=corner["temp"],
                                  vin=corner["params"]["vin"], vref=corner["params"]["vref"])
    text = REGULATION_DECK.read_text()
    for tolerance in SPREAD_TOLERANCES:
        for en_ns in SPREAD_EN_NS:
            name = spread_name(tolerance, en_ns)
            deck = folder / f"{name}.sp"
            deck.write_text(spread_deck(text, tolerance, en_ns))
            config += SPREAD_BENCH.format(name=name, deck=deck.resolve().relative_to(ROOT).as_posix())
    (folder / "spread.toml").write_text(config)
    print(" ".join(spread_name(tolerance, en_ns) for tolerance in SPREAD_TOLERANCES for en_ns in SPREAD_EN_NS))


# The post prints the bench's figures and the deck's own log the EN edge
def spread_figures(bench_folder):
    folders = sorted(path for path in Path(bench_folder).glob("*") if path.is_dir())
    if len(folders) != 1:
        return {}, [f"{len(folders)} run folders, one expected"]
    found, failures = {}, []
    for name in ("run.log", "post.log"):
        try:
            text = (folders[0] / name).read_text(errors="replace")
        except OSError as error:
            failures.append(f"{name}: cannot read ({error.strerror or error})")
            continue
        found.update({key: float(value) for key, value in FIGURE.findall(text)})
        failures += records.FAIL.findall(text)
    return found, failures


def spread_section(out, made_at):
    lines = ["## Closed-loop spread", "",
             "The regulation deck at tt, VIN 2.0 V and 4 mA ran three times at each setting with EN at 100, "
             "103 and 106 ns, as copies of the deck made and run by `make tolerance_spread` at commit "
             f"{made_at} (folder {out}). The EN edge is "
             "measured in each run. All three edges come before the same CLK edge at 110 ns, so the logic "
             "sees the same sequence, and the runs differ only by where the solver's steps fall.", "",
             "| Run | trtol | EN (ns) | " + " | ".join(label for _, label, _ in SPREAD_FIGURES) + " | Failures |",
             "|---" * (4 + len(SPREAD_FIGURES)) + "|"]
    groups = {}
    for tolerance in SPREAD_TOLERANCES:
        for en_ns in SPREAD_EN_NS:
            name = spread_name(tolerance, en_ns)
            found, failures = spread_figures(Path(out) / "spec" / name)
            groups.setdefault(tolerance, []).append(found)
            cells = " | ".join(number(found.get(figure), digits) for figure, _, digits in SPREAD_FIGURES)
            lines.append(f"| {name} | {tolerance} | {number(found.get(EN_FIGURE), 4)} | {cells} | "
                         f"{'; '.join(failures) or 'none'} |")
    lines += ["", "Each cell gives the lowest and highest of the three runs and, in parentheses, their spread.", "",
              "| trtol | " + " | ".join(label for _, label, _ in SPREAD_FIGURES) + " |",
              "|---" * (1 + len(SPREAD_FIGURES)) + "|"]
    spreads = {}
    for tolerance, found in groups.items():
        cells = []
        for figure, _, digits in SPREAD_FIGURES:
            values = [item[figure] for item in found if figure in item]
            if len(values) == len(found):
                spreads[tolerance, figure] = max(values) - min(values)
                cells.append(f"{number(min(values), digits)} to {number(max(values), digits)} "
                             f"({number(max(values) - min(values), 3)})")
            else:
                cells.append("-")
        lines.append(f"| {tolerance} | {' | '.join(cells)} |")
    first = SPREAD_TOLERANCES[0]
    if all((first, figure) in spreads for figure in ("vout_mean_v", "ripple_mv")):
        lines += ["", f"The runs at trtol {first} alone spread by {number(1e3 * spreads[first, 'vout_mean_v'], 3)} mV "
                  f"in mean VOUT and {number(spreads[first, 'ripple_mv'], 3)} mV in ripple, so a closed-loop figure "
                  f"moves by that much with no change of setting."]
        for other in SPREAD_TOLERANCES[1:]:
            if not all((other, figure) in spreads for figure in ("vout_mean_v", "ripple_mv")):
                continue

            def shift(figure):
                return (np.mean([item[figure] for item in groups[other]])
                        - np.mean([item[figure] for item in groups[first]]))

            lines[-1] += (f" The mean of the three runs at trtol {other} lies "
                          f"{number(1e3 * shift('vout_mean_v'), 3, sign=True)} mV from that at trtol {first} in "
                          f"mean VOUT, {number(shift('ripple_mv'), 3, sign=True)} mV in ripple and "
                          f"{number(shift('efficiency_pct'), 3, sign=True)} points in efficiency, and takes "
                          f"{number(shift('cpu_s'), 3, sign=True)} s of CPU.")
    return lines + [""]


# COMMAND LINE
def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv and argv[0] == "page":
        parser = argparse.ArgumentParser(prog="python -m vieko.tolerance page")
        parser.add_argument("out", help="the run folder of signoff sim for the tolerance bench")
        parser.add_argument("--command", required=True, help="the command that made the runs")
        parser.add_argument("--made-at", help="the commit of the runs, where not the checkout's")
        parser.add_argument("--spread", help="the run folder of the closed-loop spread")
        parser.add_argument("--spread-made-at", help="the commit of the spread's runs")
        args = parser.parse_args(argv[1:])
        try:
            sys.stdout.write(page(args.out, args.command, args.made_at, args.spread, args.spread_made_at))
        except (PageError, records.RecordError, OSError) as error:
            print(f"tolerance page: FAIL: {error}", file=sys.stderr)
            return 1
        return 0

    if argv and argv[0] == "spread":
        parser = argparse.ArgumentParser(prog="python -m vieko.tolerance spread")
        parser.add_argument("folder", help="where the deck copies and their configuration go")
        args = parser.parse_args(argv[1:])
        try:
            write_spread(args.folder)
        except (ToleranceError, OSError, KeyError, StopIteration) as error:
            print(f"tolerance spread: FAIL: {error}", file=sys.stderr)
            return 1
        return 0

    parser = argparse.ArgumentParser(prog="python -m vieko.tolerance")
    parser.parse_args(argv)
    try:
        environment = {name: fit.environment(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD")}
        failures = bench(Path(environment["DIR"]), environment["HEADER"], environment["NETLIST"],
                         float(environment["VDD"]))
        put("cpu_s", cpu_seconds())
    except ERRORS as error:
        failures = [str(error)]
    for failure in failures:
        print(f"tolerance: FAIL: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
