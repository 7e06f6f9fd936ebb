# ============================================================================
# test_cal_sim.py : calibration bench checks, known answers
# ============================================================================

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from isasigma import cal_sim
from isasigma.model import Calibration, reference_calibration
from isasigma.tables import MeasurementError

STEP = cal_sim.step_clocks()
HOLD = cal_sim.RTL_SCHEDULE.hold
WAIT = cal_sim.RTL_SCHEDULE.wait


def window_count(stream, code, window):
    for _ in range(HOLD):
        stream.step(0.0, code, reset=True)
    for _ in range(WAIT):
        stream.step(0.0, code)
    return sum(stream.step(0.0, code) for _ in range(window))


def ideal_trace(expected, extra=3):
    """The outputs that a correct sequencer shows for a model search."""
    trace = cal_sim.Trace()
    for number, (code, _) in enumerate(expected.counts):
        window = cal_sim.RTL_SCHEDULE.final_window if number == len(expected.counts) - 1 else cal_sim.RTL_SCHEDULE.window
        for offset in range(HOLD + WAIT + window):
            trace.add({"code": code, "done": 0, "ok": 0, "hold": int(offset < HOLD)})
    for _ in range(extra):
        trace.add({"code": expected.code, "done": 1, "ok": int(expected.ok), "hold": 0})
    return trace


# ----------------------------------------------------------------------------
# Made-up streams
# ----------------------------------------------------------------------------

def test_ramp_counts_exactly_either_side_of_half():
    assert window_count(cal_sim.RampStream(20, 4), 20, 1024) == 516
    assert window_count(cal_sim.RampStream(20, 4), 21, 1024) == 508
    assert window_count(cal_sim.RampStream(20, 8), 21, 1024) == 504


def test_rate_stream_counts_its_ones_over_the_final_window():
    assert window_count(cal_sim.RateStream(2071), 5, 4096) == 2071
    assert window_count(cal_sim.RateStream(2024), 60, 4096) == 2024


def test_stuck_stream_holds_its_level():
    assert window_count(cal_sim.StuckStream(1), 63, 1024) == 1024
    assert window_count(cal_sim.StuckStream(0), 0, 1024) == 0


# ----------------------------------------------------------------------------
# What a case covers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [20, 21])
def test_tie_found_whether_the_last_trial_was_kept_or_not(code):
    expected = reference_calibration(cal_sim.RampStream(code, 4), 0.0)
    assert expected.code == code
    assert cal_sim.cover_problems("tie", expected) == []


def test_uneven_pair_is_no_tie():
    expected = Calibration(code=20, ok=True, clocks=0, counts=[
        (32, 400), (16, 600), (24, 480), (20, 520), (22, 500), (21, 509), (20, 516), (20, 2060)])
    assert cal_sim.cover_problems("tie", expected) != []
    assert cal_sim.cover_problems(None, expected) == []


def test_no_trial_kept_needs_code_0_counted():
    counted = Calibration(code=0, ok=False, clocks=0, counts=[
        (32, 361), (16, 424), (8, 457), (4, 475), (2, 484), (1, 489), (0, 493), (0, 1971)])
    kept = Calibration(code=1, ok=False, clocks=0, counts=[
        (32, 361), (16, 424), (8, 457), (4, 475), (2, 484), (1, 513), (2, 484), (1, 2050)])
    assert cal_sim.cover_problems("no_trial_kept", counted) == []
    assert cal_sim.cover_problems("no_trial_kept", kept) != []


def test_beyond_and_band_edges():
    high = reference_calibration(cal_sim.StuckStream(1), 0.0)
    low = reference_calibration(cal_sim.StuckStream(0), 0.0)
    assert cal_sim.cover_problems("beyond_high", high) == []
    assert cal_sim.cover_problems("beyond_low", high) != []
    assert cal_sim.cover_problems("beyond_low", low) == []
    assert cal_sim.cover_problems("beyond_high", low) != []
    assert cal_sim.cover_problems("band_edge", reference_calibration(cal_sim.RateStream(2072), 0.0)) == []
    assert cal_sim.cover_problems("band_edge", reference_calibration(cal_sim.RateStream(2060), 0.0)) != []


# ----------------------------------------------------------------------------
# Search traces
# ----------------------------------------------------------------------------

@pytest.fixture
def tied():
    return reference_calibration(cal_sim.RampStream(20, 4), 0.0)


def test_search_lengths_match_the_model(tied):
    assert STEP == 1096
    assert cal_sim.calibration_clocks() == tied.clocks == 11840
    assert reference_calibration(cal_sim.StuckStream(1), 0.0).clocks == 11840 - STEP


def test_ideal_trace_passes(tied):
    assert cal_sim.search_problems(tied, ideal_trace(tied)) == []
    assert cal_sim.applications(ideal_trace(tied))[:2] == [(0, 32), (STEP, 16)]


def test_wrong_final_code_fails(tied):
    trace = ideal_trace(tied)
    trace.code[-3:] = [tied.code + 1] * 3
    assert any("ended at code" in problem for problem in cal_sim.search_problems(tied, trace))


def test_swapped_ok_fails(tied):
    trace = ideal_trace(tied)
    trace.ok[-3:] = [1 - int(tied.ok)] * 3
    assert cal_sim.search_problems(tied, trace) != []


def test_done_one_clock_late_fails(tied):
    trace = ideal_trace(tied)
    trace.done[tied.clocks] = 0
    assert any("done rose" in problem for problem in cal_sim.search_problems(tied, trace))


def test_two_codes_swapped_fail(tied):
    trace = ideal_trace(tied)
    first, second = trace.code[STEP], trace.code[2 * STEP]
    trace.code[STEP:2 * STEP] = [second] * STEP
    trace.code[2 * STEP:3 * STEP] = [first] * STEP
    assert any("codes applied" in problem for problem in cal_sim.search_problems(tied, trace))


def test_unknown_output_fails(tied):
    trace = ideal_trace(tied)
    trace.hold[100] = None
    assert cal_sim.search_problems(tied, trace) == ["an output is unknown during the search"]


@pytest.mark.parametrize("high, problems", [(4, 1), (7, 1), (8, 0), (9, 1)])
def test_hold_of_other_length_fails(high, problems):
    trace = cal_sim.Trace()
    for edge in range(16):
        trace.add({"code": 32, "done": 0, "ok": 0, "hold": int(edge < high)})
    assert len(cal_sim.hold_problems(trace)) == problems


# ----------------------------------------------------------------------------
# Load, reset and release
# ----------------------------------------------------------------------------

def levels(codes, holds, done=0, ok=0):
    trace = cal_sim.Trace()
    for code, hold in zip(codes, holds):
        trace.add({"code": code, "done": done, "ok": ok, "hold": hold})
    return trace


def loaded(code=17, hold=8, done_from=72, ok=0, length=80):
    trace = levels([code] * length, [1] * hold + [0] * (length - hold), ok=ok)
    trace.done = [int(edge >= done_from) for edge in range(length)]
    return trace


def test_load_holds_eight_then_raises_done_after_the_wait():
    assert HOLD == 8 and WAIT == 64
    assert cal_sim.load_problems(loaded(), 17) == []
    assert cal_sim.load_problems(loaded(), 18) != []
    assert cal_sim.load_problems(loaded(hold=4), 17) != []
    assert cal_sim.load_problems(loaded(ok=1), 17) != []


@pytest.mark.parametrize("done_from", [0, 71, 73, 80])
def test_load_with_done_at_another_edge_fails(done_from):
    assert any("done" in problem for problem in cal_sim.load_problems(loaded(done_from=done_from), 17))


def test_load_trace_that_ends_before_done_fails():
    assert any("ends" in problem for problem in cal_sim.load_problems(loaded(length=72), 17))


def test_release_drops_hold_after_the_synchroniser_and_the_hold():
    assert cal_sim.release_problems(levels([32] * 16, [1] * 9 + [0] * 7)) == []
    assert cal_sim.release_problems(levels([32] * 16, [1] * 7 + [0] * 9)) != []
    assert cal_sim.release_problems(levels([32] * 16, [1] * 10 + [0] * 6)) != []
    assert cal_sim.release_problems(levels([32] * 16, [0] * 16)) != []
    assert cal_sim.release_problems(levels([31] * 16, [1] * 9 + [0] * 7)) != []


# ----------------------------------------------------------------------------
# Inputs near a clock edge
# ----------------------------------------------------------------------------

def test_allowed_starts_before_at_and_after_the_edge():
    assert cal_sim.allowed_starts(1, 2, -1.0) == [3]
    assert cal_sim.allowed_starts(1, 2, 0.0) == [3, 4]
    assert cal_sim.allowed_starts(1, 2, 1.0) == [4]
    assert cal_sim.allowed_starts(0, 4, -0.5) == [4]


def test_start_outside_the_allowed_edges_fails():
    assert cal_sim.start_problems(3, [3, 4], "cal") == []
    assert cal_sim.start_problems(4, [3, 4], "cal") == []
    assert cal_sim.start_problems(2, [3], "cal") != []
    assert cal_sim.start_problems(4, [3], "cal") != []
    assert cal_sim.start_problems(None, [3], "cal") == ["cal was never taken"]


def test_reset_values():
    assert cal_sim.reset_problems({"code": 32, "done": 0, "ok": 0, "hold": 1}) == []
    assert len(cal_sim.reset_problems({"code": 32, "done": 0, "ok": 0, "hold": 0})) == 1
    assert len(cal_sim.reset_problems({"code": None, "done": 0, "ok": None, "hold": 1})) == 2


# ----------------------------------------------------------------------------
# Case file and results file
# ----------------------------------------------------------------------------

def test_project_cases_read():
    cases = cal_sim.read_cases(ROOT / "tests" / "cases" / "cal_cases.toml")
    kinds = {case.kind for case in cases}
    assert kinds == set(cal_sim.CASE_KINDS)
    assert cases[0].kind == "reset"
    offsets = {case.kind: sorted(other.offset_ns for other in cases if other.kind == case.kind)
               for case in cases if case.kind in cal_sim.EDGE_KINDS}
    assert offsets == {kind: [-1.0, 0.0, 1.0] for kind in cal_sim.EDGE_KINDS}


def test_band_cases_sit_on_the_model_band():
    cases = {case.name: case for case in cal_sim.read_cases(ROOT / "tests" / "cases" / "cal_cases.toml")}
    finals = {name: window_count(cases[name].channel(), 0, 4096)
              for name in ("band_high_inside", "band_high_outside", "band_low_inside", "band_low_outside")}
    assert finals == {"band_high_inside": 2071, "band_high_outside": 2072,
                      "band_low_inside": 2025, "band_low_outside": 2024}


def test_band_ones_follow_the_schedule():
    from isasigma.model import Schedule
    assert cal_sim.band_ones(1, 0) == 2071
    assert cal_sim.band_ones(-1, 1) == 2024
    assert cal_sim.band_ones(1, 0, Schedule(ok_band=11)) == 2059
    with pytest.raises(MeasurementError, match="side"):
        cal_sim.band_ones(0, 0)


# ----------------------------------------------------------------------------
# Schedule of the RTL
# ----------------------------------------------------------------------------

def test_rtl_schedule_equals_the_model_schedule():
    from isasigma.model import Schedule
    assert cal_sim.rtl_schedule() == Schedule() == cal_sim.RTL_SCHEDULE
    assert cal_sim.rtl_schedule().ok_band == 23
    assert cal_sim.rtl_schedule().hold == 8


def test_rtl_schedule_reads_a_changed_band(tmp_path):
    text = cal_sim.RTL.read_text().replace("OK_BAND     = 13'd23;", "OK_BAND     = 13'd24;")
    path = tmp_path / "cal.sv"
    path.write_text(text)
    assert cal_sim.rtl_schedule(path).ok_band == 24


def test_rtl_without_a_schedule_parameter_fails(tmp_path):
    path = tmp_path / "cal.sv"
    path.write_text(cal_sim.RTL.read_text().replace("HOLD_LAST", "HOLD_END"))
    with pytest.raises(MeasurementError, match="HOLD_LAST"):
        cal_sim.rtl_schedule(path)
    with pytest.raises(MeasurementError, match="missing"):
        cal_sim.rtl_schedule(tmp_path / "none.sv")


@pytest.mark.parametrize("text, words", [
    ('[[case]]\nname = "a"\nkind = "sweep"\n', "kind"),
    ('[[case]]\nname = "a"\nkind = "search"\ncorner = "tt"\npedestal_na = 0\n', "garbled"),
    ('[[case]]\nname = "a"\nkind = "reset"\n[[case]]\nname = "a"\nkind = "reset"\n', "twice"),
    ('[[case]\nname = "a"\n', "not TOML"),
    ('[[case]]\nname = "a"\nkind = "search"\nstream = { kind = "ramp", code = 20 }\n', "garbled"),
    ('[[case]]\nname = "a"\nkind = "search"\nstream = { kind = "noise" }\n', "stream"),
    ('[[case]]\nname = "a"\nkind = "search"\nstream = { kind = "band", side = 2, beyond = 0 }\n', "side"),
    ('[[case]]\nname = "a"\nkind = "search"\nstream = { kind = "band", side = 1 }\n', "garbled"),
    ('[[case]]\nname = "a"\nkind = "cal_edge"\n', "offset_ns"),
    ('[[case]]\nname = "a"\nkind = "load_edge"\noffset_ns = 977.0\n', "outside"),
    ('[[case]]\nname = "a"\nkind = "cal_edge"\noffset_ns = "early"\n', "garbled"),
    ('[[case]]\nname = "a"\nkind = "release_cal"\nstream = { kind = "stuck", bit = 1 }\noffset_ns = 0\n', "event_clock"),
    ('seed = 1\n', "no cases"),
])
def test_bad_case_files_fail(tmp_path, text, words):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=words):
        cal_sim.read_cases(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        cal_sim.read_cases(tmp_path / "none.toml")


def results(tmp_path, cases, unknown=()):
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"cases": cases, "unknown_outputs": list(unknown)}))
    return path


LINE = {"name": "tt_0", "expected": "code 31", "got": "code 31", "passed": True, "problems": []}


def test_results_read_back(tmp_path):
    failed = dict(LINE, name="tie", passed=False)
    lines, unknown = cal_sim.read_case_results(results(tmp_path, [LINE, failed], ["hold", "code[0]"]), ["tie", "tt_0"])
    assert [line["passed"] for line in lines] == [True, False]
    assert unknown == ["code[0]", "hold"]


def test_missing_results_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        cal_sim.read_case_results(tmp_path / "results.json", ["tt_0"])


def test_results_without_a_case_fail(tmp_path):
    with pytest.raises(MeasurementError, match="exactly the cases"):
        cal_sim.read_case_results(results(tmp_path, [LINE]), ["tt_0", "tie"])


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.json"
    path.write_text('{"cases": [{"name": "tt_0"')
    with pytest.raises(MeasurementError, match="garbled"):
        cal_sim.read_case_results(path, ["tt_0"])
    with pytest.raises(MeasurementError, match="garbled"):
        cal_sim.read_case_results(results(tmp_path, [dict(LINE, passed="yes")]), ["tt_0"])
    with pytest.raises(MeasurementError, match="not outputs"):
        cal_sim.read_case_results(results(tmp_path, [LINE], ["code[6]"]), ["tt_0"])


def test_schedule_other_than_the_logic_fails(tmp_path):
    from isasigma.model import Schedule
    with pytest.raises(MeasurementError, match="schedule"):
        cal_sim.calibrate_many([], tmp_path, Schedule(wait=32))
