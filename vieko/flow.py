import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from vieko import logic_power
from vieko.logic_power import LogicPowerError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
OUT = ROOT / "build" / "flow"
TOP = "vieko_ctrl"
CORES = 2
FLOW_TIMEOUT = 1200             # s
TOOL_TIMEOUT = 300              # s
CLOCKS = ("clk", "ring", "ring_b")
CORNERS = ("slow", "fast")      # keys of logic_power.LIBERTIES below
CORNER_PROCESS = {"slow": "ss", "fast": "ff"}
STAGES = ("logs", "objects", "reports", "results")

TIMING = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
foreach clock {{{clocks}}} {{
  foreach {{check delay}} {{setup max hold min}} {{
    set worst ""
    foreach end [find_timing_paths -path_delay $delay -to [get_clocks $clock] -group_path_count 1] {{
      set slack [get_property $end slack]
      if {{$worst eq "" || $slack < $worst}} {{ set worst $slack }}
    }}
    if {{$worst eq ""}} {{ set worst none }}
    puts "slack $check $clock $worst"
  }}
}}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "setup checks begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "setup checks end"
puts "pulse width begin"
report_check_types -min_pulse_width -digits 4
puts "pulse width end"
"""

LAYOUT = """\
read_db {odb}
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {{
  set master [$inst getMaster]
  if {{[$master getType] eq "CORE_SPACER" || [$master isFiller]}} {{ continue }}
  incr cells
  set area [expr {{$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}}]
}}
puts "design cells $cells area [format %.1f $area]"
check_antennas
"""

POWER = """\
read_db {odb}
read_liberty {liberty}
create_clock -name clk -period {period} [get_ports clk]
read_spef {spef}
puts "port bits [llength [all_inputs]] [llength [all_outputs]]"
read_vcd -scope {scope} {vcd}
{gates}report_power -digits 6
"""

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def tool(name):
    found = shutil.which(name)
    if not found:
        raise FlowError(f"{name} is not on PATH")
    return found


def run(command, cwd, what, timeout, env=None, log=None):
    try:
        result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{what} timed out after {timeout} s") from None
    output = result.stdout + result.stderr
    if log:
        Path(log).write_text(output)
    if result.returncode != 0:
        raise FlowError(f"{what} exited with {result.returncode}: {output.strip()[-2000:]}")
    return output


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} is missing ({path})")
    return path.read_text(errors="replace")


# REPORT PARSERS
def parse_timing(text):
    """Slack by (check, clock) and the session's worst setup and hold, in ns."""
    if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise FlowError(f"OpenSTA: {text.strip()[-2000:]}")
    slacks = {}
    for check, clock, value in re.findall(r"^slack (setup|hold) (\S+) (\S+)$", text, re.MULTILINE):
        if value == "none":
            raise FlowError(f"no {check} path to clock {clock}")
        slacks[(check, clock)] = number(value, f"{check} slack of {clock}")
    missing = [f"{check} {clock}" for check in ("setup", "hold") for clock in CLOCKS
               if (check, clock) not in slacks]
    if missing:
        raise FlowError(f"timing report lacks the slack of {', '.join(missing)}")
    worst = {}
    for check, delay in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {delay} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing report has {len(found)} worst {check} slacks")
        worst[check] = number(found[0], f"worst {check} slack")
    setup_checks = section(text, "setup checks")
    if setup_checks.strip():
        raise FlowError(f"check_setup: {setup_checks.strip()[:2000]}")
    pulses = re.findall(rf"^\S+ \((?:high|low)\)\s+{NUMBER}\s+{NUMBER}\s+({NUMBER}) \((?:MET|VIOLATED)\)$",
                        section(text, "pulse width"), re.MULTILINE)
    if len(pulses) != 1:
        raise FlowError(f"timing report has {len(pulses)} pulse-width lines")
    worst["pulse"] = number(pulses[0], "pulse-width slack")
    return slacks, worst


def section(text, name):
    found = re.findall(rf"^{name} begin$(.*?)^{name} end$", text, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise FlowError(f"timing report has {len(found)} {name} sections")
    return found[0]


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what} is {value}")
    return value


def parse_route_log(text):
    """The detailed router's violation count after its last iteration."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text, re.MULTILINE)
    if not found:
        raise FlowError("the detailed routing log has no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.$", text, re.MULTILINE):
        raise FlowError("the detailed routing log does not say that routing completed")
    return int(found[-1])


def parse_drc_report(text):
    """Violations listed in the detailed router's DRC report."""
    entries = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("violation type:"):
            entries += 1
        elif line and not re.match(r"(srcs:|bbox = |congestion information:|comment:)", line):
            raise FlowError(f"DRC report line not understood: {line!r}")
    return entries


def parse_layout(text):
    """Logic cells, their area in um2 and the antenna violations of the routed design."""
    design = re.findall(rf"^design cells (\d+) area ({NUMBER})$", text, re.MULTILINE)
    antennas = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.MULTILINE)
    if len(design) != 1:
        raise FlowError("layout report has no cell count")
    if len(antennas) != 1:
        raise FlowError("layout report has no antenna count")
    cells, area = int(design[0][0]), number(design[0][1], "cell area")
    if cells <= 0 or area <= 0:
        raise FlowError(f"layout report gives {cells} cells of {area} um2")
    return cells, area, int(antennas[0])


# FLOW
def flow(out):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    for stage in STAGES:
        shutil.rmtree(out / stage, ignore_errors=True)
    env = dict(os.environ, OPENROAD_EXE=tool("openroad"), OPENSTA_EXE=tool("sta"),
               YOSYS_EXE=tool("yosys"), TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    run(["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={out}", f"NUM_CORES={CORES}"],
        out, "the OpenROAD flow", FLOW_TIMEOUT, env, out / "flow.log")


def results(out):
    return out / "results" / "ihp-sg13g2" / TOP / "base"


def openroad(script, out, name):
    path = out / f"{name}.tcl"
    path.write_text(script)
    return run([tool("openroad"), "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(path)],
               out, f"openroad ({name})", TOOL_TIMEOUT, log=out / f"{name}.log")


def timing(out, corner):
    final = results(out)
    script = TIMING.format(odb=read_path(final / "6_final.odb"),
                           liberty=logic_power.liberty(CORNER_PROCESS[corner]),
                           sdc=SDC, spef=read_path(final / "6_final.spef"), clocks=" ".join(CLOCKS))
    return parse_timing(openroad(script, out, f"timing_{corner}"))


def read_path(path):
    if not Path(path).is_file():
        raise FlowError(f"{path} is missing")
    return path


def worst_over(reports):
    """The least of each worst slack over the corners' timing reports."""
    if not reports:
        raise FlowError("no corner was timed")
    return {check: min(worst[check] for _, worst in reports.values())
            for check in ("setup", "hold", "pulse")}


def drc_errors(out):
    logs = out / "logs" / "ihp-sg13g2" / TOP / "base"
    reports = out / "reports" / "ihp-sg13g2" / TOP / "base"
    routed = parse_route_log(read(logs / "5_2_route.log", "the detailed routing log"))
    listed = parse_drc_report(read(reports / "5_route_drc.rpt", "the detailed router's DRC report"))
    if routed != listed:
        raise FlowError(f"the router counts {routed} violations and its report lists {listed}")
    return routed


# POWER
def power(out, vcd_path, window):
    vcd = logic_power.Vcd(vcd_path)
    scope = vcd.scope_of(logic_power.instance_name())
    t0, t1 = window if window else (0.5 * vcd.end, vcd.end)
    final = results(out)
    gates = logic_power.clock_gates(logic_power.instances(logic_power.netlist().read_text()))
    with tempfile.TemporaryDirectory(dir=out) as work:
        clipped = Path(work) / "window.vcd"
        vcd.write_window(clipped, t0, t1)
        script = POWER.format(odb=read_path(final / "6_final.odb"), liberty=logic_power.liberty("tt"),
                              period=logic_power.CLOCK_PERIOD_NS,
                              spef=read_path(final / "6_final.spef"), scope=scope, vcd=clipped,
                              gates=logic_power.gate_activities(vcd, scope, gates, t0, t1))
        routed = logic_power.report_mw(openroad(script, out, "power"))
    synthesised, tree, _ = logic_power.estimate(vcd_path, t0, t1, "tt")
    return routed, synthesised, tree, (t0, t1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/run.sh")
    parser.add_argument("out", nargs="?", default=str(OUT), help="run folder")
    parser.add_argument("--vcd", help="activity of a regulation run, for the power figures")
    parser.add_argument("--window", nargs=2, type=float, metavar=("T0", "T1"),
                        help="span of the VCD in seconds (default: its second half)")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        flow(out)

        reports = {corner: timing(out, corner) for corner in CORNERS}
        worst = worst_over(reports)

        cells, area, antennas = parse_layout(openroad(LAYOUT.format(odb=read_path(results(out) / "6_final.odb")),
                                                      out, "layout"))
        routed = drc_errors(out)

        power_figures = None
        if args.vcd:
            power_figures = power(out, args.vcd, args.window)
    except (FlowError, LogicPowerError) as error:
        print(f"flow: FAIL: {error}", file=sys.stderr)
        return 1

    for corner, (slacks, _) in reports.items():
        for (check, clock), slack in sorted(slacks.items()):
            print(f"flow: note: {check} slack of {clock} at {corner} is {slack:.4f} ns", file=sys.stderr)
    print(f"flow: note: worst pulse-width slack {worst['pulse']:.4f} ns", file=sys.stderr)
    print(f"flow: note: {routed} routing and {antennas} antenna violations", file=sys.stderr)
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"drc_errors = {routed + antennas}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    if power_figures:
        routed_mw, synthesised_mw, tree_mw, (t0, t1) = power_figures
        print(f"flow: note: power over {t0 * 1e6:.3f} to {t1 * 1e6:.3f} us of {args.vcd} "
              f"at the typical Liberty; synth_clock_tree_mw is the estimate that the benches add "
              f"to synth_logic_mw", file=sys.stderr)
        print(f"routed_logic_mw = {routed_mw:.6g}")
        print(f"synth_logic_mw = {synthesised_mw:.6g}")
        print(f"synth_clock_tree_mw = {tree_mw:.6g}")
    else:
        print("flow: note: no VCD given, so no power figures", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
