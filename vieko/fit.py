import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vieko import measure, waveform

ROOT = Path(__file__).resolve().parents[1]
DECKS = {name: ROOT / "model" / f"fit_{name}.sp" for name in ("ring", "packet", "cout", "quiescent")}

RING_VOLTS = (0.45, 0.55, 0.65, 0.72, 0.78, 0.80, 0.82, 0.84, 1.2, 1.5)
RING_TEMPERATURES = {"cold": -40.0, "hot": 125.0}    # C, every point again
RING_TEMP_VOLTS = RING_VOLTS
RING_TEMP_SPREAD = 1.05         # least cold over hot f(VREF); the device temperature must have moved
WINDOW_S = 160e-9               # eight clock cycles; count per window = 2 f WINDOW_S
BAND = (0.76, 0.84)             # V, inner points of the band for its own residual
PACKET_VIN = (2.0, 2.4, 3.0)
PACKET_VOUT = (0.70, 0.80, 0.90)
QUIESCENT_VIN = (2.0, 2.4, 3.0)
PACKET_TOGGLES = 6
COUT_HZ = 1e6
STATIC_SPAN = (40e-9, 2e-9)     # s before the first toggle, taken as the static current
TAU_GRID = np.arange(0.5e-9, 40e-9, 0.05e-9)
DELAY_GRID = np.arange(0.0, 10e-9, 0.1e-9)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR_LINE = re.compile(r"^\s*(Error\b|.*interrupted due to error|.*[Tt]imestep too small|.*simulation\(s\) aborted)",
                        re.MULTILINE)
NUMBER = r"[-+0-9.eE]+"


class FitError(Exception):
    pass


# SIMULATION
# ngspice reads .spiceinit from its working folder: one thread, and the kit's compact models
def write_spiceinit(directory):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FitError("PDK_ROOT is not set, so the kit's compact models cannot be loaded")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise FitError(f"{osdi / name} does not exist")
        lines.append(f"osdi '{osdi / name}'")
    (Path(directory) / ".spiceinit").write_text("\n".join(lines) + "\n")


# Files included from the project are copied in, because ngspice lowers the case of $ROOT
# inside them before any substitution.
def inline_includes(text):
    lines = []
    for line in text.splitlines():
        found = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        lines.append(inline_includes((ROOT / found.group(1)).read_text()) if found else line)
    return "\n".join(lines).replace("$ROOT", str(ROOT))


# The corner's own temperature, as the decks see it
def header_temperature(header):
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise FitError(f"{header}: cannot read ({error.strerror or error})") from None
    found = re.findall(rf"^\.temp\s+({NUMBER})\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise FitError(f"{header} sets no .temp")
    return float(found[-1])


def complete_deck(deck, header, netlist):
    title, _, body = Path(deck).read_text().partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{inline_includes(body)}\n"


# A deck's text as NAME.sp in its own folder, its log in NAME.log
def run_ngspice(directory, name, text, what=None):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    write_spiceinit(directory)
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT)
    return checked_log(log, result.returncode, what or deck)


def run_deck(name, directory, header, netlist):
    return run_ngspice(directory, f"fit_{name}", complete_deck(DECKS[name], header, netlist))


# ngspice can exit 0 after an error or an aborted transient, so its log is read as well
def checked_log(log, returncode, what):
    text = Path(log).read_text(errors="replace")
    found = ERROR_LINE.search(text)
    if returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {returncode}"
        raise FitError(f"{what}: {reason} (see {log})")
    return text


# RING
def parse_ring(text):
    rows = [tuple(float(field) for field in match.groups())
            for match in re.finditer(rf"^ring_point ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$",
                                     text, re.MULTILINE)]
    if len(rows) != len(RING_VOLTS):
        raise FitError(f"ring fit: {len(rows)} points read, {len(RING_VOLTS)} expected")
    volts = np.array([row[0] for row in rows]) * 1e-3
    if not np.allclose(volts, RING_VOLTS, atol=1e-6):
        raise FitError(f"ring fit: points at {volts} V, expected {RING_VOLTS}")
    return volts, np.array([row[1] for row in rows]), np.array([row[2] for row in rows]), \
        np.array([row[3] for row in rows])


def check_ring(volts, hertz):
    if not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise FitError(f"ring fit: frequencies {hertz} Hz are not all positive")
    if np.any(np.diff(volts) <= 0):
        raise FitError("ring fit: VRING points do not rise")
    if np.any(np.diff(hertz) <= 0):
        raise FitError("ring fit: f(VRING) does not rise with VRING")


# Largest miss of the piecewise-linear curve at an inner point when that point is left out,
# over the points from low to high
def ring_residual(volts, hertz, low=-np.inf, high=np.inf):
    check_ring(volts, hertz)
    misses = [abs(np.interp(volts[k], np.delete(volts, k), np.delete(hertz, k)) - hertz[k])
              for k in range(1, len(volts) - 1) if low <= volts[k] <= high]
    if not misses:
        raise FitError(f"ring fit: no inner point between {low} and {high} V")
    return max(misses)


# Curves at the two other temperatures, each checked as the corner's own
def parse_ring_temperatures(text):
    rows = [tuple(float(field) for field in match.groups())
            for match in re.finditer(rf"^ring_temp_point ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$",
                                     text, re.MULTILINE)]
    curves = {}
    for name, celsius in RING_TEMPERATURES.items():
        found = [row[1:] for row in rows if row[0] == celsius]
        if len(found) != len(RING_TEMP_VOLTS):
            raise FitError(f"ring fit at {celsius:g} C: {len(found)} points read, {len(RING_TEMP_VOLTS)} expected")
        volts = np.array([row[0] for row in found]) * 1e-3
        if not np.allclose(volts, RING_TEMP_VOLTS, atol=1e-6):
            raise FitError(f"ring fit at {celsius:g} C: points at {volts} V, expected {RING_TEMP_VOLTS}")
        hertz = np.array([row[1] for row in found])
        try:
            check_ring(volts, hertz)
        except FitError as error:
            raise FitError(f"{error} at {celsius:g} C") from None
        curves[name] = (volts, hertz, np.array([row[2] for row in found]), np.array([row[3] for row in found]))
    if len(rows) != len(RING_TEMPERATURES) * len(RING_TEMP_VOLTS):
        raise FitError(f"ring fit: {len(rows)} points at other temperatures, "
                       f"{len(RING_TEMPERATURES) * len(RING_TEMP_VOLTS)} expected")
    cold, hot = (float(np.interp(0.8, *curves[name][:2])) for name in ("cold", "hot"))
    if not cold > RING_TEMP_SPREAD * hot:
        raise FitError(f"ring fit: f(0.8 V) {1e-6 * cold:.1f} MHz at {RING_TEMPERATURES['cold']:g} C against "
                       f"{1e-6 * hot:.1f} MHz at {RING_TEMPERATURES['hot']:g} C, so the device temperature "
                       "did not move")
    return curves


# PACKETS
def interval_charges(t, current, edges):
    return np.array([measure.mean(t, current, a, b) * (b - a) for a, b in zip(edges[:-1], edges[1:])])


def static_current(t, current, first_toggle):
    return measure.mean(t, current, first_toggle - STATIC_SPAN[0], first_toggle - STATIC_SPAN[1])


def packet_point(wave, vin, vout, vdd):
    t = wave["time"]
    toggles = measure.toggle_times(t, wave["phase"], 0.5 * vdd)
    if len(toggles) != PACKET_TOGGLES:
        raise FitError(f"packet fit at VIN {vin} V, VOUT {vout} V: {len(toggles)} toggles, "
                       f"{PACKET_TOGGLES} expected")
    edges = np.append(toggles, t[-1])
    charges = {}
    for name in ("iout", "ivin", "ivdd"):
        static = static_current(t, wave[name], toggles[0])
        charges[name] = interval_charges(t, wave[name], edges) - static * np.diff(edges)
    return {"vin": vin, "vout": vout, "toggles": toggles, "end": t[-1],
            "packets": charges["iout"], "vin_charge": charges["ivin"].sum(),
            "vdd_charge": charges["ivdd"].sum()}


# Interval charges per farad of C_eff: packet k, taken at its toggle plus the delay, is
# (VIN - 2 VOUT)(1 - exp(-s/tau)) with s its spacing from the toggle before, and settles
# into VOUT with tau.
def packet_shapes(point, taus, delay):
    toggles = point["toggles"]
    edges = np.append(toggles, point["end"])
    spacing = np.append(np.inf, np.diff(toggles))
    taus = np.asarray(taus, dtype=float)[:, None]
    size = (point["vin"] - 2.0 * point["vout"]) * (1.0 - np.exp(-spacing[None, :] / taus))
    elapsed = edges[:, None] - toggles[None, :] - delay
    settled = np.where(elapsed[None] > 0, 1.0 - np.exp(-np.clip(elapsed[None], 0, None) / taus[:, :, None]), 0.0)
    return np.einsum("tj,tkj->tk", size, np.diff(settled, axis=1))


def fit_packets(points, taus=TAU_GRID, delays=DELAY_GRID):
    if not points:
        raise FitError("packet fit: no points")
    measured = np.concatenate([point["packets"] for point in points])
    if not np.all(np.isfinite(measured)):
        raise FitError("packet fit: a packet charge is not finite")
    best = None
    for delay in delays:
        shapes = np.concatenate([packet_shapes(point, taus, delay) for point in points], axis=1)
        capacitance = (shapes @ measured) / np.einsum("tk,tk->t", shapes, shapes)
        error = np.sqrt(np.mean((shapes * capacitance[:, None] - measured) ** 2, axis=1))
        k = int(np.argmin(error))
        if best is None or error[k] < best[0]:
            best = (error[k], capacitance[k], taus[k], delay)
    error, capacitance, tau, delay = best
    if not capacitance > 0:
        raise FitError(f"packet fit: C_eff {capacitance:e} F is not positive")
    if tau in (taus[0], taus[-1]) or delay == delays[-1]:
        raise FitError(f"packet fit: tau {tau:e} s or delay {delay:e} s sits on the edge of its grid")
    residual = error / np.sqrt(np.mean(measured ** 2))
    return {"c_eff": capacitance, "tau": tau, "delay": delay, "residual": residual}


# VIN charge = share x packet charge + drive x VIN per toggle; VDD energy per toggle is a mean
def fit_energy(points, vdd):
    rows = np.array([[point["packets"].sum(), len(point["toggles"]) * point["vin"]] for point in points])
    charge = np.array([point["vin_charge"] for point in points])
    (share, drive), *_ = np.linalg.lstsq(rows, charge, rcond=None)
    if not (0 < share < 1 and drive > 0):
        raise FitError(f"energy fit: VIN share {share:.3f} or drive {drive:e} F out of reason")
    vdd_energy = np.mean([vdd * point["vdd_charge"] / len(point["toggles"]) for point in points])
    if not vdd_energy > 0:
        raise FitError(f"energy fit: VDD energy per toggle {vdd_energy:e} J is not positive")
    return {"vin_share": share, "drive": drive, "vdd_energy": vdd_energy}


def read_packets(directory, vdd):
    points = []
    for k, (vin, vout) in enumerate((vin, vout) for vin in PACKET_VIN for vout in PACKET_VOUT):
        try:
            wave = waveform.read(Path(directory) / f"packet_{k}.txt", ("time", "phase", "iout", "ivin", "ivdd"))
            points.append(packet_point(wave, vin, vout, vdd))
        except (waveform.WaveformError, measure.MeasureError) as error:
            raise FitError(f"packet fit: {error}") from None
    return points


# OUTPUT CAPACITANCE
def parse_cout(text):
    found = dict(re.findall(rf"^cout_(decap|parallel|series)\s*=\s*({NUMBER})\s*$", text, re.MULTILINE))
    missing = [name for name in ("decap", "parallel", "series") if name not in found]
    if missing:
        raise FitError(f"output capacitance: no figure for {', '.join(missing)}")
    values = {name: float(value) for name, value in found.items()}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise FitError(f"output capacitance: {values} not all positive")
    return values


# QUIESCENT
def parse_quiescent(text):
    rows = [tuple(float(field) for field in match.groups())
            for match in re.finditer(rf"^quiescent_point ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$",
                                     text, re.MULTILINE)]
    if len(rows) != 2 * len(QUIESCENT_VIN):
        raise FitError(f"quiescent fit: {len(rows)} points read, {2 * len(QUIESCENT_VIN)} expected")
    table = {}
    for vin, state, ivin, ivdd, ivout in rows:
        if not all(np.isfinite((ivin, ivdd, ivout))):
            raise FitError(f"quiescent fit: a current at VIN {vin} V is not finite")
        table.setdefault(round(vin, 3), []).append((ivin, ivdd, ivout))
    if sorted(table) != sorted(QUIESCENT_VIN) or any(len(pair) != 2 for pair in table.values()):
        raise FitError(f"quiescent fit: points at {sorted(table)} V, expected both states at {QUIESCENT_VIN}")
    return {vin: np.mean(pair, axis=0) for vin, pair in sorted(table.items())}


# PARAMETERS FILE
def write_params(path, corner, values):
    lines = [f"# Generated by python -m vieko.fit from block simulations at corner {corner}; do not edit"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def fit(directory, header, netlist, vdd, vref, corner, parts=("ring", "packet", "cout", "quiescent"), jobs=2):
    directory = Path(directory)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, name, directory, header, netlist) for name in parts}
        logs = {name: future.result() for name, future in futures.items()}

    values, figures = {"vref_v": vref, "vdd_v": vdd}, {}
    if "packet" in parts:
        points = read_packets(directory, vdd)
        packet = fit_packets(points)
        energy = fit_energy(points, vdd)
        values.update(c_eff_nf=1e9 * packet["c_eff"], tau_ns=1e9 * packet["tau"], delay_ns=1e9 * packet["delay"],
                      vin_share=energy["vin_share"], drive_pf=1e12 * energy["drive"],
                      vdd_pj=1e12 * energy["vdd_energy"])
        figures.update(cfly_nf=1e9 * packet["c_eff"], tau_ns=1e9 * packet["tau"], delay_ns=1e9 * packet["delay"],
                       packet_fit_residual_pct=100 * packet["residual"], vin_share=energy["vin_share"],
                       drive_pf=1e12 * energy["drive"], vdd_pj=1e12 * energy["vdd_energy"])
    if "cout" in parts:
        cout = parse_cout(logs["cout"])
        stage = 0.5 * (cout["parallel"] + cout["series"])
        values["c_out_nf"] = 1e9 * (cout["decap"] + stage)
        figures.update(cout_nf=values["c_out_nf"], cout_decap_nf=1e9 * cout["decap"], cout_stage_nf=1e9 * stage)
    if "ring" in parts:
        volts, hertz, ivring, ivdd = parse_ring(logs["ring"])
        figures["ring_fit_residual_mhz"] = 1e-6 * ring_residual(volts, hertz)
        figures["ring_band_residual_mhz"] = 1e-6 * ring_residual(volts, hertz, *BAND)
        figures["ring_mhz_0v80"] = 1e-6 * float(np.interp(0.8, volts, hertz))
        values["ring_points"] = len(volts)
        for k in range(len(volts)):
            values[f"ring_volts_{k}"] = volts[k]
            values[f"ring_mhz_{k}"] = 1e-6 * hertz[k]
            values[f"ring_vring_ua_{k}"] = 1e6 * ivring[k]
            values[f"ring_vdd_ua_{k}"] = 1e6 * ivdd[k]
        values["temp_c"] = header_temperature(header)
        for name, (volts, hertz, ivring, ivdd) in parse_ring_temperatures(logs["ring"]).items():
            mhz = 1e-6 * float(np.interp(0.8, volts, hertz))
            figures[f"ring_{name}_mhz_0v80"] = mhz
            figures[f"ring_{name}_count_0v80"] = 2e6 * WINDOW_S * mhz
            values[f"ring_{name}_c"] = RING_TEMPERATURES[name]
            values[f"ring_{name}_points"] = len(volts)
            for k in range(len(volts)):
                values[f"ring_{name}_volts_{k}"] = volts[k]
                values[f"ring_{name}_mhz_{k}"] = 1e-6 * hertz[k]
    if "quiescent" in parts:
        table = parse_quiescent(logs["quiescent"])
        values["quiescent_points"] = len(table)
        for k, (vin, (ivin, ivdd, ivout)) in enumerate(table.items()):
            values[f"quiescent_vin_{k}"] = vin
            values[f"quiescent_uw_{k}"] = 1e6 * (vin * ivin + vdd * ivdd)
            values[f"quiescent_vout_ua_{k}"] = 1e6 * ivout
        vins = np.array(list(table))
        figures["quiescent_uw"] = float(np.interp(2.4, vins, [values[f"quiescent_uw_{k}"] for k in range(len(vins))]))
        figures["vout_leak_ua"] = float(np.interp(2.4, vins, [values[f"quiescent_vout_ua_{k}"] for k in range(len(vins))]))
    return values, figures


# COMMAND LINE
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set")
    return value


def print_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise FitError(f"{name} is {value}")
        print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vieko.fit")
    parser.add_argument("--out", required=True, help="folder for the decks, logs and params.txt")
    parser.add_argument("--only", choices=sorted(DECKS), action="append",
                        help="run only these fits (params.txt is then incomplete)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        vref = float(environment("SIGNOFF_VREF"))
        corner = environment("SIGNOFF_CORNER")
        parts = tuple(args.only) if args.only else tuple(DECKS)
        values, figures = fit(args.out, header, netlist, vdd, vref, corner, parts, args.jobs)
        write_params(Path(args.out) / "params.txt", corner, values)
        print_figures(figures)
    except (FitError, ValueError, OSError) as error:
        print(f"fit: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
