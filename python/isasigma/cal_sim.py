# ============================================================================
# cal_sim.py : calibration logic in Icarus against the model
# ============================================================================

import copy
import json
import pickle
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .model import Channel, Schedule, nominal_params
from .tables import MeasurementError

ROOT     = Path(__file__).resolve().parents[2]
RTL      = ROOT / "rtl" / "isasigma_cal.sv"
BENCHES  = ROOT / "benches"
TOPLEVEL = "isasigma_cal"
TESTS    = "cal_tb"

# The halves add up to the 1953.125 ns period of the 512 kHz clock.
HIGH_PS = 976562
LOW_PS  = 976563

CODE_BITS    = 6
CODE_RESET   = 32
RTL_SCHEDULE = Schedule()
OUTPUT_BITS  = tuple(f"code[{bit}]" for bit in range(CODE_BITS - 1, -1, -1)) + ("done", "ok", "hold")

# Edges from the first edge that sees an input change to the edge that acts on it
COMMAND_EDGES = 2
RELEASE_EDGES = 2

CASE_KINDS = ("reset", "search", "recal", "load", "reset_mid", "release_cal", "cal_edge", "load_edge")
EDGE_KINDS = ("release_cal", "cal_edge", "load_edge")
COVERS     = ("tie", "no_trial_kept", "beyond_low", "beyond_high", "band_edge")
STREAMS    = {"ramp": ("code", "distance"), "rate": ("ones",), "band": ("side", "beyond"), "stuck": ("bit",)}

# ----------------------------------------------------------------------------
# Made-up bitstreams
# ----------------------------------------------------------------------------

class AccumulatorStream:
    """A first-order stream with a whole number of ones every `period` clocks.

    An integer accumulator, cleared by reset, makes every run of `period`
    clocks hold exactly ones(code) ones.
    """

    period = 1024

    def __init__(self):
        self.total = 0
        self.clocks = 0

    def step(self, current, code, reset=False):
        self.clocks += 1
        if reset:
            self.total = 0
            return 0
        self.total += self.ones(code)
        if self.total >= self.period:
            self.total -= self.period
            return 1
        return 0


class RampStream(AccumulatorStream):
    """Ones in 1024 clocks falling 2 distance a code, 512 + distance at `code`.

    Code + 1 then gives 512 - distance, so the two tie at the seventh step.
    """

    def __init__(self, code, distance):
        super().__init__()
        self.code = code
        self.distance = distance

    def ones(self, code):
        ones = 512 + self.distance - 2 * self.distance * (code - self.code)
        return min(self.period, max(0, ones))


class RateStream(AccumulatorStream):
    """The same density at every code, given as ones in 4096 clocks."""

    period = 4096

    def __init__(self, ones):
        super().__init__()
        self.count = ones

    def ones(self, code):
        return self.count


def band_ones(side, beyond, schedule=RTL_SCHEDULE):
    """Ones in the final window at one edge of the ok band, or beyond it by some counts."""
    if side not in (-1, 1) or beyond < 0:
        raise MeasurementError(f"a band stream needs side -1 or 1 and beyond >= 0, not {side} and {beyond}")
    return schedule.final_window // 2 + side * (schedule.ok_band + beyond)


class StuckStream:
    """A stream held at one level, as from a railed modulator."""

    def __init__(self, bit):
        self.bit = bit
        self.clocks = 0

    def step(self, current, code, reset=False):
        self.clocks += 1
        return self.bit


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass
class Case:
    name: str
    kind: str
    corner: dict = None
    pedestal: float = 0.0
    stream: dict = None
    covers: str = None
    event_clock: int = 0
    load_code: int = 0
    reset_clocks: int = 0
    offset_ns: float = 0.0
    seed: int = 1

    def channel(self):
        if self.stream is not None:
            if self.stream["kind"] == "ramp":
                return RampStream(self.stream["code"], self.stream["distance"])
            if self.stream["kind"] == "rate":
                return RateStream(self.stream["ones"])
            if self.stream["kind"] == "band":
                return RateStream(band_ones(self.stream["side"], self.stream["beyond"]))
            return StuckStream(self.stream["bit"])
        params = nominal_params(vdd=self.corner["vdd"], temp=self.corner["temp"], rf=self.corner["rf"])
        return Channel(params, seed=self.seed)


def read_cases(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path} is not TOML: {error}") from None

    corners = table.get("corner", {})
    seed = table.get("seed", 1)
    cases = []
    for number, entry in enumerate(table.get("case", []), start=1):
        where = f"{path} case {number}"
        try:
            case = Case(name=entry["name"], kind=entry["kind"], seed=seed,
                        covers=entry.get("covers"),
                        event_clock=int(entry.get("event_clock", 0)),
                        load_code=int(entry.get("load_code", 0)),
                        reset_clocks=int(entry.get("reset_clocks", 0)),
                        offset_ns=float(entry.get("offset_ns", 0.0)))
            if case.kind not in CASE_KINDS:
                raise MeasurementError(f"{where} has kind {case.kind!r}, not one of {', '.join(CASE_KINDS)}")
            if case.covers is not None and case.covers not in COVERS:
                raise MeasurementError(f"{where} covers {case.covers!r}, not one of {', '.join(COVERS)}")
            if case.kind not in ("reset", "cal_edge", "load_edge"):
                if "stream" in entry:
                    case.stream = dict(entry["stream"])
                    if case.stream.get("kind") not in STREAMS:
                        raise MeasurementError(f"{where} has a stream that is not one of {', '.join(STREAMS)}")
                    for key in STREAMS[case.stream["kind"]]:
                        int(case.stream[key])
                    if case.stream["kind"] == "band":
                        band_ones(case.stream["side"], case.stream["beyond"])
                else:
                    case.corner = corners[entry["corner"]]
                    case.pedestal = float(entry["pedestal_na"]) * 1e-9
                if not 0 <= case.load_code < 2 ** CODE_BITS:
                    raise MeasurementError(f"{where} loads code {case.load_code}")
                if case.kind in ("recal", "load", "reset_mid", "release_cal") and case.event_clock <= 0:
                    raise MeasurementError(f"{where} needs an event_clock after the start")
            if case.kind in EDGE_KINDS and "offset_ns" not in entry:
                raise MeasurementError(f"{where} needs an offset_ns from the rising edge")
            if not -LOW_PS < case.offset_ns * 1e3 < HIGH_PS:
                raise MeasurementError(f"{where} has an offset of {case.offset_ns} ns, outside the clock period")
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"{where} is incomplete or garbled: {error!r}") from None
        cases.append(case)

    names = [case.name for case in cases]
    if not cases:
        raise MeasurementError(f"{path} holds no cases")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path} names a case twice")
    return cases


# ----------------------------------------------------------------------------
# Traces and their checks
# ----------------------------------------------------------------------------

@dataclass
class Trace:
    """Outputs after each rising edge, the first being the edge that starts."""
    code: list = field(default_factory=list)
    done: list = field(default_factory=list)
    ok: list = field(default_factory=list)
    hold: list = field(default_factory=list)

    def add(self, outputs):
        for name in ("code", "done", "ok", "hold"):
            getattr(self, name).append(outputs[name])

    def part(self, start, end=None):
        return Trace(self.code[start:end], self.done[start:end], self.ok[start:end], self.hold[start:end])

    def after(self, start):
        return self.part(start)

    def __len__(self):
        return len(self.code)


def applications(trace):
    """Edges at which a code is applied: hold rises or the code changes."""
    found = []
    for edge in range(len(trace)):
        rising = trace.hold[edge] == 1 and (edge == 0 or trace.hold[edge - 1] != 1)
        changed = edge > 0 and trace.code[edge] != trace.code[edge - 1]
        if rising or changed:
            found.append((edge, trace.code[edge]))
    return found


def hold_problems(trace, schedule=RTL_SCHEDULE):
    """Every applied code holds for exactly the reset clocks, then releases."""
    problems = []
    for edge, code in applications(trace):
        span = trace.hold[edge:edge + schedule.hold + 1]
        if len(span) <= schedule.hold:
            continue
        if span != [1] * schedule.hold + [0]:
            problems.append(f"hold after code {code} at edge {edge} reads {span}, not {schedule.hold} high then low")
    return problems


def rtl_schedule(path=RTL):
    """The schedule that the RTL's localparams give, for a check against the model's."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {name: int(value) for name, value in
             re.findall(r"localparam\s+logic\s*\[[^\]]*\]\s*(\w+)\s*=\s*\d+'d(\d+)\s*;", path.read_text())}
    names = ("HOLD_LAST", "WAIT_LAST", "STEP_LAST", "FINAL_LAST", "STEP_MID", "FINAL_MID", "OK_BAND")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path} has no decimal localparam {', '.join(missing)}")
    schedule = Schedule(hold=found["HOLD_LAST"] + 1, wait=found["WAIT_LAST"] + 1, window=found["STEP_LAST"] + 1,
                        final_window=found["FINAL_LAST"] + 1, ok_band=found["OK_BAND"])
    if 2 * found["STEP_MID"] != schedule.window or 2 * found["FINAL_MID"] != schedule.final_window:
        raise MeasurementError(f"{path} does not compare the counts against half of each window")
    return schedule


def step_clocks(schedule=RTL_SCHEDULE):
    return schedule.hold + schedule.wait + schedule.window


def calibration_clocks(schedule=RTL_SCHEDULE):
    """Clocks of the longest search: seven steps and the final count."""
    return 7 * step_clocks(schedule) + schedule.hold + schedule.wait + schedule.final_window


def search_problems(expected, trace, schedule=RTL_SCHEDULE):
    """Differences between a search in the trace and the model's own search."""
    problems = []
    if None in trace.code or None in trace.hold or None in trace.done or None in trace.ok:
        problems.append("an output is unknown during the search")
        return problems

    applied = applications(trace)
    codes = [code for _, code in applied]
    wanted = [code for code, _ in expected.counts]
    if codes != wanted:
        problems.append(f"codes applied {codes}, model {wanted}")
    starts = [edge for edge, _ in applied]
    if starts != [step * step_clocks(schedule) for step in range(len(starts))]:
        problems.append(f"codes applied at edges {starts}, not every {step_clocks(schedule)} clocks")
    problems += hold_problems(trace, schedule)

    finished = [edge for edge in range(len(trace)) if trace.done[edge] == 1]
    if not finished:
        problems.append(f"done never rose in {len(trace)} clocks")
        return problems
    if finished[0] != expected.clocks:
        problems.append(f"done rose {finished[0]} clocks after the start, model {expected.clocks}")
    if trace.code[finished[0]] != expected.code or trace.ok[finished[0]] != int(expected.ok):
        problems.append(f"ended at code {trace.code[finished[0]]} ok {trace.ok[finished[0]]}")
    return problems


def load_problems(trace, load_code, schedule=RTL_SCHEDULE):
    """From the edge that acts on load: its code, its hold, and done after the wait."""
    problems = []
    if None in trace.code or None in trace.hold or None in trace.done or None in trace.ok:
        return ["an output is unknown after the load"]
    if set(trace.code) != {load_code}:
        problems.append(f"code after the load reads {sorted(set(trace.code))}, not {load_code}")
    if any(trace.ok):
        problems.append("ok is set after the load")
    wanted = [1] * schedule.hold + [0] * (len(trace) - schedule.hold)
    if trace.hold != wanted:
        problems.append(f"hold after the load is high at edges {[edge for edge, level in enumerate(trace.hold) if level]}")
    settled = schedule.hold + schedule.wait
    if len(trace) <= settled:
        problems.append(f"the trace ends {len(trace)} edges after the load, before done can rise")
    elif trace.done != [0] * settled + [1] * (len(trace) - settled):
        high = [edge for edge, level in enumerate(trace.done) if level]
        problems.append(f"done after the load is high from edge {high[0] if high else None}, not {settled}")
    return problems


def release_problems(trace, schedule=RTL_SCHEDULE):
    """After reset, code 32 with done and ok clear, hold falling after the synchroniser and the hold."""
    problems = []
    if None in trace.code or None in trace.hold or None in trace.done or None in trace.ok:
        problems.append("an output is unknown after the release")
        return problems
    high = RELEASE_EDGES + schedule.hold - 1
    wanted = [1] * high + [0] * (len(trace) - high)
    if trace.hold != wanted:
        problems.append(f"hold after the release is high at edges {[edge + 1 for edge, level in enumerate(trace.hold) if level]}")
    if set(trace.code) != {CODE_RESET} or any(trace.done) or any(trace.ok):
        problems.append("code, done or ok left the reset values after the release")
    return problems


def reset_problems(outputs):
    """Outputs under reset: hold high, code 32, done and ok clear."""
    wanted = {"code": CODE_RESET, "done": 0, "ok": 0, "hold": 1}
    return [f"{name} reads {outputs[name]} under reset, not {value}"
            for name, value in wanted.items() if outputs[name] != value]


def cover_problems(covers, expected, window=RTL_SCHEDULE.window):
    """Whether the model's own search shows what the case claims to cover."""
    if covers is None:
        return []
    half = window // 2
    trials = expected.counts[:6]
    if covers == "tie":
        if len(expected.counts) < 8:
            return ["the search skipped the seventh step, so nothing ties"]
        pair = sorted(expected.counts[5:7])
        if abs(pair[0][1] - half) != abs(pair[1][1] - half) or expected.code != pair[0][0]:
            return [f"the seventh step does not tie at the lower code: {pair}"]
    elif covers == "no_trial_kept":
        if any(count > half for _, count in trials) or len(expected.counts) < 8 or expected.counts[6][0] != 0:
            return ["the model's search kept a trial or never counted code 0"]
    elif covers == "beyond_low":
        if expected.code != 0 or expected.ok:
            return [f"the model ends at code {expected.code} ok {expected.ok}, not at code 0 with ok clear"]
    elif covers == "band_edge":
        offset = abs(expected.counts[-1][1] - RTL_SCHEDULE.final_window // 2)
        if offset not in (RTL_SCHEDULE.ok_band, RTL_SCHEDULE.ok_band + 1):
            return [f"the final count {expected.counts[-1][1]} is not at an edge of the ok band"]
    elif covers == "beyond_high":
        if expected.code != 2 ** CODE_BITS - 1 or expected.ok:
            return [f"the model ends at code {expected.code} ok {expected.ok}, not at code 63 with ok clear"]
    return []


def allowed_starts(edge, latency, offset_ns):
    """Edges that may act on an input changed offset_ns from rising edge `edge`.

    A change before the edge is taken by it, one after it by the next, and
    one at the same instant by either.
    """
    first = edge + latency
    if offset_ns < 0:
        return [first]
    if offset_ns > 0:
        return [first + 1]
    return [first, first + 1]


def start_problems(found, allowed, what):
    if found is None:
        return [f"{what} was never taken"]
    if found not in allowed:
        return [f"{what} was taken at edge {found}, not at {' or '.join(map(str, allowed))}"]
    return []


def describe(code, done, ok):
    return f"code {code} done {done} ok {ok}"


# ----------------------------------------------------------------------------
# Results of a run
# ----------------------------------------------------------------------------

def write_json(path, data):
    Path(path).write_text(json.dumps(data, indent=1))


def read_case_results(path, names):
    """Case lines and unknown outputs that the simulation wrote, every case present."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing, so the bench did not finish")
    try:
        data = json.loads(path.read_text())
        lines = data["cases"]
        unknown = data["unknown_outputs"]
        found = [line["name"] for line in lines]
        for line in lines:
            if not isinstance(line["passed"], bool):
                raise TypeError("passed is not true or false")
            str(line["expected"]), str(line["got"])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path} is garbled: {error!r}") from None
    if sorted(found) != sorted(names):
        missing = sorted(set(names) - set(found))
        raise MeasurementError(f"{path} does not hold exactly the cases of the bench (missing {missing})")
    if not isinstance(unknown, list) or any(name not in OUTPUT_BITS for name in unknown):
        raise MeasurementError(f"{path} lists unknown outputs that are not outputs: {unknown!r}")
    return lines, sorted(set(unknown))


# ----------------------------------------------------------------------------
# Simulator
# ----------------------------------------------------------------------------

def simulate(testcase, folder, environment):
    """Build the RTL with Icarus and run one cocotb test of cal_tb in folder."""
    try:
        from cocotb_tools.runner import get_runner
        from cocotb_tools.check_results import get_results
    except ImportError as error:
        raise MeasurementError(f"cocotb is not installed: {error}") from None

    folder = Path(folder).resolve()
    build = folder / "sim_build"
    results = folder / f"{testcase}.xml"
    results.unlink(missing_ok=True)
    for path in (BENCHES, ROOT / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    try:
        runner = get_runner("icarus")
        runner.build(sources=[RTL], hdl_toplevel=TOPLEVEL, build_dir=build, timescale=("1ps", "1ps"),
                     always=True, log_file=folder / "build.log")
        runner.test(hdl_toplevel=TOPLEVEL, test_module=TESTS, testcase=testcase, build_dir=build,
                    test_dir=folder, results_xml=str(results), extra_env=environment, seed=1,
                    log_file=folder / f"{testcase}.log")
    except (RuntimeError, SystemExit) as error:
        raise MeasurementError(f"Icarus or cocotb failed on {testcase} ({error}), see {folder}") from None
    try:
        tests, failed = get_results(results)
    except RuntimeError:
        raise MeasurementError(f"cocotb wrote no results for {testcase}, see {folder / (testcase + '.log')}") from None
    if tests != 1 or failed:
        raise MeasurementError(f"cocotb test {testcase} did not pass, see {folder / (testcase + '.log')}")


@dataclass
class LogicResult:
    code: int
    done: bool
    ok: bool
    clocks: int


def calibrate_many(jobs, folder, schedule=RTL_SCHEDULE):
    """Run the logic's search on each (channel, current) pair in one simulation.

    Each channel is stepped from the edge that sees cal rise, with the code
    and hold after each edge. The channels given are left untouched.
    """
    if schedule != RTL_SCHEDULE:
        raise MeasurementError(f"the logic has the schedule {RTL_SCHEDULE}, not {schedule}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    jobs_path, results_path = folder / "cal_jobs.pkl", folder / "cal_jobs.json"
    results_path.unlink(missing_ok=True)
    with open(jobs_path, "wb") as out:
        pickle.dump([(copy.deepcopy(channel), float(current)) for channel, current in jobs], out)

    simulate("cal_jobs", folder, {"CAL_JOBS": str(jobs_path), "CAL_RESULTS": str(results_path)})
    if not results_path.is_file():
        raise MeasurementError(f"{results_path} is missing")
    try:
        found = [LogicResult(**entry) for entry in json.loads(results_path.read_text())]
    except (json.JSONDecodeError, TypeError) as error:
        raise MeasurementError(f"{results_path} is garbled: {error!r}") from None
    if len(found) != len(jobs):
        raise MeasurementError(f"{results_path} holds {len(found)} results for {len(jobs)} jobs")
    return found
