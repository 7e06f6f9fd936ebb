# ============================================================================
# test_codestep.py : recovery after a code step, known answers
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "codestep_post.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import codestep_post
from isasigma import measure
from isasigma.tables import MeasurementError

# ----------------------------------------------------------------------------
# Predicted density
# ----------------------------------------------------------------------------
# FS is 0.0889 VDD, 160 mV at 1.8 V.

def test_density_follows_the_tia_output_and_its_sign():
    assert codestep_post.predicted_density(0.0, 1.8) == pytest.approx(0.5)
    assert codestep_post.predicted_density(0.08, 1.8) == pytest.approx(0.75)
    assert codestep_post.predicted_density(-0.08, 1.8) == pytest.approx(0.25)


def test_density_scales_with_the_supply():
    assert codestep_post.predicted_density(0.072, 1.62) == pytest.approx(0.75)


# ----------------------------------------------------------------------------
# Recovery clocks
# ----------------------------------------------------------------------------

def pattern(density, clocks):
    """A stream at exactly density 1/4 or 1/2, one first."""
    unit = {0.25: [1, 0, 0, 0], 0.5: [1, 0]}[density]
    return np.tile(unit, clocks // len(unit) + 1)[:clocks]


def test_converting_stream_recovers_at_once():
    clocks, distance = codestep_post.recovery_clocks(pattern(0.25, 64), 0.25)
    assert clocks == 0
    assert distance == pytest.approx(0.75)


def test_overload_reads_its_length_and_twice_for_twice():
    # k ones ahead of the pattern: from clock j the count runs 0.75 (k - j)
    # plus up to 0.75 ahead, so the first j within 2 counts is k - 1
    short = np.concatenate((np.ones(10), pattern(0.25, 54)))
    long = np.concatenate((np.ones(20), pattern(0.25, 44)))
    assert codestep_post.recovery_clocks(short, 0.25)[0] == 9
    assert codestep_post.recovery_clocks(long, 0.25)[0] == 19


@pytest.mark.parametrize("stuck", [0, 1])
def test_excursion_counts_on_either_side(stuck):
    # six of a kind at density 1/2 put the count 3 off, either way
    bits = np.concatenate((np.full(6, stuck), np.tile([1 - stuck, stuck], 29)))
    assert codestep_post.recovery_clocks(bits, 0.5)[0] == 2


def test_tolerance_is_two_counts():
    bits = np.concatenate((np.ones(4), pattern(0.5, 60)))
    assert codestep_post.recovery_clocks(bits, 0.5)[0] == 1
    assert codestep_post.recovery_clocks(bits, 0.5, tolerance=2.5)[0] == 0


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_stream_reads_the_whole_window(stuck):
    bits = np.full(56, stuck)
    assert codestep_post.recovery_clocks(bits, 0.5)[0] == 56
    assert codestep_post.recovery_clocks(bits, 0.25)[0] == 56


def test_wrong_density_reads_the_whole_window():
    assert codestep_post.recovery_clocks(pattern(0.5, 56), 0.25)[0] == 56
    assert codestep_post.recovery_clocks(pattern(0.25, 56), 0.5)[0] == 56


def test_late_upset_leaving_too_few_clocks_reads_the_whole_window():
    bits = pattern(0.5, 56)
    bits[30:40] = 1
    assert codestep_post.recovery_clocks(bits, 0.5)[0] == 56
    bits = pattern(0.5, 56)
    bits[20:26] = 1
    assert codestep_post.recovery_clocks(bits, 0.5)[0] == 23


def test_recovery_rejects_bad_input():
    with pytest.raises(MeasurementError):
        codestep_post.recovery_clocks([], 0.5)
    with pytest.raises(MeasurementError, match="more than"):
        codestep_post.recovery_clocks(pattern(0.5, 24), 0.5)
    with pytest.raises(MeasurementError, match="0 or 1"):
        codestep_post.recovery_clocks(np.full(56, 0.5), 0.5)
    with pytest.raises(MeasurementError, match="outside"):
        codestep_post.recovery_clocks(pattern(0.5, 56), 1.2)


# ----------------------------------------------------------------------------
# Samples once a clock
# ----------------------------------------------------------------------------

PERIOD, START, VDD, STEPS = 2e-6, 10e-6, 1.8, 20


def clock_wave(clocks):
    time = START - PERIOD + np.arange((clocks + 1) * STEPS) * PERIOD / STEPS
    phase = ((time - START) % PERIOD) / PERIOD
    clock = np.where((phase < 0.5) & (time >= START), VDD, 0.0)
    return time, clock, np.floor((time - START) / PERIOD).astype(int)


def test_clock_samples_read_each_clock_at_the_phase():
    time, clock, index = clock_wave(30)
    ramp = (time - START) / PERIOD
    edges, samples = measure.clock_samples(time, clock, ramp, VDD / 2, 0.45)
    assert edges[0] == pytest.approx(START, abs=PERIOD / STEPS)
    assert samples[:29] == pytest.approx(np.arange(29) + 0.45, abs=0.06)


def test_clock_samples_reject_bad_input():
    time, clock, _ = clock_wave(30)
    with pytest.raises(MeasurementError):
        measure.clock_samples(time, clock, time[:-1], VDD / 2, 0.45)
    with pytest.raises(MeasurementError):
        measure.clock_samples(time, clock, time, VDD / 2, 1.5)
    with pytest.raises(MeasurementError):
        measure.clock_samples(time, np.zeros_like(time), time, VDD / 2, 0.45)


# ----------------------------------------------------------------------------
# The bench's reading of its own run
# ----------------------------------------------------------------------------
# Step 1 changes at clock 10 and is released at 18, at zero TIA output.
# Step 2 changes at 70, is released at 78 and settles at -80 mV (density
# 1/4). The decision made in clock j is read at edge j + 1.

CLOCKS = 140
SETUP = (f"clock_period {PERIOD}\nclock_start {START}\nvdd {VDD}\nsettled_clocks 16\n"
         "step 0 32 10 8 70 0\n"
         "step 0 63 70 8 139 -7.5e-08\n")


def write_run(folder, reset_clocks=8, burst=0, stuck=None, settled=-0.08, setup=SETUP):
    time, clock, index = clock_wave(CLOCKS)
    index = np.clip(index, 0, CLOCKS - 1)

    bits = pattern(0.5, CLOCKS)
    bits[79:140] = pattern(0.25, 61)
    bits[19:19 + burst] = 1
    if stuck is not None:
        bits[:] = stuck
    tia = np.where(np.arange(CLOCKS) < 70, 0.0, settled)
    tia[70:74] = -0.3
    reset = np.zeros(CLOCKS)
    reset[10:10 + reset_clocks] = 1
    reset[70:70 + reset_clocks] = 1
    out2 = 0.05 * np.cos(np.arange(CLOCKS))

    # the stream changes half a clock away from the rising edge that reads it
    late = np.clip(np.floor((time - START) / PERIOD + 0.5).astype(int), 0, CLOCKS - 1)
    columns = (time, clock, VDD * reset[index], VDD * bits[late], tia[index], out2[index])
    with open(folder / "codestep.txt", "w") as out:
        out.write(" time clock reset stream tia out2\n")
        for row in zip(*columns):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "codestep_setup.txt").write_text(setup)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name.strip(), []).append(float(value))
    return found


def test_post_reads_recovered_steps(tmp_path):
    write_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["recover_clocks"] == [0, 0]


def test_post_counts_from_the_first_decision_after_release(tmp_path):
    # ten ones from edge 19 at density 1/2 recover at clock 6; read from
    # edge 18 or 20 they would give 7 or 5
    write_run(tmp_path, burst=10)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["recover_clocks"] == [6, 0]


@pytest.mark.parametrize("stuck", [0, 1])
def test_post_reads_stuck_stream_above_the_limit(tmp_path, stuck):
    write_run(tmp_path, stuck=stuck)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["recover_clocks"] == [52, 61]


def test_post_judges_against_the_settled_tia_output(tmp_path):
    # at zero output the density-1/4 stream of step 2 is wrong
    write_run(tmp_path, settled=0.0)
    done = run_post(tmp_path)
    assert figures(done.stdout)["recover_clocks"] == [0, 61]


def test_post_fails_on_missing_garbled_or_inconsistent_run(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr

    write_run(tmp_path, reset_clocks=4)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "RST" in done.stderr

    write_run(tmp_path, settled=0.16)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "outside the range" in done.stderr

    write_run(tmp_path, setup=SETUP.replace("step 0 32 10 8 70 0", "step 0 32 ten 8 70 0"))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "not numbers" in done.stderr

    write_run(tmp_path, setup=SETUP.replace("step 0 32 10 8 70 0", "step 0 32 10 8 70"))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "five whole numbers" in done.stderr

    write_run(tmp_path, setup=SETUP.replace("settled_clocks 16\n", ""))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "lacks settled_clocks" in done.stderr

    write_run(tmp_path, setup=SETUP.replace("8 139", "8 150"))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "runs past" in done.stderr

    write_run(tmp_path)
    (tmp_path / "codestep.txt").write_text((tmp_path / "codestep.txt").read_text().replace(" tia ", " tiax "))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "no column tia" in done.stderr
