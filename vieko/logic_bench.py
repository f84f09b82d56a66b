import argparse
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "vieko_ctrl.sv"
VERIF = ROOT / "verif"
TOP = "tb_logic"
TEST_MODULE = "test_logic"
VCD_NAME = "regulation.vcd"
TOOL_TIMEOUT = 1800             # s, a hung simulator is a failed bench

MODEL = ROOT / "model" / "vieko_model.sv"
FIT_PARAMS = "params.txt"       # written by python -m vieko.fit --out DIR

# Every check of verif/test_logic.py, each reported once a run
CHECKS = (
    "threshold",
    "startup_2v0_0m5ma", "startup_2v0_4ma", "startup_3v0_0m5ma", "startup_3v0_4ma",
    "regulation_2v0_0m5ma", "regulation_2v0_4ma", "regulation_3v0_0m5ma", "regulation_3v0_4ma",
    "loadstep_2v0", "loadstep_3v0",
    "reset_in_calibration", "restart_after_calibration",
    "reset_in_regulation", "restart_after_regulation",
    "reset_in_slot", "restart_after_slot",
    "first_slot", "slot_threshold", "handover",
    "slot_rejected", "active_rejected",
    "fast_ring_count", "fast_ring_quiet",
    "regulation_2v4_3ma",
)
MAIN_TESTS = ("calibration_threshold", "startup", "regulation", "loadstep", "en_dropped", "first_slot",
              "sane_range", "fast_ring")
ACTIVITY_TESTS = ("regulation_activity",)
FAILED_CHECKS = "failed checks:"

CHECK_LINE = re.compile(r"^check (\w+): (.*\S)  (pass|FAIL)$")
RESET_LINE = re.compile(r"^reset_unknowns = (\S+)$")
START_LINE = re.compile(r"^unknown before the first reset: (\d+) samples$")


class LogicBenchError(Exception):
    pass


# PARSING
def parse_checks(text, expected=CHECKS):
    """Map each check to True (pass) or False (FAIL). A line that starts like a check but
    does not parse, a check reported twice, an unknown check or a missing one is an error."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("check "):
            continue
        match = CHECK_LINE.match(line)
        if not match:
            raise LogicBenchError(f"garbled check line: {line!r}")
        name, _, verdict = match.groups()
        if name not in expected:
            raise LogicBenchError(f"unknown check {name}")
        if name in found:
            raise LogicBenchError(f"check {name} reported twice")
        found[name] = verdict == "pass"
    missing = [name for name in expected if name not in found]
    if missing:
        raise LogicBenchError(f"no result for check {', '.join(missing)}")
    return found


def parse_reset(text):
    """Unknown output samples after EN. The logic must also have started from x, or the
    test showed nothing about the reset."""
    values, before = [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("reset_unknowns"):
            match = RESET_LINE.match(line)
            if not match or not match.group(1).isdigit():
                raise LogicBenchError(f"garbled reset line: {line!r}")
            values.append(int(match.group(1)))
        elif line.startswith("unknown before"):
            match = START_LINE.match(line)
            if not match:
                raise LogicBenchError(f"garbled reset line: {line!r}")
            before.append(int(match.group(1)))
    if len(values) != 1 or len(before) != 1:
        raise LogicBenchError(f"expected one reset_unknowns line and one unknown-before line, "
                              f"found {len(values)} and {len(before)}")
    if before[0] == 0:
        raise LogicBenchError("no output was unknown before the first reset, so the logic did "
                              "not start from x")
    return values[0]


def parse_results(path, tests):
    """Checks named as failed by the tests in cocotb's results file. A test that is missing,
    skipped, or that failed otherwise than on its checks, is an error."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LogicBenchError(f"{path}: cannot read cocotb results ({error})") from error
    seen, failed = set(), set()
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if name not in tests:
            raise LogicBenchError(f"{path}: unexpected test {name}")
        if name in seen:
            raise LogicBenchError(f"{path}: test {name} reported twice")
        seen.add(name)
        if case.find("skipped") is not None:
            raise LogicBenchError(f"{path}: test {name} was skipped")
        for problem in case.findall("failure") + case.findall("error"):
            message = (problem.get("message") or "").splitlines()
            if not message or not message[0].startswith(FAILED_CHECKS):
                raise LogicBenchError(f"{path}: test {name} broke: {problem.get('message')}")
            failed.update(part.strip() for part in message[0][len(FAILED_CHECKS):].split(","))
    missing = [name for name in tests if name not in seen]
    if missing:
        raise LogicBenchError(f"{path}: no result for test {', '.join(missing)}")
    return failed


# MEASUREMENTS
def whole_period_mean(toggles, start_ns, span_ns):
    """Mean VOUT over the last even number of toggle intervals that spans at least span_ns
    and starts no earlier than start_ns. toggles holds (time in ns, VOUT area in V ns)."""
    times = [time for time, _ in toggles]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise LogicBenchError("toggle times do not increase")
    last = len(toggles) - 1
    for first in range(last - 2, -1, -2):
        if toggles[first][0] < start_ns:
            break
        if toggles[last][0] - toggles[first][0] >= span_ns:
            (t0, a0), (t1, a1) = toggles[first], toggles[last]
            return (a1 - a0) / (t1 - t0), t1 - t0
    return None


def settling_time(trace, t_step, band):
    """Time from t_step until the trailing mean last entered the band, 0 if it never left,
    None if it ends outside. trace holds (time in ns, mean in V)."""
    if not trace:
        raise LogicBenchError("no trailing mean after the step")
    low, high = band
    entry, left = t_step, False
    for time, mean in trace:
        if not low <= mean <= high:
            entry, left = None, True
        elif entry is None:
            entry = time
    if entry is None:
        return None
    return (entry - t_step) / 1000.0 if left else 0.0


# COCOTB
def icarus_runner():
    from cocotb_tools.runner import Icarus

    # The stock runner hands vvp -none, which turns $dumpfile off, and the activity case
    # needs its VCD
    class IcarusVcd(Icarus):
        def _test_command(self):
            return [["-vcd" if arg == "-none" else arg for arg in command]
                    for command in super()._test_command()]

    return IcarusVcd()


def run_cocotb(work, plusargs):
    for path in (VERIF, ROOT):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    runner = icarus_runner()
    build = work / "cocotb"
    runner.build(sources=[VERIF / f"{TOP}.sv", RTL, MODEL], hdl_toplevel=TOP, build_dir=build,
                 timescale=("1ns", "1ps"), always=True, log_file=work / "cocotb_build.log")

    (work / VCD_NAME).unlink(missing_ok=True)
    outputs = {}
    for label, tests, extra in (("main", MAIN_TESTS, []),
                                ("activity", ACTIVITY_TESTS, [f"+vcd={work / VCD_NAME}"])):
        log = work / f"cocotb_{label}.log"
        results = work / f"cocotb_{label}.xml"
        pattern = rf"^{TEST_MODULE}\.({'|'.join(tests)})$"
        try:
            runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=build,
                        plusargs=plusargs + extra, results_xml=str(results), log_file=log,
                        test_filter=pattern, seed=1)
        except SystemExit as error:
            raise LogicBenchError(f"cocotb {label} run exited with {error.code}; see {log}") from None
        except Exception as error:
            raise LogicBenchError(f"cocotb {label} run failed: {error}; see {log}") from error
        text = log.read_text(errors="replace") if log.is_file() else ""
        outputs[label] = (text, parse_results(results, tests))
    return outputs


# RESET TEST
def run_reset(work, plusargs):
    vvp = work / "tb_reset.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(vvp), str(VERIF / "tb_reset.sv"), str(RTL), str(MODEL)]
    for command, what in ((compile_command, "iverilog"), (["vvp", "-n", str(vvp), *plusargs], "vvp")):
        try:
            result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                    timeout=TOOL_TIMEOUT, stdin=subprocess.DEVNULL)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise LogicBenchError(f"reset test: {what} did not run ({error})") from error
        output = result.stdout + result.stderr
        (work / f"reset_{what}.log").write_text(output)
        if result.returncode != 0:
            raise LogicBenchError(f"reset test: {what} exited with {result.returncode}: "
                                  f"{output.strip()[-2000:]}")
    return output


# FIT
def run_fit(work):
    out = work / "fit"
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise LogicBenchError(f"{name} is not set; the fit runs as part of the command bench")
    # The fit's own figures stay in its log, so they are not taken as this bench's
    log = work / "fit.log"
    try:
        with open(log, "w") as stream:
            result = subprocess.run([sys.executable, "-m", "vieko.fit", "--out", str(out), "--jobs", "2"],
                                    cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=TOOL_TIMEOUT, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicBenchError(f"vieko.fit did not run ({error})") from error
    if result.returncode != 0:
        raise LogicBenchError(f"vieko.fit exited with {result.returncode}; see {log}")
    params = out / FIT_PARAMS
    if not params.is_file():
        raise LogicBenchError(f"vieko.fit wrote no {params}")
    return params


def bench(work):
    work.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+params={run_fit(work)}"]

    outputs = run_cocotb(work, plusargs)
    text = "\n".join(output for output, _ in outputs.values())
    checks = parse_checks(text)
    for line in text.splitlines():
        if CHECK_LINE.match(line):
            print(line, flush=True)
    failed = {name for name, ok in checks.items() if not ok}
    named = set().union(*(names for _, names in outputs.values()))
    if failed != named:
        raise LogicBenchError(f"the check lines fail {sorted(failed)} but the tests name {sorted(named)}")
    failures = len(failed)

    vcd = work / VCD_NAME
    if not vcd.is_file() or "$enddefinitions" not in vcd.read_text(errors="replace")[:100000]:
        raise LogicBenchError(f"{vcd} was not written")

    reset_output = run_reset(work, plusargs)
    for line in reset_output.splitlines():
        if line.startswith(("reset_unknowns", "unknown", "checked")):
            print(line, flush=True)
    unknowns = parse_reset(reset_output)
    return failures, unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vieko.logic_bench")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    work = args.out or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("logic_bench: no --out and no SIGNOFF_DIR", file=sys.stderr)
        return 2

    start = time.monotonic()
    try:
        failures, unknowns = bench(Path(work).resolve())
    except LogicBenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"CPU {cpu:.1f} s, wall {time.monotonic() - start:.1f} s", flush=True)
    print(f"failures = {failures}", flush=True)
    print(f"reset_unknowns = {unknowns}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
