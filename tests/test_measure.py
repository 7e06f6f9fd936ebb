# ============================================================================
# test_measure.py : known answers for the bench measurements
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from isasigma import measure
from isasigma.tables import MeasurementError, read_table

# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

def test_design_density_at_full_scale_fraction():
    assert measure.full_scale(1.8) == pytest.approx(0.160, rel=1e-3)
    assert measure.design_density(100e-9, 1.8) == pytest.approx(0.625, abs=1e-4)
    assert measure.design_density(-100e-9, 1.8) == pytest.approx(0.375, abs=1e-4)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def two_pole(frequency, dc_gain=1000.0, pole1=1e3, pole2=1e6):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(1, 9, 161)
    margin, crossover = measure.phase_margin(frequency, two_pole(frequency))

    # exact unity crossing of the same loop
    fine = np.logspace(5, 7, 200001)
    k = np.argmin(np.abs(np.abs(two_pole(fine)) - 1))
    exact = 180 + np.degrees(np.angle(two_pole(fine[k])))
    assert margin == pytest.approx(exact, abs=0.5)
    assert crossover == pytest.approx(fine[k], rel=0.02)
    assert 45 < margin < 60


def test_phase_margin_tracks_second_pole():
    frequency = np.logspace(1, 9, 161)
    near, _ = measure.phase_margin(frequency, two_pole(frequency, pole2=0.5e6))
    far, _ = measure.phase_margin(frequency, two_pole(frequency, pole2=2e6))
    assert near < far - 10


def test_phase_margin_rejects_positive_feedback():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(MeasurementError, match="not negative feedback"):
        measure.phase_margin(frequency, -two_pole(frequency))


def test_phase_margin_rejects_loop_without_crossing():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(MeasurementError, match="not above one"):
        measure.phase_margin(frequency, two_pole(frequency, dc_gain=0.5))
    with pytest.raises(MeasurementError, match="never falls below one"):
        measure.phase_margin(frequency[:20], two_pole(frequency[:20]))
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, two_pole(frequency)[:-1])


# ----------------------------------------------------------------------------
# Null and reach
# ----------------------------------------------------------------------------

def test_null_current_of_linear_transfer():
    current = np.arange(-250e-9, 250.1e-9, 5e-9)
    vdiff = np.clip(2 * 200e3 * (current - 47.3e-9), -0.4, 0.4)
    assert measure.null_current(current, vdiff) == pytest.approx(47.3e-9, abs=0.01e-9)


def test_null_current_needs_one_rising_crossing():
    current = np.linspace(-1e-7, 1e-7, 41)
    with pytest.raises(MeasurementError, match="0 times"):
        measure.null_current(current, -current)
    with pytest.raises(MeasurementError, match="times in the sweep, not once"):
        measure.null_current(current, np.cos(current * 1e8))
    with pytest.raises(MeasurementError, match="does not rise"):
        measure.null_current(current[::-1], current)


def test_reach_takes_smaller_end_in_both_orders():
    assert measure.reach(-100e-9, 80e-9) == pytest.approx(80e-9)
    assert measure.reach(-80e-9, 100e-9) == pytest.approx(80e-9)
    assert measure.reach(10e-9, 100e-9) == pytest.approx(-10e-9)


# ----------------------------------------------------------------------------
# Bitstream and power
# ----------------------------------------------------------------------------

def clocked_stream(pattern, period=1e-6, steps=40, vdd=1.8):
    time = np.arange(len(pattern) * steps) * period / steps
    clock = np.where((time % period) < period / 2, 0.0, vdd)
    # the stream changes just after each rising edge and holds the bit read there
    index = np.minimum(((time - period / 2) // period + 1).astype(int), len(pattern) - 1)
    stream = np.where(np.asarray(pattern)[np.maximum(index, 0)] == 1, vdd, 0.0)
    return time, clock, stream


def test_sample_bits_reads_each_rising_edge():
    pattern = [1, 0, 1, 1, 0, 0, 0, 1]
    time, clock, stream = clocked_stream(pattern)
    edges, bits = measure.sample_bits(time, clock, stream, 0.9)
    assert edges[0] == pytest.approx(0.5e-6, rel=0.05)
    assert len(edges) == len(pattern)
    density, count = measure.window_density(edges, bits, 0, 1)
    assert count == len(pattern)
    assert density == pytest.approx(np.mean(pattern))


def test_window_density_fails_on_empty_window():
    with pytest.raises(MeasurementError, match="no clock edge"):
        measure.window_density(np.array([1.0, 2.0]), np.array([1, 0]), 3.0, 4.0)


def test_worst_density_error_in_both_orders():
    assert measure.worst_density_error([0.60, 0.51], [0.625, 0.5]) == pytest.approx(0.025)
    assert measure.worst_density_error([0.51, 0.60], [0.5, 0.625]) == pytest.approx(0.025)
    with pytest.raises(MeasurementError):
        measure.worst_density_error([0.5], [])


def test_average_power_of_known_current():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 5e-6, 100e-6, 300e-6)
    assert measure.average_power(time, current, 1.8, [(1e-6, 4e-6)]) == pytest.approx(180e-6, rel=1e-3)
    both = measure.average_power(time, current, 1.8, [(1e-6, 4e-6), (6e-6, 9e-6)])
    assert both == pytest.approx(360e-6, rel=1e-3)
    with pytest.raises(MeasurementError, match="outside the run"):
        measure.average_power(time, current, 1.8, [(9e-6, 11e-6)])


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_read_table_columns(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency re_t im_t\n 1.0e+01 2.0e+00 -1.0e-01\n 1.0e+02 1.5e+00 -2.0e-01\n")
    table = read_table(path)
    assert list(table) == ["frequency", "re_t", "im_t"]
    assert table["im_t"][1] == pytest.approx(-0.2)


def test_read_table_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency re_t\n 1.0 2.0\n 1.0 two\n")
    with pytest.raises(MeasurementError, match="line 3"):
        read_table(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text(" 1.0 2.0\n 3.0 4.0\n")
    with pytest.raises(MeasurementError, match="no header"):
        read_table(headless)


def test_falling_edges_interpolate_and_ignore_rises():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([1.0, 0.0, 1.0, 1.0, 0.0])
    assert measure.falling_edges(time, signal, 0.5) == pytest.approx([0.5, 3.5])
    assert measure.falling_edges(time, 1 - signal, 0.5) == pytest.approx([1.5])
