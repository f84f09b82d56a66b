import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from vieko import fit, measure, model_records, waveform
from vieko.fit import FitError, ROOT

COSIM = ROOT / "build" / "rtl" / "vieko_cosim.vvp"
REGULATION_DECK = ROOT / "benches" / "regulation.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def put(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise FitError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


# TRANSISTOR REGULATION
def start_transistor_run(directory, header, netlist):
    if not COSIM.is_file():
        raise FitError(f"{COSIM} does not exist; make rtl builds it")
    directory.mkdir(parents=True, exist_ok=True)
    fit.write_spiceinit(directory)
    (directory / "run.sp").write_text(fit.complete_deck(REGULATION_DECK, header, netlist))
    log = open(directory / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=directory, stdout=log, stderr=subprocess.STDOUT), log


def finish_transistor_run(process, log, directory, vdd, corner_process, temp):
    process.wait()
    log.close()
    fit.checked_log(directory / "run.log", process.returncode, "transistor regulation")
    post = subprocess.run([sys.executable, "-m", "vieko.post", "regulation", "--dir", str(directory),
                           "--vdd", str(vdd), "--process", corner_process, "--temp", str(temp)],
                          cwd=ROOT, capture_output=True, text=True)
    (directory / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise FitError(f"transistor regulation post failed: {post.stderr.strip()}")
    figures = {name: float(value) for name, value in FIGURE.findall(post.stdout)}
    if "vout_mean_v" not in figures:
        raise FitError("transistor regulation post printed no vout_mean_v")
    return figures


# MODEL REGULATION
# VOUT precharged to 0.8 V and the load on at PWR_EN, for as long as the transistor bench runs
def run_model(directory, params, vin, iload):
    directory.mkdir(parents=True, exist_ok=True)
    stop = 10500.0 if iload < 1e-3 else 6500.0
    scenario = model_records.Scenario("regulation", [(0.0, vin, iload)], stop, 0.8)
    return model_records.run(model_records.compile_bench(directory), params, directory, scenario)


# The records' measurement, over the same whole toggle periods as on transistors
COLUMNS = ("time", "vout", "phase", "pwr_en", "energy_vin", "energy_vdd", "energy_quiescent", "energy_out")


def model_regulation(wave):
    found = model_records.measure_regulation(wave)
    return {"vout_model_v": found["vout_mean_v"], "ripple_model_mv": found["ripple_mv"],
            "pin_model_mw": found["pin_mw"], "efficiency_model_pct": found["efficiency_pct"]}


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vieko.model_bench")
    parser.add_argument("--stage", action="store_true", help="packet fit only (the stage bench)")
    args = parser.parse_args(argv)
    transistor = None
    try:
        environment = {name: fit.environment(f"SIGNOFF_{name}")
                       for name in ("DIR", "HEADER", "NETLIST", "VDD", "VREF", "CORNER")}
        directory = Path(environment["DIR"])
        vdd, vref = float(environment["VDD"]), float(environment["VREF"])
        header, netlist, corner = environment["HEADER"], environment["NETLIST"], environment["CORNER"]

        if args.stage:
            _, figures = fit.fit(directory / "fit", header, netlist, vdd, vref, corner, ("packet",), 1)
            put("cfly_nf", figures["cfly_nf"])
            put("tau_ns", figures["tau_ns"])
            put("packet_fit_residual_pct", figures["packet_fit_residual_pct"])
            put("cpu_s", cpu_seconds())
            return 0

        vin = float(fit.environment("SIGNOFF_VIN"))
        iload = float(fit.environment("SIGNOFF_ILOAD"))
        corner_process = fit.environment("SIGNOFF_PROCESS")
        temp = float(fit.environment("SIGNOFF_TEMP"))

        # The transistor run is the long one, so it starts first and the fit runs beside it
        transistor = start_transistor_run(directory / "transistor", header, netlist)
        values, figures = fit.fit(directory / "fit", header, netlist, vdd, vref, corner, jobs=1)
        params = directory / "fit" / "params.txt"
        fit.write_params(params, corner, values)
        for name, value in figures.items():
            put(name, value)

        model = model_regulation(run_model(directory / "model", params, vin, iload))
        for name, value in model.items():
            put(name, value)

        measured = finish_transistor_run(*transistor, directory / "transistor", vdd, corner_process, temp)
        transistor = None
        put("vout_transistor_v", measured["vout_mean_v"])
        put("ripple_transistor_mv", measured["ripple_mv"])
        put("vout_error_mv", 1e3 * (model["vout_model_v"] - measured["vout_mean_v"]))
        put("cpu_s", cpu_seconds())
    except (FitError, measure.MeasureError, waveform.WaveformError, ValueError, OSError) as error:
        print(f"model: FAIL: {error}", file=sys.stderr)
        if transistor is not None:
            transistor[0].kill()
            transistor[0].wait()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
