# ============================================================================
# test_sine_post.py : SNDR of the whole-channel sine record
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "sine_post.py"
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import sine_post
from isasigma import model
from isasigma.tables import MeasurementError

PERIOD, START, VDD = 1.953125e-6, 12e-6, 1.8
RESET, WAIT, BITS, CYCLES = 4, 8, 2048, 3
STEPS = 16


def waveforms(bits, late_at=None):
    """Clock, flip-flop output, BS and ph1e for bits read at edges 0, 1, 2 and on.

    BS changes 10 ns after ph1e falls, three quarters into the clock before
    its edge, and the flip-flop's output follows 1 ns after the edge.
    """
    clocks = len(bits) + 1
    time = START - PERIOD + np.arange((clocks + 1) * STEPS) * PERIOD / STEPS
    time = np.sort(np.concatenate((time, time + 3e-9, time + 13e-9)))
    phase = ((time - START) % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, VDD, 0.0)
    clock[time < START] = 0.0
    decide = np.where((phase >= 0.5) & (phase < 0.75), VDD, 0.0)

    edge = np.floor((time - START - 1e-9) / PERIOD).astype(int)
    padded = np.concatenate((bits, [0]))
    captured = np.where(padded[np.clip(edge, 0, len(bits))] == 1, VDD, 0.0)
    captured[edge < 0] = 0.0
    change = np.floor((time - START - 0.75 * PERIOD - 10e-9) / PERIOD).astype(int) + 1
    stream = np.where(padded[np.clip(change, 0, len(bits))] == 1, VDD, 0.0)
    if late_at is not None:
        stream[time >= late_at] = VDD - stream[time >= late_at]
    return time, clock, captured, stream, decide


def write_run(folder, bits, late_at=None, drop=None, missed=None):
    columns = dict(zip(("time", "clock", "captured", "stream", "decide"), waveforms(bits, late_at)))
    if missed is not None:
        flipped = np.array(bits)
        flipped[missed] = 1 - flipped[missed]
        columns["captured"] = waveforms(flipped)[2]
    with open(folder / "sine.txt", "w") as out:
        out.write(" " + " ".join(columns) + "\n")
        for row in zip(*columns.values()):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    setup = {"clock_period": PERIOD, "clock_start": START, "reset_clocks": RESET, "wait_clocks": WAIT,
             "bits": BITS, "cycles": CYCLES, "amplitude": 100e-9, "vdd": VDD}
    if drop:
        del setup[drop]
    (folder / "sine_setup.txt").write_text("".join(f"{key} {value}\n" for key, value in setup.items()))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if " = " in line}


def ideal_bits():
    setup = {"clock_period": PERIOD, "reset_clocks": RESET, "wait_clocks": WAIT, "bits": BITS,
             "cycles": CYCLES, "amplitude": 100e-9, "vdd": VDD}
    record = sine_post.ideal_loop_bits(setup, np.array([START + (RESET + WAIT + 1) * PERIOD]))
    return np.concatenate((np.zeros(RESET + WAIT + 1, dtype=int), record))


# ----------------------------------------------------------------------------
# Estimator
# ----------------------------------------------------------------------------

def test_record_sndr_of_a_sine_and_a_tone():
    # A tone of amplitude B at bin 6 leaves B^2 / 2 in noise bins 5 to 7, so
    # the mean of bins 5 to 8 times the band's 8 bins reads B^2. An offset
    # moves nothing.
    samples = np.arange(BITS)
    for tone in (0.005, 0.01):
        for offset in (0.0, 0.02):
            stream = (offset + 0.5 * np.sin(2 * np.pi * CYCLES * samples / BITS)
                      + tone * np.sin(2 * np.pi * 6 * samples / BITS))
            frequency, power = model.power_spectrum(stream)
            spectrum = model.band_sndr(frequency, power, CYCLES * frequency[1], guard=1, low_bin=2)
            assert spectrum.sndr_db == pytest.approx(10 * math.log10(0.125 / tone ** 2), abs=0.01)


def test_record_sndr_leaves_out_the_leakage_next_to_dc():
    # a slow drift that the record does not repeat shows in bin 1 only
    samples = np.arange(BITS)
    sine = 0.5 * np.sin(2 * np.pi * CYCLES * samples / BITS) + 0.001 * np.sin(2 * np.pi * 6 * samples / BITS)
    frequency, power = model.power_spectrum(sine)
    clean = model.band_sndr(frequency, power, CYCLES * frequency[1], guard=1, low_bin=2).sndr_db
    frequency, power = model.power_spectrum(sine + 0.002 * samples / BITS)
    drifting = model.band_sndr(frequency, power, CYCLES * frequency[1], guard=1, low_bin=2).sndr_db
    assert drifting == pytest.approx(clean, abs=0.5)
    with pytest.raises(MeasurementError, match="two bins of DC"):
        model.band_sndr(frequency, power, CYCLES * frequency[1], guard=1)


def test_record_sndr_of_the_ideal_loop_reads_minus_6_dbfs():
    bits = ideal_bits()[RESET + WAIT + 1:]
    spectrum = sine_post.record_sndr(bits, CYCLES)
    assert sine_post.signal_dbfs(spectrum.signal, VDD) == pytest.approx(-6.0, abs=0.2)
    assert 72 < spectrum.sndr_db < 90


def test_record_sndr_refuses_a_sine_outside_the_band():
    with pytest.raises(MeasurementError, match="outside the band"):
        sine_post.record_sndr(ideal_bits()[RESET + WAIT + 1:], 8)


# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------

def test_post_reads_the_record_of_the_flip_flop(tmp_path):
    bits = ideal_bits()
    write_run(tmp_path, bits)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = sine_post.record_sndr(bits[RESET + WAIT + 1:], CYCLES).sndr_db
    assert values["sndr_db"] == pytest.approx(expected, abs=0.01)
    assert values["late_decisions"] == 0
    assert values["flip_flop_misses"] == 0
    assert values["density"] == pytest.approx(bits[RESET + WAIT + 1:].mean(), abs=1e-4)


def test_post_reads_bs_and_counts_what_the_flip_flop_missed(tmp_path):
    bits = ideal_bits()
    write_run(tmp_path, bits, missed=[RESET + WAIT + 300, RESET + WAIT + 900])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["flip_flop_misses"] == 2
    assert values["sndr_db"] == pytest.approx(sine_post.record_sndr(bits[RESET + WAIT + 1:], CYCLES).sndr_db, abs=0.01)


def test_post_reads_an_idle_or_stuck_stream_far_below_the_row(tmp_path):
    bits = np.zeros(RESET + WAIT + 1 + BITS, dtype=int)
    bits[::2] = 1
    write_run(tmp_path, bits)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["sndr_db"] < 0

    write_run(tmp_path, np.zeros(RESET + WAIT + 1 + BITS, dtype=int))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no signal" in result.stderr


def test_post_refuses_a_late_decision(tmp_path):
    bits = ideal_bits()
    write_run(tmp_path, bits, late_at=START + (RESET + WAIT + 200.1) * PERIOD)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "long after its decision" in result.stderr


def test_post_refuses_a_missing_setup_value_or_run(tmp_path):
    write_run(tmp_path, ideal_bits(), drop="cycles")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "lacks cycles" in result.stderr
    (tmp_path / "sine.txt").unlink()
    write_run(tmp_path, ideal_bits())
    (tmp_path / "sine.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and "missing" in result.stderr
