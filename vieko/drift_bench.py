import re
import sys
from pathlib import Path

import numpy as np

from vieko import fit, measure, waveform
from vieko.fit import FitError, ROOT
from vieko.model_bench import cpu_seconds, put

CORE_DECK = ROOT / "benches" / "drift_core.sp"
CONVERTER_DECK = ROOT / "benches" / "drift.sp"
COSIM = ROOT / "build" / "rtl" / "vieko_cosim.vvp"

COLD_C = -40.0
HOT_C = 125.0
WINDOW_SUM = 4                  # windows summed into a stored threshold
SANE_Q = (120, 400)             # quarter counts the logic accepts as a threshold
BEFORE_DELAY = 0.3e-6           # s after PWR_EN, start of the mean before the handover
AFTER_DELAY = 0.8e-6            # s after the handover, earliest start of the mean after it

NUMBER = r"[-+0-9.eE]+"
CORE_POINT = re.compile(rf"^core_point (vref|\d+) ({NUMBER})\s*$", re.MULTILINE)
TEMPERATURE = re.compile(rf"^Doing analysis at TEMP = ({NUMBER})", re.MULTILINE)
CONTROL = re.compile(r"^\.control\s*$", re.MULTILINE | re.IGNORECASE)
LOGIC_MODEL = re.compile(r"^\.model\s+vieko_logic\s+d_cosim\b.*$", re.MULTILINE | re.IGNORECASE)


class DriftError(Exception):
    pass


# DECKS
# The run's own lines go just before .control, after the corner's header and the deck's own
# .param lines, because of two .temp or .param lines the last holds.
def complete(deck, header, netlist, lines):
    text = fit.complete_deck(deck, header, netlist)
    found = list(CONTROL.finditer(text))
    if len(found) != 1:
        raise DriftError(f"{deck}: {len(found)} .control lines, one expected")
    return text[:found[0].start()] + "".join(f"{line}\n" for line in lines) + text[found[0].start():]


def core_deck(header, netlist, temp, sweep):
    return complete(CORE_DECK, header, netlist, [f".temp {temp:g}", f".param sweep={int(sweep)}"])


def logic_model(code_q):
    vvp = COSIM.as_posix()
    return (f'.model vieko_logic d_cosim simulation="ivlng" '
            f'sim_args=["{vvp}" "+threshold_a={code_q}" "+skip_reference" "+slot_in=0"]')


# The fixture's own logic model is replaced, so the plusargs reach the co-simulation top
def converter_deck(header, netlist, code_q, vout_held):
    text = complete(CONVERTER_DECK, header, netlist, [f".temp {HOT_C:g}", f".ic v(vout)={vout_held:.6f}"])
    model = logic_model(code_q)
    text, replaced = LOGIC_MODEL.subn(lambda found: model, text)
    if replaced != 1:
        raise DriftError(f"the converter deck holds {replaced} vieko_logic models, one expected")
    return text


def run_ngspice(directory, name, text, temp):
    text = fit.run_ngspice(directory, name, text, f"{name} deck")
    check_temperature(text, temp, Path(directory) / f"{name}.log")
    return text


# ngspice names the temperature of every analysis it starts
def check_temperature(text, temp, where="log"):
    found = [float(value) for value in TEMPERATURE.findall(text)]
    if not found:
        raise DriftError(f"{where}: no analysis temperature reported")
    wrong = [value for value in found if abs(value - temp) > 1e-6]
    if wrong:
        raise DriftError(f"{where}: an analysis ran at {wrong[0]:g} C, {temp:g} C expected")


# SENSOR CORE
def parse_core(text, sweep):
    points = CORE_POINT.findall(text)
    reference = [float(value) for where, value in points if where == "vref"]
    if len(reference) != 1:
        raise DriftError(f"core run: {len(reference)} VREF counts read, one expected")
    swept = [(1e-3 * float(where), float(value)) for where, value in points if where != "vref"]
    if sweep and len(swept) < 2:
        raise DriftError(f"core run: {len(swept)} VOUT points read, at least two expected")
    if not sweep and swept:
        raise DriftError("core run: VOUT points in a run without the sweep")
    volts = np.array([point[0] for point in swept])
    counts = np.array([point[1] for point in swept])
    count = reference[0]
    if not (np.isfinite(count) and count > 0) or not np.all(np.isfinite(counts) & (counts > 0)):
        raise DriftError("core run: a count is not positive")
    return count, volts, counts


# The logic sums whole edges over four windows, so the stored sum lies on the integer below
# or above 4 x count, as the ring's phase falls; the nearest integer is taken.
def stored_code(count):
    code = int(np.rint(WINDOW_SUM * count))
    if not SANE_Q[0] <= code <= SANE_Q[1]:
        raise DriftError(f"code {code} quarter counts lies outside {SANE_Q[0]} to {SANE_Q[1]}")
    return code


# VOUT at which the hot ring counts code / 4 per window, linear between the bracketing points
def held_level(volts, counts, code):
    volts, counts = np.asarray(volts, dtype=float), np.asarray(counts, dtype=float)
    if len(volts) < 2 or np.any(np.diff(volts) <= 0):
        raise DriftError("core sweep: VOUT points must rise")
    if np.any(np.diff(counts) <= 0):
        raise DriftError("core sweep: the count does not rise with VOUT")
    goal = code / WINDOW_SUM
    if not counts[0] <= goal <= counts[-1]:
        raise DriftError(f"core sweep: {goal:g} counts lies outside {counts[0]:g} to {counts[-1]:g} "
                         f"(VOUT {volts[0]:g} to {volts[-1]:g} V)")
    return float(np.interp(goal, counts, volts))


# CONVERTER
def measure_drift(wave, vdd):
    t, vout = wave["time"], wave["vout"]
    threshold = 0.5 * vdd
    enable = measure.first_rise(t, wave["pwr_en"], threshold)
    times, direction = measure.crossings(t, wave["ring_en"], threshold)
    falls = times[(direction < 0) & (times > enable)]
    if falls.size == 0:
        raise DriftError("core A's ring enable never falls after PWR_EN, so no handover")
    handover = falls[0]

    start = t[-1] - measure.MEAN_SPAN
    if start < handover + AFTER_DELAY:
        raise DriftError(f"the run ends {1e6 * (t[-1] - handover):.3f} us after the handover, "
                         f"{1e6 * (AFTER_DELAY + measure.MEAN_SPAN):.3f} us needed")
    return {"vout_before_v": measure.mean(t, vout, enable + BEFORE_DELAY, handover),
            "vout_after_v": measure.mean(t, vout, start, t[-1]),
            "vout_max_v": float(vout.max()),
            "handover_us": 1e6 * handover}


# COMMAND LINE
def main(argv=None):
    try:
        environment = {name: fit.environment(f"SIGNOFF_{name}")
                       for name in ("DIR", "HEADER", "NETLIST", "VDD")}
        directory = Path(environment["DIR"])
        header, netlist = environment["HEADER"], environment["NETLIST"]
        vdd = float(environment["VDD"])
        if not COSIM.is_file():
            raise DriftError(f"{COSIM} does not exist; make rtl builds it")

        # STORED CODE AND ITS LEVEL
        cold = run_ngspice(directory / "cold", "core", core_deck(header, netlist, COLD_C, False), COLD_C)
        count_cold, _, _ = parse_core(cold, False)
        code = stored_code(count_cold)
        hot = run_ngspice(directory / "hot", "core", core_deck(header, netlist, HOT_C, True), HOT_C)
        count_hot, volts, counts = parse_core(hot, True)
        if not count_cold > count_hot:
            raise DriftError(f"the ring counts {count_cold:g} at {COLD_C:g} C and {count_hot:g} at "
                             f"{HOT_C:g} C, so the temperature did not take")
        vout_held = held_level(volts, counts, code)
        put("code_q", code)
        put("count_cold", count_cold)
        put("count_hot", count_hot)
        put("vout_held_v", vout_held)

        # WHOLE CONVERTER
        run_ngspice(directory / "converter", "drift", converter_deck(header, netlist, code, vout_held), HOT_C)
        wave = waveform.read(directory / "converter" / "wave.txt", ("time", "vout", "pwr_en", "ring_en"))
        for name, value in measure_drift(wave, vdd).items():
            put(name, value)
        put("cpu_s", cpu_seconds())
    except (DriftError, FitError, measure.MeasureError, waveform.WaveformError, ValueError, OSError) as error:
        print(f"drift: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
