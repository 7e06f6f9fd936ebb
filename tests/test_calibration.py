# ============================================================================
# test_calibration.py : the model's own calibration search
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from isasigma.model import Channel, Schedule, nominal_params, reference_calibration


class DensityStream:
    """A first-order stream whose density is a function of the code alone.

    An integer accumulator makes any 1024 clocks in a row hold exactly
    ones(code) ones.
    """

    def __init__(self, ones):
        self.ones = ones
        self.total = 0
        self.clocks = 0

    def step(self, current, code, reset=False):
        assert 0 <= code <= 63
        self.clocks += 1
        if reset:
            self.total = 0
            return 0
        self.total += self.ones(code)
        if self.total >= 1024:
            self.total -= 1024
            return 1
        return 0


def linear(pedestal_mv, step_mv=1.4):
    """Ones in 1024 clocks for a DAC of equal steps."""
    def ones(code):
        density = 0.5 + (pedestal_mv - (code - 31.5) * step_mv) / 320.0
        return round(1024 * min(1.0, max(0.0, density)))
    return ones


@pytest.mark.parametrize("pedestal_mv", [-40.0, -12.3, 0.3, 7.7, 40.0])
def test_search_lands_on_nearest_code(pedestal_mv):
    ones = linear(pedestal_mv)
    best = min(range(64), key=lambda code: abs(ones(code) - 512))
    result = reference_calibration(DensityStream(ones), 0.0)
    assert result.code == best
    assert result.ok


def test_tie_keeps_lower_code():
    ones = lambda code: 516 - 8 * (code - 20)
    result = reference_calibration(DensityStream(ones), 0.0)
    assert result.counts[-2] in ((20, 516), (21, 508))
    assert result.code == 20


def test_no_trial_kept_counts_code_zero():
    result = reference_calibration(DensityStream(linear(-45.0)), 0.0)
    assert [code for code, _ in result.counts] == [32, 16, 8, 4, 2, 1, 0, 0]
    assert result.code == 0


@pytest.mark.parametrize("level, code", [(1.0, 63), (0.0, 0)])
def test_stuck_stream_ends_at_end_code_with_ok_cleared(level, code):
    result = reference_calibration(DensityStream(lambda _: round(1024 * level)), 0.0)
    assert result.code == code
    assert not result.ok


def test_seventh_step_skipped_at_code_63():
    result = reference_calibration(DensityStream(lambda _: 1024), 0.0)
    schedule = Schedule()
    step = schedule.hold + schedule.wait + schedule.window
    assert result.clocks == 6 * step + schedule.hold + schedule.wait + schedule.final_window


def test_model_pedestal_beyond_span_clears_ok():
    params = nominal_params(1.8, 27.0, 200e3)
    span = params.dac[-1] / (2 * params.rf)
    inside = reference_calibration(Channel(params), 0.9 * span)
    beyond = reference_calibration(Channel(params), span + 12e-9)
    assert inside.ok and inside.code > 55
    assert beyond.code == 63 and not beyond.ok


def test_every_code_is_held_in_reset_for_eight_clocks_then_waits():
    steps = []

    class Recorder(DensityStream):
        def step(self, current, code, reset=False):
            steps.append((code, reset))
            return super().step(current, code, reset)

    result = reference_calibration(Recorder(linear(7.7)), 0.0)
    assert Schedule().hold == 8
    assert steps[:9] == [(32, True)] * 8 + [(32, False)]
    starts = [index for index, (_, reset) in enumerate(steps) if reset and (index == 0 or not steps[index - 1][1])]
    assert starts == [number * 1096 for number in range(8)]
    assert result.clocks == len(steps) == 11840
