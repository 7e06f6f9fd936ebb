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

# ----------------------------------------------------------------------------
# Clock, inputs and outputs
# ----------------------------------------------------------------------------

class Harness:
    """Drives the DUT one clock at a time; inputs change on the falling edge."""

    def __init__(self, dut):
        self.dut = dut
        self.watching = False
        self.unknown = set()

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
        await Timer(cal_sim.LOW_PS, unit="ps")
        self.dut.clk.value = 1
        await Timer(cal_sim.HIGH_PS, unit="ps")
        self.dut.clk.value = 0
        return self.read()

    async def restart(self):
        """A short reset, so that each case starts from the reset state."""
        self.drive(rst_n=0, cal=0, load=0, bs=0, code_in=0)
        for _ in range(2):
            await self.clock()
        self.drive(rst_n=1)
        for _ in range(IDLE_CLOCKS):
            await self.clock()

    async def run(self, channel, current, clocks, before=None, stop_on_done=True):
        """Clock the DUT and step the channel with its code and hold after each edge.

        before(edge) may change inputs ahead of that edge. Edge 0 is the first.
        """
        trace = cal_sim.Trace()
        for edge in range(clocks):
            if before is not None:
                before(edge)
            outputs = await self.clock()
            trace.add(outputs)
            if stop_on_done and outputs["done"] == 1:
                break
            if outputs["code"] is None or outputs["hold"] is None:
                break
            self.drive(bs=channel.step(current, outputs["code"], reset=bool(outputs["hold"])))
        return trace


def pulse(harness, name, edge_wanted, **extra):
    """A before() hook that raises an input for exactly one edge."""
    def before(edge):
        if edge == edge_wanted:
            harness.drive(**{name: 1}, **extra)
        elif edge == edge_wanted + 1:
            harness.drive(**{name: 0})
    return before


def chain(*hooks):
    def before(edge):
        for hook in hooks:
            hook(edge)
    return before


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
    return "code 32 done 0 ok 0, hold high under reset and until edge 4", got, problems


async def search_case(harness, case):
    await harness.restart()
    channel = case.channel()
    expected = reference_calibration(copy.deepcopy(channel), case.pedestal, cal_sim.RTL_SCHEDULE)
    trace = await harness.run(channel, case.pedestal, expected.clocks + SEARCH_MARGIN,
                              before=pulse(harness, "cal", 0))
    problems = cal_sim.cover_problems(case.covers, expected) + cal_sim.search_problems(expected, trace)
    return expected_line(expected), got_line(trace), problems


async def recal_case(harness, case):
    """cal rises again mid-search, and the search restarts from the first step."""
    await harness.restart()
    channel = case.channel()
    found = {}

    def snapshot(edge):
        if edge == case.event_clock:
            found["expected"] = reference_calibration(copy.deepcopy(channel), case.pedestal, cal_sim.RTL_SCHEDULE)

    clocks = case.event_clock + cal_sim.calibration_clocks() + SEARCH_MARGIN
    trace = await harness.run(channel, case.pedestal, clocks,
                              before=chain(pulse(harness, "cal", 0), snapshot, pulse(harness, "cal", case.event_clock)))
    expected = found["expected"]
    problems = cal_sim.search_problems(expected, trace.after(case.event_clock))
    if any(trace.done[:case.event_clock]):
        problems.append("done rose before the restart")
    return expected_line(expected), got_line(trace), problems


async def load_case(harness, case):
    """load writes code_in at any time and leaves done and ok clear."""
    await harness.restart()
    channel = case.channel()
    expected = reference_calibration(copy.deepcopy(channel), case.pedestal, cal_sim.RTL_SCHEDULE)
    clocks = case.event_clock + LOAD_CLOCKS
    trace = await harness.run(channel, case.pedestal, clocks, stop_on_done=False,
                              before=chain(pulse(harness, "cal", 0),
                                           pulse(harness, "load", case.event_clock, code_in=case.load_code)))
    problems = []
    if case.event_clock > expected.clocks:
        problems += cal_sim.search_problems(expected, trace.part(0, case.event_clock))
    problems += cal_sim.load_problems(trace.after(case.event_clock), case.load_code)
    return f"code {case.load_code} done 0 ok 0", got_line(trace), problems


async def reset_mid_case(harness, case):
    """rst_n falls between edges: hold must rise in the same time step."""
    await harness.restart()
    channel = case.channel()
    await harness.run(channel, case.pedestal, case.event_clock + 1, before=pulse(harness, "cal", 0))
    harness.drive(rst_n=0)
    await ReadOnly()
    problems = cal_sim.reset_problems(harness.read())
    problems = [f"at once: {problem}" for problem in problems]

    under = await harness.run(channel, case.pedestal, case.reset_clocks, stop_on_done=False)
    for edge in range(len(under)):
        problems += cal_sim.reset_problems({name: getattr(under, name)[edge] for name in ("code", "done", "ok", "hold")})
    harness.drive(rst_n=1)
    release = await harness.run(channel, case.pedestal, cal_sim.RTL_SCHEDULE.hold + IDLE_CLOCKS, stop_on_done=False)
    problems += cal_sim.release_problems(release)

    # search after the release
    expected = reference_calibration(copy.deepcopy(channel), case.pedestal, cal_sim.RTL_SCHEDULE)
    again = await harness.run(channel, case.pedestal, expected.clocks + SEARCH_MARGIN, before=pulse(harness, "cal", 0))
    problems += cal_sim.search_problems(expected, again)
    return "hold high at once, " + expected_line(expected), got_line(again), problems


def expected_line(expected):
    return cal_sim.describe(expected.code, 1, int(expected.ok))


def got_line(trace):
    if not len(trace):
        return "no clock ran"
    return cal_sim.describe(trace.code[-1], trace.done[-1], trace.ok[-1])


RUNS = {"reset": reset_case, "search": search_case, "recal": recal_case,
        "load": load_case, "reset_mid": reset_mid_case}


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
    limit = cal_sim.calibration_clocks() + SEARCH_MARGIN
    found = []
    for channel, current in jobs:
        await harness.restart()
        trace = await harness.run(channel, current, limit, before=pulse(harness, "cal", 0))
        finished = [edge for edge, level in enumerate(trace.done) if level == 1]
        if not finished or trace.code[-1] is None or trace.ok[-1] is None:
            raise AssertionError(f"the search at {current:.3e} A did not finish with known outputs")
        found.append({"code": trace.code[-1], "done": True, "ok": bool(trace.ok[-1]), "clocks": finished[0]})
    with open(os.environ["CAL_RESULTS"], "w") as out:
        json.dump(found, out)
