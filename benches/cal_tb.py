# ============================================================================
# cal_tb.py : cocotb tests of the calibration logic
# ============================================================================

import copy
import json
import os
import pickle
import traceback

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.types import Logic, LogicArray

from isasigma import cal_sim
from isasigma.model import reference_calibration

SEARCH_MARGIN  = 200      # clocks allowed past the model's own search
IDLE_CLOCKS    = 8
LOAD_CLOCKS    = 1200     # long enough to see a search go on if load failed to stop it
RELEASE_CLOCKS = 300
COMMAND_CLOCKS = 2        # shortest cal or load that the datasheet allows
EDGE_CLOCKS    = 100      # after a load near an edge, past its hold and wait
SETTLE_NS      = 1.0      # code_in moves this long after load falls

# Streams of the cases near an edge: the first search ends at code 20 with a
# tie, the second at code 45, so an old result can't pass for a new one.
FIRST_STREAM  = (20, 4)
SECOND_STREAM = (45, 4)
SECOND_LOAD   = 45
LATER_CODE    = 7

# ----------------------------------------------------------------------------
# Clock, inputs and outputs
# ----------------------------------------------------------------------------

class Harness:
    """Drives the DUT one clock at a time; inputs change on the falling edge
    unless a change is queued for a time near the next rising edge."""

    def __init__(self, dut):
        self.dut = dut
        self.watching = False
        self.unknown = set()
        self.queued = []

    def drive(self, **levels):
        if levels.get("rst_n") == 0:
            self.watching = True
        for name, level in levels.items():
            handle = getattr(self.dut, name)
            if level is None:
                width = len(handle)
                handle.value = LogicArray("X" * width) if width > 1 else Logic("X")
            else:
                handle.value = level

    def later(self, offset_ns, **levels):
        """Change inputs offset_ns from the next rising edge, before it when negative."""
        offset = round(offset_ns * 1000)
        if not -cal_sim.LOW_PS < offset < cal_sim.HIGH_PS:
            raise ValueError(f"an offset of {offset_ns} ns lies outside the clock period")
        self.queued.append((offset, levels))

    def read(self):
        outputs = {}
        for name in ("code", "done", "ok", "hold"):
            text = str(getattr(self.dut, name).value)
            if all(bit in "01" for bit in text):
                outputs[name] = int(text, 2)
            else:
                outputs[name] = None
                if self.watching:
                    if name == "code":
                        self.unknown.update(f"code[{len(text) - 1 - index}]"
                                            for index, bit in enumerate(text) if bit not in "01")
                    else:
                        self.unknown.add(name)
        return outputs

    async def clock(self):
        """One rising edge; returns the outputs as they settle after it."""
        queued, self.queued = sorted(self.queued, key=lambda item: item[0]), []
        now = -cal_sim.LOW_PS
        risen = False
        for offset, levels in queued:
            if offset >= 0 and not risen:
                await Timer(-now, unit="ps")
                self.dut.clk.value = 1
                now, risen = 0, True
            if offset > now:
                await Timer(offset - now, unit="ps")
                now = offset
            self.drive(**levels)
        if not risen:
            await Timer(-now, unit="ps")
            self.dut.clk.value = 1
            now = 0
        await Timer(cal_sim.HIGH_PS - now, unit="ps")
        self.dut.clk.value = 0
        return self.read()

    async def restart(self):
        """A short reset, so that each case starts from the reset state."""
        self.drive(rst_n=0, cal=0, load=0, bs=0, code_in=0)
        for _ in range(2):
            await self.clock()
        self.drive(rst_n=1)
        for _ in range(cal_sim.RELEASE_EDGES + cal_sim.RTL_SCHEDULE.hold + IDLE_CLOCKS):
            await self.clock()

    async def run(self, channel, current, clocks, before=None, stop_on_done=True, start=0):
        """Clock the DUT and step the channel with its code and hold after each edge.

        before(edge) may change inputs ahead of that edge. Edge 0 is the first.
        The channel, if one is given, is stepped from edge `start`, or from
        the first edge at which hold reads high when start is None. Returns
        the trace and that edge.
        """
        trace = cal_sim.Trace()
        for edge in range(clocks):
            if before is not None:
                before(edge)
            outputs = await self.clock()
            trace.add(outputs)
            if start is None and outputs["hold"] == 1:
                start = edge
            if channel is None or start is None or edge < start:
                continue
            if stop_on_done and edge > start and outputs["done"] == 1:
                break
            if outputs["code"] is None or outputs["hold"] is None:
                break
            self.drive(bs=channel.step(current, outputs["code"], reset=bool(outputs["hold"])))
        return trace, start


def pulse(harness, name, edge_wanted, length=COMMAND_CLOCKS, offset_ns=None, **extra):
    """A before() hook that holds an input high for `length` clocks from an edge."""
    def before(edge):
        if edge == edge_wanted:
            levels = {name: 1, **extra}
        elif edge == edge_wanted + length:
            levels = {name: 0}
        else:
            return
        if offset_ns is None:
            harness.drive(**levels)
        else:
            harness.later(offset_ns, **levels)
    return before


def chain(*hooks):
    def before(edge):
        for hook in hooks:
            hook(edge)
    return before


def first_application(trace, start=0):
    applied = cal_sim.applications(trace.after(start))
    return start + applied[0][0] if applied else None


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

async def reset_case(harness, case):
    """Reset with every input unknown, then release with the commands low."""
    harness.drive(rst_n=0, cal=None, load=None, bs=None, code_in=None)
    await ReadOnly()
    problems = cal_sim.reset_problems(harness.read())
    for _ in range(IDLE_CLOCKS):
        problems += cal_sim.reset_problems(await harness.clock())

    harness.drive(cal=0, load=0)
    await harness.clock()
    harness.drive(rst_n=1)
    trace = cal_sim.Trace()
    for _ in range(RELEASE_CLOCKS):
        trace.add(await harness.clock())
    problems += cal_sim.release_problems(trace)
    harness.drive(bs=0, code_in=0)
    got = "outputs known, hold high under reset" if not problems else "; ".join(sorted(set(problems))[:3])
    falls = cal_sim.RELEASE_EDGES + cal_sim.RTL_SCHEDULE.hold
    return f"code 32 done 0 ok 0, hold high under reset and until edge {falls}", got, problems


async def search_case(harness, case):
    await harness.restart()
    channel = case.channel()
    expected = reference_calibration(copy.deepcopy(channel), case.pedestal, cal_sim.RTL_SCHEDULE)
    start = cal_sim.COMMAND_EDGES
    trace, _ = await harness.run(channel, case.pedestal, start + expected.clocks + SEARCH_MARGIN,
                                 before=pulse(harness, "cal", 0), start=start)
    problems = cal_sim.cover_problems(case.covers, expected) + cal_sim.search_problems(expected, trace.after(start))
    return expected_line(expected), got_line(trace), problems


async def recal_case(harness, case):
    """cal rises again mid-search, and the search restarts from the first step."""
    await harness.restart()
    channel = case.channel()
    restart = case.event_clock + cal_sim.COMMAND_EDGES
    found = {}

    def snapshot(edge):
        if edge == restart:
            found["expected"] = reference_calibration(copy.deepcopy(channel), case.pedestal, cal_sim.RTL_SCHEDULE)

    clocks = restart + cal_sim.calibration_clocks() + SEARCH_MARGIN
    trace, _ = await harness.run(channel, case.pedestal, clocks, start=cal_sim.COMMAND_EDGES,
                                 before=chain(pulse(harness, "cal", 0), snapshot,
                                              pulse(harness, "cal", case.event_clock)))
    expected = found["expected"]
    problems = cal_sim.search_problems(expected, trace.after(restart))
    if any(trace.done[:restart]):
        problems.append("done rose before the restart")
    return expected_line(expected), got_line(trace), problems


async def load_case(harness, case):
    """load writes code_in at any time, clears done and ok, and raises done after the wait."""
    await harness.restart()
    channel = case.channel()
    expected = reference_calibration(copy.deepcopy(channel), case.pedestal, cal_sim.RTL_SCHEDULE)
    start = cal_sim.COMMAND_EDGES
    taken = case.event_clock + cal_sim.COMMAND_EDGES
    trace, _ = await harness.run(channel, case.pedestal, case.event_clock + LOAD_CLOCKS, stop_on_done=False,
                                 start=start,
                                 before=chain(pulse(harness, "cal", 0),
                                              pulse(harness, "load", case.event_clock, code_in=case.load_code)))
    problems = []
    if case.event_clock > start + expected.clocks:
        problems += cal_sim.search_problems(expected, trace.part(start, case.event_clock))
    problems += cal_sim.load_problems(trace.after(taken), case.load_code)
    return f"code {case.load_code} done 1 ok 0", got_line(trace), problems


async def reset_mid_case(harness, case):
    """rst_n falls between edges: hold must rise in the same time step."""
    await harness.restart()
    channel = case.channel()
    start = cal_sim.COMMAND_EDGES
    await harness.run(channel, case.pedestal, case.event_clock + 1, before=pulse(harness, "cal", 0), start=start)
    harness.drive(rst_n=0)
    await ReadOnly()
    problems = cal_sim.reset_problems(harness.read())
    problems = [f"at once: {problem}" for problem in problems]

    under, _ = await harness.run(channel, case.pedestal, case.reset_clocks, stop_on_done=False)
    for edge in range(len(under)):
        problems += cal_sim.reset_problems({name: getattr(under, name)[edge] for name in ("code", "done", "ok", "hold")})
    harness.drive(rst_n=1)
    release, _ = await harness.run(channel, case.pedestal,
                                   cal_sim.RELEASE_EDGES + cal_sim.RTL_SCHEDULE.hold + IDLE_CLOCKS, stop_on_done=False)
    problems += cal_sim.release_problems(release)

    # search after the release
    expected = reference_calibration(copy.deepcopy(channel), case.pedestal, cal_sim.RTL_SCHEDULE)
    again, _ = await harness.run(channel, case.pedestal, start + expected.clocks + SEARCH_MARGIN,
                                 before=pulse(harness, "cal", 0), start=start)
    problems += cal_sim.search_problems(expected, again.after(start))
    return "hold high at once, " + expected_line(expected), got_line(again), problems


async def release_cal_case(harness, case):
    """cal held high through a one-clock rst_n pulse mid-search, released near an edge.

    The search restarts cleanly after the release. Hold stays high from the
    reset into the new search, so its start is read from the fall of hold.
    The made-up stream returns to the same state at every reset step, so
    stepping it during the release changes nothing.
    """
    await harness.restart()
    harness.drive(cal=1)
    await harness.run(case.channel(), case.pedestal, case.event_clock, start=cal_sim.COMMAND_EDGES)

    harness.drive(rst_n=0)
    await ReadOnly()
    problems = [f"at once: {problem}" for problem in cal_sim.reset_problems(harness.read())]
    problems += cal_sim.reset_problems(await harness.clock())

    channel = cal_sim.RampStream(*FIRST_STREAM)
    expected = reference_calibration(copy.deepcopy(channel), 0.0, cal_sim.RTL_SCHEDULE)
    latency = cal_sim.RELEASE_EDGES + cal_sim.COMMAND_EDGES
    trace, _ = await harness.run(channel, 0.0, latency + 1 + expected.clocks + SEARCH_MARGIN,
                                 before=lambda edge: harness.later(case.offset_ns, rst_n=1) if edge == 0 else None)
    harness.drive(cal=0)

    low = [edge for edge, level in enumerate(trace.hold) if level == 0]
    started = low[0] - cal_sim.RTL_SCHEDULE.hold if low else None
    problems += cal_sim.start_problems(started, cal_sim.allowed_starts(0, latency, case.offset_ns), "the search")
    if started is not None and started >= 0:
        if any(level != 1 for level in trace.hold[:started]):
            problems.append("hold fell between the release and the search")
        problems += cal_sim.search_problems(expected, trace.after(started))
    expected_start = " or ".join(map(str, cal_sim.allowed_starts(0, latency, case.offset_ns)))
    return (f"search from edge {expected_start}, " + expected_line(expected),
            f"search from edge {started}, " + got_line(trace), problems)


async def finished_search(harness):
    """A search of the first stream to its end, leaving done high at code 20."""
    await harness.restart()
    channel = cal_sim.RampStream(*FIRST_STREAM)
    expected = reference_calibration(copy.deepcopy(channel), 0.0, cal_sim.RTL_SCHEDULE)
    start = cal_sim.COMMAND_EDGES
    trace, _ = await harness.run(channel, 0.0, start + expected.clocks + SEARCH_MARGIN,
                                 before=pulse(harness, "cal", 0), start=start)
    problems = [f"first search: {problem}" for problem in cal_sim.search_problems(expected, trace.after(start))]
    for _ in range(IDLE_CLOCKS):
        await harness.clock()
    return expected, problems


async def cal_edge_case(harness, case):
    """cal rises near a clock edge after a finished search, and done is read at every edge.

    done may still show the old result until the synchronised cal is taken,
    and must be low from that edge until the new search ends.
    """
    old, problems = await finished_search(harness)
    channel = cal_sim.RampStream(*SECOND_STREAM)
    expected = reference_calibration(copy.deepcopy(channel), 0.0, cal_sim.RTL_SCHEDULE)
    allowed = cal_sim.allowed_starts(1, cal_sim.COMMAND_EDGES, case.offset_ns)
    trace, started = await harness.run(channel, 0.0, allowed[-1] + 1 + expected.clocks + SEARCH_MARGIN,
                                       before=pulse(harness, "cal", 1, offset_ns=case.offset_ns), start=None)
    problems += cal_sim.start_problems(started, allowed, "cal")
    if started is not None:
        if any(level != 1 for level in trace.done[:started]) or any(code != old.code for code in trace.code[:started]):
            problems.append("the old result changed before cal was taken")
        problems += cal_sim.search_problems(expected, trace.after(started))
    return (f"done low from edge {' or '.join(map(str, allowed))}, " + expected_line(expected),
            f"done low from edge {started}, " + got_line(trace), problems)


async def load_edge_case(harness, case):
    """load of a new code near a clock edge after a finished search, held for the shortest time.

    code_in moves to another code just after load falls, so a sample taken
    after the allowed time shows.
    """
    old, problems = await finished_search(harness)
    allowed = cal_sim.allowed_starts(1, cal_sim.COMMAND_EDGES, case.offset_ns)

    def before(edge):
        if edge == 1:
            harness.later(case.offset_ns, load=1, code_in=SECOND_LOAD)
        elif edge == 1 + COMMAND_CLOCKS:
            harness.later(case.offset_ns, load=0)
            harness.later(case.offset_ns + SETTLE_NS, code_in=LATER_CODE)

    trace, _ = await harness.run(None, 0.0, EDGE_CLOCKS, before=before, stop_on_done=False)
    harness.drive(code_in=0)
    taken = first_application(trace)
    problems += cal_sim.start_problems(taken, allowed, "load")
    if taken is not None:
        if any(level != 1 for level in trace.done[:taken]) or any(code != old.code for code in trace.code[:taken]):
            problems.append("the old result changed before load was taken")
        problems += cal_sim.load_problems(trace.after(taken), SECOND_LOAD)
    return (f"load taken at edge {' or '.join(map(str, allowed))}, code {SECOND_LOAD} done 1 ok 0",
            f"load taken at edge {taken}, " + got_line(trace), problems)


def expected_line(expected):
    return cal_sim.describe(expected.code, 1, int(expected.ok))


def got_line(trace):
    if not len(trace):
        return "no clock ran"
    return cal_sim.describe(trace.code[-1], trace.done[-1], trace.ok[-1])


RUNS = {"reset": reset_case, "search": search_case, "recal": recal_case,
        "load": load_case, "reset_mid": reset_mid_case, "release_cal": release_cal_case,
        "cal_edge": cal_edge_case, "load_edge": load_edge_case}


@cocotb.test()
async def cal_cases(dut):
    cases = cal_sim.read_cases(os.environ["CAL_CASES"])
    harness = Harness(dut)
    harness.drive(clk=0)
    lines = []
    for case in cases:
        try:
            expected, got, problems = await RUNS[case.kind](harness, case)
        except Exception as error:
            expected, got, problems = "a finished case", "bench error", [f"{type(error).__name__}: {error}"]
            dut._log.error(traceback.format_exc())
        harness.queued = []
        lines.append({"name": case.name, "expected": expected, "got": got,
                      "passed": not problems, "problems": problems})
    cal_sim.write_json(os.environ["CAL_RESULTS"],
                       {"cases": lines, "unknown_outputs": sorted(harness.unknown)})


# ----------------------------------------------------------------------------
# Searches for another script
# ----------------------------------------------------------------------------

@cocotb.test()
async def cal_jobs(dut):
    with open(os.environ["CAL_JOBS"], "rb") as source:
        jobs = pickle.load(source)
    harness = Harness(dut)
    harness.drive(clk=0)
    start = cal_sim.COMMAND_EDGES
    limit = start + cal_sim.calibration_clocks() + SEARCH_MARGIN
    found = []
    for channel, current in jobs:
        await harness.restart()
        trace, _ = await harness.run(channel, current, limit, before=pulse(harness, "cal", 0), start=start)
        finished = [edge for edge, level in enumerate(trace.done) if level == 1]
        if not finished or trace.code[-1] is None or trace.ok[-1] is None:
            raise AssertionError(f"the search at {current:.3e} A did not finish with known outputs")
        found.append({"code": trace.code[-1], "done": True, "ok": bool(trace.ok[-1]), "clocks": finished[0] - start})
    with open(os.environ["CAL_RESULTS"], "w") as out:
        json.dump(found, out)
