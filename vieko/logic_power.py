import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "vieko_ctrl.sv"
COSIM_TOP = ROOT / "rtl" / "vieko_cosim.sv"
NETLIST = ROOT / "build" / "rtl" / "vieko_ctrl_netlist.v"
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"

# Liberty nearest each process corner: (file, VDD in V, temperature in C)
LIBERTIES = {
    "ss": (f"{CELLS}/lib/sg13g2_stdcell_slow_1p08V_125C.lib", 1.08, 125.0),
    "tt": (f"{CELLS}/lib/sg13g2_stdcell_typ_1p20V_25C.lib", 1.20, 25.0),
    "ff": (f"{CELLS}/lib/sg13g2_stdcell_fast_1p32V_m40C.lib", 1.32, -40.0),
}
MAPPING = "tt"                  # cell names are the same in every corner's Liberty
LEF = (f"{CELLS}/lef/sg13g2_tech.lef", f"{CELLS}/lef/sg13g2_stdcell.lef")
TOP = "vieko_ctrl"
CLOCK_PERIOD_NS = 20.0
TOOL_TIMEOUT = 600              # s
PORTS = ("clk", "en", "ring")   # inputs every scope of the logic must hold
RING_PORTS = ("ring", "ring_b")
CLOCK_GATE = "sg13g2_lgcp_1"
GATE_ENABLE = "enable"          # the enable of vieko_clock_gate in the RTL

# CLOCK TREES
# The flow builds every tree of sg13g2_buf_1 with at most eight sinks a buffer. The routed CLK
# tree of the logic flow notes (Power) held 0.46 pF of wire for 140 sinks.
TREE_BUFFER = "sg13g2_buf_1"
TREE_FANOUT = 8
TREE_WIRE_PF_PER_SINK = 0.46 / 140
TREE_PROBE_LOAD_PF = 0.05

# The kit's cells first, so the clock gates instantiated in the RTL resolve
SYNTHESIS = """\
read_liberty -lib {liberty}
read_slang {rtl}
synth -top {top} -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
write_verilog -noattr -noexpr -nohex -nodec {netlist}
"""

POWER = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {top}
create_clock -name clk -period {period} [get_ports clk]
puts "port bits [llength [all_inputs]] [llength [all_outputs]]"
{probe}read_vcd -scope {scope} {vcd}
{gates}report_power -digits 6
{probe_report}"""

# One tree buffer on CLK with a typical load, for its internal energy. It is made before the
# activities are found, and its own power is taken off the total.
PROBE = """\
make_instance tree_probe {buffer}
make_net tree_probe_out
connect_pin clk tree_probe/A
connect_pin tree_probe_out tree_probe/X
set_load {load} [get_nets tree_probe_out]
"""

PROBE_REPORT = """\
puts "probe begin"
report_power -instances [get_cells tree_probe] -digits 6
puts "probe end"
foreach pin {{{pins}}} {{
  puts "pin capacitance $pin [get_property [get_lib_pins */$pin] capacitance]"
}}
"""

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
SCALAR_VALUES = set("01xXzZ")
MARKERS = {"$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"}


class LogicPowerError(RuntimeError):
    pass


def kit_file(relative):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicPowerError(f"PDK_ROOT is not set, so {relative} cannot be found")
    path = Path(pdk) / relative
    if not path.is_file():
        raise LogicPowerError(f"{path} is missing")
    return path


def liberty(process):
    if process not in LIBERTIES:
        raise LogicPowerError(f"no standard-cell Liberty for process {process!r}; "
                              f"known: {', '.join(sorted(LIBERTIES))}")
    return kit_file(LIBERTIES[process][0])


# What the Liberty leaves out against the run's own supply and temperature, or None
def conditions_left_out(process, vdd, temp):
    _, lib_vdd, lib_temp = LIBERTIES[process]
    left = []
    if abs(vdd - lib_vdd) > 1e-3:
        left.append(f"VDD {vdd:g} V against the Liberty's {lib_vdd:g} V")
    if abs(temp - lib_temp) > 2.0:
        left.append(f"{temp:g} C against the Liberty's {lib_temp:g} C, so the cells' leakage "
                    f"and energy at the run's temperature")
    return "; ".join(left) or None


def tool(*names):
    for name in names:
        found = shutil.which(name)
        if found:
            return found
    raise LogicPowerError(f"none of {', '.join(names)} is on PATH")


def run(command, cwd, what, env=None):
    try:
        result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True,
                                timeout=TOOL_TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LogicPowerError(f"{what} timed out after {TOOL_TIMEOUT} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise LogicPowerError(f"{what} exited with {result.returncode}: {output.strip()[-2000:]}")
    return output


# SYNTHESIS
# make builds the netlist beside the co-simulation model; a post only reads it.
def synthesise(path):
    if not RTL.is_file():
        raise LogicPowerError(f"{RTL} is missing")
    path = Path(path).resolve()
    yosys = tool("yosys")
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=path.parent) as work:
        work = Path(work)
        script = work / "synth.ys"
        script.write_text(SYNTHESIS.format(rtl=RTL, top=TOP, liberty=liberty(MAPPING),
                                           netlist=work / "netlist.v"))

        # abc hangs when TERM is unset and TMPDIR is long, as it is in CI
        env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
        run([yosys, "-q", "-l", str(work / "synth.log"), str(script)], work, "yosys", env)

        written = work / "netlist.v"
        if not written.is_file() or f"module {TOP}(" not in written.read_text():
            raise LogicPowerError(f"yosys wrote no netlist of {TOP}")
        os.replace(written, path)
    return path


def netlist(path=NETLIST):
    path = Path(path)
    if not path.is_file():
        raise LogicPowerError(f"{path} is missing; make rtl builds it")
    if not RTL.is_file():
        raise LogicPowerError(f"{RTL} is missing")
    if path.stat().st_mtime < RTL.stat().st_mtime:
        raise LogicPowerError(f"{path} is older than {RTL}; make rtl rebuilds it")
    return path


# VCD
def instance_name():
    try:
        text = COSIM_TOP.read_text()
    except OSError as error:
        raise LogicPowerError(f"{COSIM_TOP}: cannot read ({error.strerror or error})") from error
    found = re.findall(rf"\b{TOP}\s+(?:#\s*\(.*?\)\s*)?(\w+)\s*\(", text, re.DOTALL)
    if len(found) != 1:
        raise LogicPowerError(f"{COSIM_TOP}: expected one instance of {TOP}, found {len(found)}")
    return found[0]


class Vcd:
    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text(errors="strict")
        except (OSError, UnicodeDecodeError) as error:
            raise LogicPowerError(f"{self.path}: cannot read ({error})") from error

        end = re.search(r"\$enddefinitions\s+\$end", text)
        if not end:
            raise LogicPowerError(f"{self.path}: no $enddefinitions, so not a VCD")
        self.header = text[:end.end()]
        self.tick = self._timescale()
        self.scopes = self._scopes()
        self.ids = {identifier for variables in self.scopes.values() for identifier in variables.values()}
        self.events = self._events(text[end.end():].split())
        if not self.events:
            raise LogicPowerError(f"{self.path}: no value changes")

    def _timescale(self):
        found = re.search(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end", self.header)
        if not found:
            raise LogicPowerError(f"{self.path}: no readable $timescale")
        return int(found.group(1)) * TIME_UNITS[found.group(2)]

    def _scopes(self):
        scopes = {}
        path = []
        tokens = self.header.split()
        position = 0
        while position < len(tokens):
            token = tokens[position]
            if token == "$scope":
                path.append(tokens[position + 2])
                scopes.setdefault("/".join(path), {})
                position += 4
            elif token == "$upscope":
                if not path:
                    raise LogicPowerError(f"{self.path}: $upscope outside every scope")
                path.pop()
                position += 2
            elif token == "$var":
                close = tokens.index("$end", position)
                fields = tokens[position + 1:close]
                if len(fields) < 4 or not path or not fields[1].isdigit():
                    raise LogicPowerError(f"{self.path}: garbled $var {' '.join(fields)}")
                scopes["/".join(path)][fields[3]] = fields[2]
                position = close + 1
            else:
                position += 1
        if path:
            raise LogicPowerError(f"{self.path}: scope {'/'.join(path)} is never closed")
        return scopes

    def _events(self, tokens):
        events = []
        time = 0
        position = 0
        while position < len(tokens):
            token = tokens[position]
            position += 1
            if token.startswith("#"):
                try:
                    stamp = int(token[1:])
                except ValueError:
                    raise LogicPowerError(f"{self.path}: bad time stamp {token!r}") from None
                if stamp < time:
                    raise LogicPowerError(f"{self.path}: time goes back from {time} to {stamp}")
                time = stamp
                events.append((time, None, None))
            elif token in MARKERS:
                continue
            elif token == "$comment":
                try:
                    position = tokens.index("$end", position) + 1
                except ValueError:
                    raise LogicPowerError(f"{self.path}: $comment never closed") from None
            elif token[0] in SCALAR_VALUES and len(token) > 1:
                events.append((time, self._known(token[1:]), token[0]))
            elif token[0] in "bBrR" and position < len(tokens):
                if token[0] in "bB" and not set(token[1:]) <= SCALAR_VALUES:
                    raise LogicPowerError(f"{self.path}: bad vector value {token!r}")
                events.append((time, self._known(tokens[position]), token + " "))
                position += 1
            else:
                raise LogicPowerError(f"{self.path}: cannot read {token!r} at time {time}")
        return events

    def _known(self, identifier):
        if identifier not in self.ids:
            raise LogicPowerError(f"{self.path}: value for undeclared id {identifier!r}")
        return identifier

    @property
    def end(self):
        return self.events[-1][0] * self.tick

    def scope_of(self, instance):
        matches = [path for path, variables in self.scopes.items()
                   if path.split("/")[-1] == instance and all(port in variables for port in PORTS)]
        if len(matches) != 1:
            raise LogicPowerError(f"{self.path}: expected one scope of instance {instance} "
                                  f"with ports {', '.join(PORTS)}, found {len(matches)}")
        return matches[0]

    def activity(self, scope, name, t0, t1):
        """Transitions per second and the fraction of time high of one bit over [t0, t1]."""
        identifier = self.scopes.get(scope, {}).get(name)
        if identifier is None:
            raise LogicPowerError(f"{self.path}: no {name} in scope {scope}")
        start, stop = round(t0 / self.tick), round(t1 / self.tick)
        if not stop > start:
            raise LogicPowerError(f"empty activity window [{t0:e}, {t1:e}] s")
        # x and z count as low and their edges as none
        value, since, high, transitions = None, start, 0, 0
        for time, changed, new in self.events:
            if changed != identifier:
                continue
            if new not in SCALAR_VALUES:
                raise LogicPowerError(f"{self.path}: {scope}/{name} is not one bit")
            if time > stop:
                break
            if time <= start:
                value = new
                continue
            if value == "1":
                high += time - since
            if {value, new} == {"0", "1"}:
                transitions += 1
            value, since = new, time
        if value == "1":
            high += stop - since
        return transitions / (t1 - t0), high / (stop - start)

    # Keep the state at t0 as the initial values and the changes in (t0, t1], shifted to start
    # at zero. OpenSTA takes the activity over the span between the first and last time stamps.
    def write_window(self, path, t0, t1):
        start = round(t0 / self.tick)
        stop = round(t1 / self.tick)
        if not stop > start or start < 0:
            raise LogicPowerError(f"empty logic power window [{t0:e}, {t1:e}] s")
        if self.events[0][0] > start:
            raise LogicPowerError(f"{self.path}: starts at {self.events[0][0] * self.tick:e} s, "
                                  f"after the window start {t0:e} s")
        if self.end < t1 - 1e-9 * CLOCK_PERIOD_NS:
            raise LogicPowerError(f"{self.path}: ends at {self.end:e} s, before the window end {t1:e} s")

        state = {}
        lines = [self.header, "#0", "$dumpvars"]
        changes = []
        stamp = None
        for time, identifier, value in self.events:
            if identifier is None or time > stop:
                continue
            if time <= start:
                state[identifier] = value
                continue
            if time != stamp:
                changes.append(f"#{time - start}")
                stamp = time
            changes.append(f"{value}{identifier}")
        lines += [f"{value}{identifier}" for identifier, value in state.items()]
        if stamp != stop:
            changes.append(f"#{stop - start}")
        lines += ["$end", *changes, ""]
        Path(path).write_text("\n".join(lines))


# POWER
def report_mw(output):
    if re.search(r"^Error", output, re.MULTILINE):
        raise LogicPowerError(f"OpenSTA: {output.strip()[-2000:]}")
    for code in ("1450", "1452", "1453"):
        warning = re.search(rf"^Warning: .*{code}.*$", output, re.MULTILINE)
        if warning:
            raise LogicPowerError(f"OpenSTA: {warning.group(0)}")

    ports = re.search(r"^port bits (\d+) (\d+)$", output, re.MULTILINE)
    annotated = re.search(r"^Annotated (\d+) pin activities\.$", output, re.MULTILINE)
    if not ports or not annotated:
        raise LogicPowerError(f"OpenSTA report not understood: {output.strip()[-2000:]}")
    expected = int(ports.group(1)) + int(ports.group(2))
    if int(annotated.group(1)) != expected:
        raise LogicPowerError(f"the VCD annotated {annotated.group(1)} of {expected} port bits")

    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    total = re.search(rf"^Total\s+{number}\s+{number}\s+{number}\s+{number}\s", output, re.MULTILINE)
    if not total:
        raise LogicPowerError(f"no Total line in the OpenSTA power report: {output.strip()[-2000:]}")
    watts = float(total.group(4))
    if not (math.isfinite(watts) and watts > 0):
        raise LogicPowerError(f"OpenSTA reports {watts} W")
    return 1e3 * watts


# NETLIST CELLS
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(([^()]*)\)")


def instances(text):
    """(cell, instance, {pin: net}) of every cell in a flat netlist."""
    found = []
    for cell, name, pins in INSTANCE.findall(text):
        if cell in ("module", "input", "output", "wire", "assign"):
            continue
        found.append((cell, name.lstrip("\\"), {pin: net.strip() for pin, net in CONNECTION.findall(pins)}))
    return found


def clock_gates(cells):
    """Clock gates of the netlist as (instance, VCD scope of its RTL gate, gated net)."""
    gates = []
    for cell, name, pins in cells:
        if cell == CLOCK_GATE:
            if "." not in name or not all(pin in pins for pin in ("CLK", "GATE", "GCLK")):
                raise LogicPowerError(f"clock gate {name} does not follow vieko_clock_gate")
            gates.append((name, name.rsplit(".", 1)[0].replace(".", "/"), pins["GCLK"]))
    return gates


def gate_activities(vcd, scope, gates, t0, t1):
    """set_power_activity on each clock gate's enable from the VCD. OpenSTA reads no internal
    net of the VCD and would otherwise guess the enable's duty from the logic around it."""
    lines = []
    for name, path, _ in gates:
        density, duty = vcd.activity(f"{scope}/{path}", GATE_ENABLE, t0, t1)
        lines.append(f"set_power_activity -pins [get_pins {{{name}/GATE}}] "
                     f"-density {density * 1e-9:.6g} -duty {duty:.6g}")
    return "".join(f"{line}\n" for line in lines)


def tree_buffers(sinks):
    """Buffers of a tree that clusters at most TREE_FANOUT sinks on each buffer, level by level."""
    if sinks <= 0:
        return 0
    total, level = 0, sinks
    while True:
        level = math.ceil(level / TREE_FANOUT)
        total += level
        if level == 1:
            return total


def clock_sinks(cells, gates):
    """For CLK, each gated clock and each ring: every sink its tree drives, and the cell pins on
    an ungated root's own net (a gated net's pins OpenSTA already switches at the gate's rate)."""
    roots = {"clk": "clk", **{net: net for _, _, net in gates}}
    roots.update({port: port for port in RING_PORTS})
    gated = {net for _, _, net in gates}
    sinks = {}
    for root in roots:
        count, own = 0, []
        for cell, _, pins in cells:
            for pin, net in pins.items():
                if net == root and pin not in ("GCLK", "X", "Y", "Q"):
                    count += 1
                    if root not in gated:
                        own.append(f"{cell}/{pin}")
        sinks[root] = (count, own)
    return sinks


def report_section(output, name):
    found = re.findall(rf"^{name} begin$(.*?)^{name} end$", output, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise LogicPowerError(f"OpenSTA report has {len(found)} {name} sections")
    return found[0]


def clock_tree_mw(output, sinks, densities, vdd):
    """Clock trees of sg13g2_buf_1: the buffers' internal energy from the probe, and the
    buffers' inputs, the wire and the port's own sink pins switched at each root's rate."""
    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    probe = re.search(rf"^\s*{number}\s+{number}\s+{number}\s+{number}\s+tree_probe$",
                      report_section(output, "probe"), re.MULTILINE)
    if not probe:
        raise LogicPowerError("OpenSTA gave no power of the tree probe")
    probe_total = float(probe.group(4))
    energy = float(probe.group(1)) / (2.0 / (1e-9 * CLOCK_PERIOD_NS))
    capacitance = {pin: float(value) * 1e-12 for pin, value in
                   re.findall(rf"^pin capacitance (\S+) {number}$", output, re.MULTILINE)}
    needed = {pin for _, own in sinks.values() for pin in own} | {f"{TREE_BUFFER}/A"}
    if not needed <= set(capacitance):
        raise LogicPowerError(f"OpenSTA gave no capacitance of {', '.join(sorted(needed - set(capacitance)))}")
    if not (energy > 0 and all(value > 0 for value in capacitance.values())):
        raise LogicPowerError("OpenSTA gave a tree buffer energy or a pin capacitance of zero")

    total, buffers = 0.0, 0
    for root, (count, own) in sinks.items():
        count_buffers = tree_buffers(count)
        switched = (sum(capacitance[pin] for pin in own) + count * TREE_WIRE_PF_PER_SINK * 1e-12
                    + count_buffers * capacitance[f"{TREE_BUFFER}/A"])
        total += densities[root] * (count_buffers * energy + 0.5 * vdd ** 2 * switched)
        buffers += count_buffers
    return 1e3 * total, 1e3 * probe_total, buffers


def estimate(vcd_path, t0, t1, process):
    """The synthesised logic's OpenSTA power and a clock-tree estimate, both in mW."""
    vcd_path = Path(vcd_path)
    if not vcd_path.is_file():
        raise LogicPowerError(f"{vcd_path} is missing")
    vcd = Vcd(vcd_path)
    scope = vcd.scope_of(instance_name())
    design = netlist()
    library = liberty(process)
    sta = tool("sta", "openroad")

    # OpenROAD reads a netlist only into a database, so it needs the cells' LEF first
    preamble = ""
    if Path(sta).name == "openroad":
        preamble = "".join(f"read_lef {kit_file(lef)}\n" for lef in LEF)

    cells = instances(design.read_text())
    gates = clock_gates(cells)
    sinks = clock_sinks(cells, gates)
    # A gated tree switches on the cycles its gate's enable lets through
    densities = {"clk": 2.0 / (1e-9 * CLOCK_PERIOD_NS)}
    for _, path, net in gates:
        densities[net] = densities["clk"] * vcd.activity(f"{scope}/{path}", GATE_ENABLE, t0, t1)[1]
    for port in RING_PORTS:
        densities[port] = vcd.activity(scope, port, t0, t1)[0]
    pins = sorted({pin for _, own in sinks.values() for pin in own} | {f"{TREE_BUFFER}/A"})

    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        window = work / "window.vcd"
        vcd.write_window(window, t0, t1)
        script = work / "power.tcl"
        probe = PROBE.format(buffer=TREE_BUFFER, load=TREE_PROBE_LOAD_PF)
        script.write_text(preamble + POWER.format(
            liberty=library, netlist=design, top=TOP, period=CLOCK_PERIOD_NS, scope=scope, vcd=window,
            probe=probe, gates=gate_activities(vcd, scope, gates, t0, t1),
            probe_report=PROBE_REPORT.format(pins=" ".join(pins))))
        output = run([sta, "-no_init", "-no_splash", "-exit", str(script)], work, "OpenSTA")
    tree, probe_mw, buffers = clock_tree_mw(output, sinks, densities, LIBERTIES[process][1])
    return report_mw(output) - probe_mw, tree, buffers


def estimate_mw(vcd_path, t0, t1, process):
    """What the benches add for the logic: the synthesised estimate and its clock trees."""
    logic, tree, buffers = estimate(vcd_path, t0, t1, process)
    print(f"logic_power: note: of the logic's {logic + tree:.3f} mW, {tree:.3f} mW is an estimate of "
          f"the clock trees ({buffers} {TREE_BUFFER} of eight sinks each, "
          f"{TREE_WIRE_PF_PER_SINK * 1e3:.1f} fF of wire a sink, energies and pins from the Liberty). "
          f"A tree behind a clock gate switches for the fraction of cycles that the gate's enable "
          f"is high in the VCD, as do the gated flip-flops.", file=sys.stderr)
    return logic + tree


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m vieko.logic_power NETLIST", file=sys.stderr)
        return 2
    try:
        synthesise(args[0])
    except LogicPowerError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
