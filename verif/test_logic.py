import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from vieko.logic_bench import CHECKS, FAILED_CHECKS, settling_time, whole_period_mean

# LIMITS
BAND_V = (0.76, 0.84)                  # 1.5 us mean, the specification's 0.80 V within 40 mV
READY_MAX_US = 8.0
DROOP_MAX_MV = 150.0
SETTLE_MAX_US = 2.0
THRESHOLD_TOLERANCE_Q = 2              # two ring edges over the four summed windows
FAST_RING_HZ = 606e6                   # the ring clock that the flow times
FAST_RING_TOLERANCE = 1.0              # counts per window
WINDOW_S = 160e-9
CALIBRATION_LIMIT_NS = 5000.0          # EN to PWR_EN, 1.2 us as designed
TOGGLE_LIMIT_NS = 5000.0

# SLOTS
# Cycle counts of a slot as designed, held exactly
SLOT_REF_CYCLES = 50                   # SEL_B to VREF: two settling and four summed windows
SLOT_OUT_CYCLES = 16                   # SEL_B to VOUT before the handover
SLOT_START_CYCLES = 1                  # READY's edge to the first slot's ring enable
SLOT_LIMIT_CYCLES = 400
SANE_Q = (120, 400)                    # quarter counts, 30 to 100 counts a window
HIGH_THRESHOLD_Q = 500                 # out of range, deposited into a threshold
LOW_THRESHOLD_Q = 60
SLOT_CASE = (2.4, 3e-3)
IDLE, SLOT_REF, SLOT_SUM, SLOT_OUT = 0, 1, 3, 2

# REGULATION WINDOW
# As the transistor regulation bench: VOUT precharged to 0.8 V, the load switched on at
# PWR_EN, and the mean taken over the last whole toggle periods of at least 1.5 us that
# start 2.5 us or more after PWR_EN, in a run that ends 7.4 us after EN.
REGULATION_END_NS = 7400.0
REGULATION_DELAY_NS = 2500.0
REGULATION_SPAN_NS = 1500.0

STARTUP_CASES = [(2.0, 0.5e-3), (2.0, 4e-3), (3.0, 0.5e-3), (3.0, 4e-3)]
REGULATION_CASES = STARTUP_CASES
LOADSTEP_VIN = [2.0, 3.0]
ACTIVITY_CASE = (2.4, 3e-3)


def case_name(kind, vin, iload=None):
    name = f"{kind}_{vin:.1f}".replace(".", "v")
    if iload is not None:
        name += f"_{iload * 1e3:g}ma".replace(".", "m")
    return name


# CHECK LINES
# One line a check, read by vieko.logic_bench: "check NAME: FIGURES  pass" or "...  FAIL".
# A test that fails on its checks names them in its assertion, which the runner also reads.
def report(name, figures, ok):
    if name not in CHECKS:
        raise ValueError(f"check {name} is not in vieko.logic_bench.CHECKS")
    print(f"check {name}: {figures}  {'pass' if ok else 'FAIL'}", flush=True)
    return ok


def conclude(failed_checks):
    assert not failed_checks, f"{FAILED_CHECKS} {', '.join(failed_checks)}"


def now_ns():
    return get_sim_time("ns")


def known(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


class Toggles:
    def __init__(self, dut):
        self.dut = dut
        self.times = []
        self.task = cocotb.start_soon(self.watch())

    async def watch(self):
        while True:
            await self.dut.phase.value_change
            self.times.append((now_ns(), float(self.dut.vout_area.value)))

    def since(self, t0):
        return sum(1 for time, _ in self.times if time > t0)

    def stop(self):
        self.task.cancel()


# STIMULUS
async def start(dut, vin, iload, vout):
    dut.en.value = 0
    await Timer(100, "ns")
    dut.model.vin.value = vin
    dut.model.iload.value = iload
    dut.model.ring_forced_hz.value = 0.0
    dut.restart_vout.value = vout
    dut.restart.value = 1
    await Timer(1, "ns")
    dut.restart.value = 0
    await Timer(99, "ns")
    dut.en.value = 1
    return now_ns()


async def wait_until(t_ns):
    if t_ns > now_ns():
        await Timer(round(t_ns - now_ns()), "ns")


async def load_ramp(dut, start_a, end_a):
    for i in range(1, 11):
        await Timer(1, "ns")
        dut.model.iload.value = start_a + (end_a - start_a) * i / 10


async def trace_mean(dut, duration_ns, step_ns=10):
    trace = []
    for _ in range(int(duration_ns // step_ns)):
        await Timer(step_ns, "ns")
        trace.append((now_ns(), float(dut.vout_mean.value)))
    return trace


async def ready_after(dut, t_en, limit_us):
    if dut.ready.value != 1:
        remaining = t_en + limit_us * 1000.0 - now_ns()
        if remaining <= 0:
            return None
        await First(RisingEdge(dut.ready), Timer(round(remaining), "ns"))
    if dut.ready.value != 1:
        return None
    return (now_ns() - t_en) / 1000.0


# Each wait on the logic is bounded, so a design that never gets there fails the check
# instead of holding the simulation.
async def happens(trigger, limit_ns):
    timer = Timer(round(limit_ns), "ns")
    return await First(trigger, timer) is not timer


def expected_threshold_q(dut):
    return 4.0 * float(dut.vref_count.value)


def threshold_figures(dut):
    threshold = known(dut.threshold_q)
    expected = expected_threshold_q(dut)
    ok = threshold is not None and abs(threshold - expected) <= THRESHOLD_TOLERANCE_Q
    shown = "x" if threshold is None else f"{threshold}"
    return f"threshold_q {shown} against {expected:.2f} from f(VREF) (within {THRESHOLD_TOLERANCE_Q})", ok


# CALIBRATION
@cocotb.test()
async def calibration_threshold(dut):
    failures = []
    await start(dut, 2.4, 0.5e-3, 0.0)
    if await happens(RisingEdge(dut.pwr_en), CALIBRATION_LIMIT_NS):
        await FallingEdge(dut.clk)
        figures, ok = threshold_figures(dut)
    else:
        figures, ok = f"no PWR_EN within {CALIBRATION_LIMIT_NS / 1000:g} us of EN", False
    if not report("threshold", figures, ok):
        failures.append("threshold")
    conclude(failures)


# START-UP
@cocotb.test()
async def startup(dut):
    failures = []
    for vin, iload in STARTUP_CASES:
        name = case_name("startup", vin, iload)
        t_en = await start(dut, vin, iload, 0.0)
        ready_us = await ready_after(dut, t_en, READY_MAX_US + 4.0)
        mean = float(dut.vout_mean.value)
        if ready_us is None:
            ok = False
            figures = f"VIN {vin:.1f} V {iload * 1e3:g} mA: no READY within {READY_MAX_US + 4.0:g} us"
        else:
            ok = ready_us <= READY_MAX_US and BAND_V[0] <= mean <= BAND_V[1]
            figures = (f"VIN {vin:.1f} V {iload * 1e3:g} mA: READY {ready_us:.2f} us (max {READY_MAX_US:g}), "
                       f"1.5 us mean {mean:.3f} V then ({BAND_V[0]:.2f} to {BAND_V[1]:.2f})")
        if not report(name, figures, ok):
            failures.append(name)
    conclude(failures)


# REGULATION
async def regulation_case(dut, vin, iload, dump=False):
    name = case_name("regulation", vin, iload)
    t_en = await start(dut, vin, 0.0, 0.8)
    toggles = Toggles(dut)
    if not await happens(RisingEdge(dut.pwr_en), CALIBRATION_LIMIT_NS):
        toggles.stop()
        figures = f"VIN {vin:.1f} V {iload * 1e3:g} mA: no PWR_EN within {CALIBRATION_LIMIT_NS / 1000:g} us of EN"
        return report(name, figures, False), name
    t_pwr = now_ns()
    dut.model.iload.value = iload
    if dump:
        dut.dump_start.value = 1
    await wait_until(t_en + REGULATION_END_NS)
    toggles.stop()
    window = whole_period_mean(toggles.times, t_pwr + REGULATION_DELAY_NS, REGULATION_SPAN_NS)
    if window is None:
        figures = (f"VIN {vin:.1f} V {iload * 1e3:g} mA: no whole toggle periods of "
                   f"{REGULATION_SPAN_NS / 1000:g} us ({len(toggles.times)} toggles)")
        return report(name, figures, False), name
    mean, span = window
    ok = BAND_V[0] <= mean <= BAND_V[1]
    figures = (f"VIN {vin:.1f} V {iload * 1e3:g} mA: mean {mean:.4f} V over {span / 1000:.2f} us "
               f"({BAND_V[0]:.2f} to {BAND_V[1]:.2f})")
    return report(name, figures, ok), name


@cocotb.test()
async def regulation(dut):
    failures = []
    for vin, iload in REGULATION_CASES:
        ok, name = await regulation_case(dut, vin, iload)
        if not ok:
            failures.append(name)
    conclude(failures)


# LOAD STEP
# The step is placed at eight fractions of the last toggle period, so one of them meets
# VOUT at the bottom of its sawtooth.
@cocotb.test()
async def loadstep(dut):
    failures = []
    for vin in LOADSTEP_VIN:
        name = case_name("loadstep", vin)
        await start(dut, vin, 0.5e-3, 0.0)
        await Timer(6000, "ns")
        droop_worst, phase_worst, settle_worst, lost = 0.0, 0, 0.0, []
        for step in range(8):
            if not await happens(dut.phase.value_change, TOGGLE_LIMIT_NS):
                lost.append(f"no toggle before step {step}/8")
                break
            t_last = now_ns()
            if not await happens(dut.phase.value_change, TOGGLE_LIMIT_NS):
                lost.append(f"no toggle before step {step}/8")
                break
            period = now_ns() - t_last
            await Timer(max(1, round(period * step / 8)), "ns")

            pre_mean = float(dut.vout_mean.value)
            dut.vout_low.value = 10.0
            t_step = now_ns()
            await load_ramp(dut, 0.5e-3, 4e-3)
            trace = await trace_mean(dut, 2990)
            droop = (pre_mean - float(dut.vout_low.value)) * 1000.0
            settle_up = settling_time(trace, t_step, BAND_V)

            t_step = now_ns()
            await load_ramp(dut, 4e-3, 0.5e-3)
            trace = await trace_mean(dut, 2990)
            settle_down = settling_time(trace, t_step, BAND_V)

            if droop > droop_worst:
                droop_worst, phase_worst = droop, step
            for direction, settled in (("up", settle_up), ("down", settle_down)):
                if settled is None:
                    lost.append(f"out of band 3 us after the step {direction} at {step}/8")
                else:
                    settle_worst = max(settle_worst, settled)
        ok = droop_worst <= DROOP_MAX_MV and not lost and settle_worst <= SETTLE_MAX_US
        figures = f"VIN {vin:.1f} V 0.5 to 4 mA: droop {droop_worst:.0f} mV at phase {phase_worst}/8 (max {DROOP_MAX_MV:g}), "
        if lost:
            figures += f"{len(lost)} misses (first: {lost[0]})"
        else:
            figures += f"back in band within {settle_worst:.2f} us (max {SETTLE_MAX_US:g})"
        if not report(name, figures, ok):
            failures.append(name)
    conclude(failures)


# EN DROPPED
# Every output and the state that the next calibration and regulation depend on must be
# back at reset while EN is low. Names are (signal, reset value).
RESET_OUTPUTS = [("phase", 0), ("pwr_en", 0), ("sel", 0), ("ring_en", 0), ("sel_b", 0),
                 ("ring_en_b", 0), ("ready", 0), ("threshold_q", 0), ("window_count", 0),
                 ("calibrated", 0), ("active_b", 0)]
RESET_STATE = [("rst_n", 0), ("state", 0), ("timer", 0), ("integral", 0), ("accumulator", 0),
               ("approached", 0), ("gap", 15), ("half_packet", 0), ("isolated", 0), ("paced", 0),
               ("startup_rate", 0), ("mean_sum", 0), ("threshold_a", 0), ("threshold_b", 0),
               ("slot", 0), ("slot_timer", 0), ("period_low", 0), ("period_high", 0),
               ("period_on", 0)]
CORE_STATE = [("gray_rise", 0), ("gray_fall", 0), ("rise_sample", 0), ("rise_last", 0),
              ("fall_sample", 0), ("fall_last", 0), ("earlier_sum", 0)]
CORES = ("sense_a", "sense_b")
HOLD_NS = 1000


def not_at_reset(dut):
    wrong = []
    for name, reset in RESET_OUTPUTS:
        value = known(getattr(dut, name))
        if value != reset:
            wrong.append(f"{name}={'x' if value is None else value}")
    for name, reset in RESET_STATE:
        value = known(getattr(dut.ctrl, name))
        if value != reset:
            wrong.append(f"ctrl.{name}={'x' if value is None else value}")
    for core in CORES:
        scope = getattr(dut.ctrl, core)
        for name, reset in CORE_STATE:
            value = known(getattr(scope, name))
            if value != reset:
                wrong.append(f"ctrl.{core}.{name}={'x' if value is None else value}")
        for i in range(7):
            value = known(scope.history[i])
            if value != 0:
                wrong.append(f"ctrl.{core}.history[{i}]={'x' if value is None else value}")
    return wrong


# Core B's ring, SEL_B and ACTIVE_B stay low while core A calibrates after EN
class CoreBWatch:
    def __init__(self, dut):
        self.dut = dut
        self.seen = ""
        self.task = cocotb.start_soon(self.watch())

    @property
    def quiet(self):
        return not self.seen

    async def watch(self):
        while not self.seen:
            await FallingEdge(self.dut.clk)
            for name in ("ring_en_b", "sel_b", "active_b"):
                if known(getattr(self.dut, name)) != 0:
                    self.seen = f"{name} at {now_ns():.0f} ns"

    def stop(self):
        self.task.cancel()


async def drop_and_restart(dut, when, t_en):
    failures = []
    reset_name, restart_name = f"reset_in_{when}", f"restart_after_{when}"

    t_drop = now_ns()
    dut.en.value = 0
    await Timer(5, "ns")
    wrong = not_at_reset(dut)
    toggles = Toggles(dut)
    await Timer(HOLD_NS, "ns")
    wrong_late = [item for item in not_at_reset(dut) if item not in wrong]
    toggles.stop()
    quiet = len(toggles.times) == 0
    figures = (f"EN low {(t_drop - t_en) / 1000:.2f} us after EN: "
               f"{len(wrong) + len(wrong_late)} signals off reset"
               + (f" ({', '.join(wrong + wrong_late)})" if wrong or wrong_late else "")
               + f", {len(toggles.times)} PHASE toggles in {HOLD_NS / 1000:g} us low")
    if not report(reset_name, figures, not wrong and not wrong_late and quiet):
        failures.append(reset_name)

    # calibration again from the first clock edge, and READY from there
    dut.en.value = 1
    t_en = now_ns()
    await RisingEdge(dut.clk)
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    selected = dut.sel.value == 1 and dut.ring_en.value == 1 and dut.pwr_en.value == 0
    core_b = CoreBWatch(dut)
    if await happens(RisingEdge(dut.pwr_en), CALIBRATION_LIMIT_NS):
        core_b.stop()
        await FallingEdge(dut.clk)
        threshold, threshold_ok = threshold_figures(dut)
        ready_us = await ready_after(dut, t_en, READY_MAX_US)
    else:
        core_b.stop()
        threshold, threshold_ok = f"no PWR_EN within {CALIBRATION_LIMIT_NS / 1000:g} us", False
        ready_us = None
    ok = selected and core_b.quiet and threshold_ok and ready_us is not None
    figures = (f"SEL to VREF after EN {'yes' if selected else 'no'}, "
               f"core B {'off' if core_b.quiet else 'on (' + core_b.seen + ')'} until PWR_EN, {threshold}, READY "
               + (f"{ready_us:.2f} us" if ready_us is not None else f"not within {READY_MAX_US:g} us")
               + f" (max {READY_MAX_US:g})")
    if not report(restart_name, figures, ok):
        failures.append(restart_name)
    return failures, t_en


@cocotb.test()
async def en_dropped(dut):
    t_en = await start(dut, 2.4, 0.5e-3, 0.0)

    # in the middle of the summed windows, with threshold_q partly summed
    await wait_until(t_en + 800.0)
    failures, t_en = await drop_and_restart(dut, "calibration", t_en)

    # regulation, with READY set and core B active after the first slot
    await wait_until(t_en + 10000.0)
    more, t_en = await drop_and_restart(dut, "regulation", t_en)
    failures += more

    # twenty cycles into the first slot, with both rings on and SEL_B on VREF
    if await happens(RisingEdge(dut.ring_en_b), READY_MAX_US * 1000.0):
        for _ in range(20):
            await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        more, _ = await drop_and_restart(dut, "slot", t_en)
        failures += more
    else:
        for name in ("reset_in_slot", "restart_after_slot"):
            report(name, f"no slot within {READY_MAX_US:g} us of EN", False)
            failures.append(name)
    conclude(failures)


# SLOTS
# Each cycle is sampled at the falling clock edge, half a cycle after the registers move
OUTPUTS = ("ready", "pwr_en", "sel", "ring_en", "sel_b", "ring_en_b", "active_b", "threshold_q",
           "window_count")
INTERNAL = ("threshold_a", "threshold_b", "window_a", "window_b", "slot", "rst_n")


async def cycle(dut):
    await FallingEdge(dut.clk)
    sample = {name: known(getattr(dut, name)) for name in OUTPUTS}
    sample.update({name: known(getattr(dut.ctrl, name)) for name in INTERNAL})
    return sample


async def cycles_until(dut, condition, limit=SLOT_LIMIT_CYCLES):
    """Samples up to and including the first that meets condition, or None past the limit."""
    samples = []
    for _ in range(limit):
        samples.append(await cycle(dut))
        if condition(samples[-1]):
            return samples
    return None


def runs(samples, name):
    """Lengths of the runs of equal values of one signal, as (value, cycles)."""
    found = []
    for sample in samples:
        if found and found[-1][0] == sample[name]:
            found[-1][1] += 1
        else:
            found.append([sample[name], 1])
    return [tuple(run) for run in found]


def slot_sequence(samples, new_b):
    """The slot of the core that takes over (core B when new_b) from its ring enable to the
    handover: its SEL high cycles, the low cycles after them, and whether the old core's ring
    stopped at the very edge where ACTIVE_B flipped."""
    new_sel, new_ring, old_ring = ("sel_b", "ring_en_b", "ring_en") if new_b else ("sel", "ring_en", "ring_en_b")
    started = next((i for i, sample in enumerate(samples) if sample[new_ring] == 1), None)
    flipped = next((i for i, sample in enumerate(samples) if sample["active_b"] == int(new_b)), None)
    if started is None or flipped is None or flipped <= started:
        return None
    during = runs(samples[started:flipped], new_sel)
    high = during[0][1] if during and during[0][0] == 1 else 0
    low = during[1][1] if len(during) > 1 and during[1][0] == 0 else 0
    whole = len(during) == 2
    at_edge = (samples[flipped - 1][old_ring] == 1 and samples[flipped][old_ring] == 0
               and samples[flipped][new_ring] == 1 and samples[flipped][new_sel] == 0)
    return started, high, low, whole, at_edge


def mixed(samples):
    """Cycles where the loop's window or threshold is not the active core's own."""
    wrong = []
    for i, sample in enumerate(samples):
        core = "b" if sample["active_b"] else "a"
        if (sample["threshold_q"] != sample[f"threshold_{core}"]
                or sample["window_count"] != sample[f"window_{core}"]):
            wrong.append(i)
    return wrong


def flips(samples):
    return sum(1 for earlier, later in zip(samples, samples[1:]) if earlier["active_b"] != later["active_b"])


def deposit_slot_in(dut, cycles):
    """The next slot starts this many cycles on, by a deposit into the period counter."""
    start = -cycles % (1 << 16)
    dut.ctrl.period_low.value = start & 0xF
    dut.ctrl.period_high.value = start >> 4


def slot_figures(sequence, new_b, ready_start=None):
    if sequence is None:
        return "no whole slot before the handover", False
    started, high, low, whole, at_edge = sequence
    sel = "SEL_B" if new_b else "SEL"
    ok = high == SLOT_REF_CYCLES and low == SLOT_OUT_CYCLES and whole and at_edge
    figures = (f"{sel} high {high} cycles ({SLOT_REF_CYCLES}), then low {low} ({SLOT_OUT_CYCLES}), "
               f"ACTIVE_B flips and the other ring stops at {'one edge' if at_edge else 'different edges'}")
    if ready_start is not None:
        ok = ok and started == ready_start
        figures = f"READY to core B's ring {started} cycles ({ready_start}), " + figures
    return figures, ok


async def ready_for_slot(dut):
    t_en = await start(dut, *SLOT_CASE, 0.0)
    if not await happens(RisingEdge(dut.ready), (READY_MAX_US + 4.0) * 1000.0):
        return None
    await Timer(1, "ns")
    return t_en


def threshold_check(value, expected):
    ok = value is not None and abs(value - expected) <= THRESHOLD_TOLERANCE_Q
    shown = "x" if value is None else f"{value}"
    return f"{shown} against {expected:.2f} from f(VREF) (within {THRESHOLD_TOLERANCE_Q})", ok


@cocotb.test()
async def first_slot(dut):
    failures = []
    if await ready_for_slot(dut) is None:
        for name in ("first_slot", "slot_threshold", "handover"):
            report(name, f"no READY within {READY_MAX_US + 4.0:g} us", False)
        conclude(["first_slot", "slot_threshold", "handover"])

    # first slot, on core B from READY
    samples = await cycles_until(dut, lambda sample: sample["active_b"] == 1)
    if samples is None:
        figures, ok = f"no handover within {SLOT_LIMIT_CYCLES} cycles of READY", False
        handovers = []
    else:
        samples += [await cycle(dut) for _ in range(4)]
        figures, ok = slot_figures(slot_sequence(samples, True), True, SLOT_START_CYCLES)
        handovers = [samples]
    if not report("first_slot", figures, ok):
        failures.append("first_slot")

    expected = expected_threshold_q(dut)
    figures, ok = threshold_check(known(dut.ctrl.threshold_b), expected)
    if not report("slot_threshold", f"core B's threshold_b {figures}", ok):
        failures.append("slot_threshold")

    # second slot, back to core A, started early by the period counter
    deposit_slot_in(dut, 8)
    back = await cycles_until(dut, lambda sample: sample["active_b"] == 0)
    if back is not None:
        back += [await cycle(dut) for _ in range(4)]
        handovers.append(back)
    wrong = [len(mixed(samples)) for samples in handovers]
    edges = [flips(samples) for samples in handovers]
    back_figures, back_ok = slot_figures(slot_sequence(back, False) if back else None, False)
    ok = len(handovers) == 2 and not any(wrong) and edges == [1, 1] and back_ok
    figures = (f"{len(handovers)} handovers (2), A to B and back: ACTIVE_B edges {edges} ([1, 1]), "
               f"cycles with the window or threshold of the other core {sum(wrong)} (0); back to A: {back_figures}")
    if not report("handover", figures, ok):
        failures.append("handover")
    conclude(failures)


# SANE RANGE
@cocotb.test()
async def sane_range(dut):
    failures = []
    if await ready_for_slot(dut) is None:
        for name in ("slot_rejected", "active_rejected"):
            report(name, f"no READY within {READY_MAX_US + 4.0:g} us", False)
        conclude(["slot_rejected", "active_rejected"])

    # the idle core's threshold out of range at the end of its slot's sum
    reached = await cycles_until(dut, lambda sample: sample["slot"] == SLOT_OUT)
    if reached is None:
        figures, ok = f"no slot within {SLOT_LIMIT_CYCLES} cycles of READY", False
    else:
        dut.ctrl.threshold_b.value = HIGH_THRESHOLD_Q
        after = await cycle(dut)
        again = after["slot"] == SLOT_REF and after["sel_b"] == 1
        kept = await cycles_until(dut, lambda sample: sample["active_b"] == 1)
        if kept is None:
            figures, ok = f"threshold_b {HIGH_THRESHOLD_Q}: no handover after the repeat", False
        else:
            kept = [after] + kept
            held = all(sample["active_b"] == 0 and sample["pwr_en"] == 1 for sample in kept[:-1])
            wrong = len(mixed(kept))
            repeat = slot_figures(slot_sequence(kept, True), True)
            threshold, threshold_ok = threshold_check(kept[-1]["threshold_b"], expected_threshold_q(dut))
            ok = again and held and not wrong and repeat[1] and threshold_ok
            figures = (f"threshold_b {HIGH_THRESHOLD_Q} at the end of the sum: slot "
                       f"{'starts again' if again else 'goes on'} at the next edge, loop on core A "
                       f"with PWR_EN {'throughout' if held else 'not throughout'} ({len(kept) - 1} cycles), "
                       f"{wrong} cycles of mixed cores (0); repeat: {repeat[0]}, threshold_b {threshold}")
    if not report("slot_rejected", figures, ok):
        failures.append("slot_rejected")

    # the active threshold out of range in RUN: calibration again on core A alone
    await cycle(dut)
    active = "threshold_b" if known(dut.active_b) == 1 else "threshold_a"
    getattr(dut.ctrl, active).value = LOW_THRESHOLD_Q
    t_deposit = now_ns()
    after = await cycle(dut)
    opened = [name for name in ("pwr_en", "sel", "ring_en", "sel_b", "ring_en_b", "active_b") if after[name] != 0]
    core_b = CoreBWatch(dut)
    if await happens(RisingEdge(dut.pwr_en), CALIBRATION_LIMIT_NS):
        core_b.stop()
        await FallingEdge(dut.clk)
        threshold, threshold_ok = threshold_figures(dut)
        calibrated = f"PWR_EN again {(now_ns() - t_deposit) / 1000:.2f} us later, {threshold}"
    else:
        core_b.stop()
        threshold_ok = False
        calibrated = f"no PWR_EN within {CALIBRATION_LIMIT_NS / 1000:g} us"
    ok = not opened and core_b.quiet and threshold_ok
    figures = (f"{active} {LOW_THRESHOLD_Q} in RUN: at the next edge "
               + (f"still on: {', '.join(opened)}" if opened else "PWR_EN low and every switch open")
               + f", core B {'off' if core_b.quiet else 'on (' + core_b.seen + ')'} through calibration, {calibrated}")
    if not report("active_rejected", figures, ok):
        failures.append("active_rejected")
    conclude(failures)


# FAST RING
# After calibration at VREF the ring is forced to the speed that the flow times, so every
# cycle holds about 24 edges. The window must count them all and the high count must stop
# the toggles.
@cocotb.test()
async def fast_ring(dut):
    failures = []
    t_en = await start(dut, 2.4, 0.5e-3, 0.0)
    await wait_until(t_en + 5000.0)
    dut.model.ring_forced_hz.value = FAST_RING_HZ
    await Timer(300, "ns")

    expected = 2.0 * FAST_RING_HZ * WINDOW_S
    toggles = Toggles(dut)
    low, high = 255, 0
    for _ in range(50):
        await FallingEdge(dut.clk)
        count = known(dut.window_count)
        count = -1 if count is None else count
        low, high = min(low, count), max(high, count)
    toggles.stop()
    dut.model.ring_forced_hz.value = 0.0

    ok = expected - FAST_RING_TOLERANCE <= low and high <= expected + FAST_RING_TOLERANCE
    figures = (f"{FAST_RING_HZ / 1e6:g} MHz: window_count {low} to {high} over 1 us against "
               f"{expected:.2f} (within {FAST_RING_TOLERANCE:g})")
    if not report("fast_ring_count", figures, ok):
        failures.append("fast_ring_count")
    figures = f"{FAST_RING_HZ / 1e6:g} MHz: {len(toggles.times)} PHASE toggles in 1 us (max 0)"
    if not report("fast_ring_quiet", figures, not toggles.times):
        failures.append("fast_ring_quiet")
    conclude(failures)


# ACTIVITY
# Run on its own with +vcd, so the dump holds this case alone
@cocotb.test()
async def regulation_activity(dut):
    ok, name = await regulation_case(dut, *ACTIVITY_CASE, dump=True)
    conclude([] if ok else [name])
