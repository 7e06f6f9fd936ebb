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
sys.path.insert(0, str(ROOT / "python"))

from isasigma import measure
from isasigma.tables import MeasurementError

# ----------------------------------------------------------------------------
# Recovery clocks
# ----------------------------------------------------------------------------
# The steady samples span -50 to +50 mV, so with the 10 % margin the range
# runs from -60 to +60 mV.

STEADY = np.tile([0.05, -0.05, 0.02, -0.03], 6)


def converting(clocks):
    return np.tile([0.03, -0.04], clocks // 2 + 1)[:clocks]


def test_signal_recovers_at_known_clock():
    samples = converting(40)
    samples[:4] = 0.0
    samples[4:9] = 0.3
    assert measure.recovery_clocks(samples, STEADY, released=4) == 9


def test_twice_the_excursion_reads_twice_the_clocks():
    short, long = converting(60), converting(60)
    short[:12] = 0.3
    long[:24] = 0.3
    assert measure.recovery_clocks(short, STEADY) == 12
    assert measure.recovery_clocks(long, STEADY) == 24


@pytest.mark.parametrize("late", [0.07, -0.07])
def test_last_excursion_counts_on_either_side(late):
    samples = converting(40)
    samples[7] = -late
    samples[12] = late
    assert measure.recovery_clocks(samples, STEADY) == 13
    samples[12] = 0.0
    assert measure.recovery_clocks(samples, STEADY) == 8


def test_margin_is_a_tenth_of_the_span():
    samples = converting(40)
    samples[10] = 0.062
    samples[20] = 0.058
    samples[25] = -0.058
    assert measure.recovery_clocks(samples, STEADY) == 11


def test_range_is_not_symmetric_about_zero():
    steady = np.tile([0.01, 0.09], 10)
    samples = np.tile([0.02, 0.08], 20)
    samples[10] = -0.05
    assert measure.recovery_clocks(samples, steady) == 11
    assert measure.recovery_clocks(-samples, -steady) == 11


def test_reset_clocks_never_count_as_recovered():
    samples = converting(40)
    assert measure.recovery_clocks(samples, STEADY) == 0
    assert measure.recovery_clocks(samples, STEADY, released=5) == 5


def test_unrecovered_flat_missing_or_garbled_input_fails():
    samples = converting(40)
    samples[-1] = 0.5
    with pytest.raises(MeasurementError, match="still outside"):
        measure.recovery_clocks(samples, STEADY)
    with pytest.raises(MeasurementError, match="not converting"):
        measure.recovery_clocks(converting(40), np.full(10, 0.01))
    with pytest.raises(MeasurementError):
        measure.recovery_clocks([], STEADY)
    with pytest.raises(MeasurementError):
        measure.recovery_clocks(converting(40), [0.01])
    with pytest.raises(MeasurementError, match="not all finite"):
        measure.recovery_clocks(np.append(converting(40), np.nan), STEADY)
    with pytest.raises(MeasurementError, match="outside"):
        measure.recovery_clocks(converting(40), STEADY, released=40)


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

def write_run(folder, reset_clocks=4, steady_stream=True):
    clocks = 120
    time, clock, index = clock_wave(clocks)
    index = np.clip(index, 0, clocks - 1)

    out2 = converting(clocks)
    reset = np.zeros(clocks)
    # step at clock 10 with reset, out until clock 22
    reset[10:10 + reset_clocks] = 1
    out2[10:14] = 0.0
    out2[14:22] = 0.3
    # step at clock 60 without reset, out until clock 100
    out2[60:100] = -0.3
    bits = np.tile([1, 0], clocks // 2) if steady_stream else np.ones(clocks)

    # the stream changes half a clock away from the rising edge that reads it
    late = np.clip(np.floor((time - START) / PERIOD + 0.5).astype(int), 0, clocks - 1)
    columns = (time, clock, VDD * reset[index], VDD * bits[late], out2[index])
    with open(folder / "codestep.txt", "w") as out:
        out.write(" time clock reset stream out2\n")
        for row in zip(*columns):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "codestep_setup.txt").write_text(
        f"clock_period {PERIOD}\nclock_start {START}\nvdd {VDD}\n"
        "step 0 32 10 4 50\n"
        "step 0 32 60 0 110\n"
        "steady 32 30 50\n")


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


def test_post_prints_both_recoveries(tmp_path):
    write_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["recover_clocks"] == [12]
    assert found["recover_clocks_no_reset"] == [40]


def test_post_joins_steady_windows_at_the_same_code(tmp_path):
    write_run(tmp_path)
    # A later window idling up to +65 mV widens the range to +75.5 mV, so the
    # sample of +70 mV at clock 105 is inside. A window at code 31 reaching
    # +200 mV takes no part.
    with open(tmp_path / "codestep.txt") as table:
        lines = table.readlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        clock = int((float(row[0]) - START) // PERIOD)
        if clock == 105 or clock == 112:
            row[4] = f"{0.07 if clock == 105 else 0.065:.9e}"
        if clock == 116:
            row[4] = f"{0.2:.9e}"
    with open(tmp_path / "codestep.txt", "w") as table:
        table.write(lines[0] + "".join(" ".join(row) + "\n" for row in rows))
    setup = (tmp_path / "codestep_setup.txt").read_text()

    (tmp_path / "codestep_setup.txt").write_text(setup + "steady 31 114 118\n")
    found = figures(run_post(tmp_path).stdout)
    assert found["recover_clocks_no_reset"] == [46]

    (tmp_path / "codestep_setup.txt").write_text(setup + "steady 32 108 114\n")
    found = figures(run_post(tmp_path).stdout)
    assert found["recover_clocks_no_reset"] == [40]


def test_post_fails_on_missing_garbled_or_inconsistent_run(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr

    write_run(tmp_path, reset_clocks=2)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "RST" in done.stderr

    write_run(tmp_path, steady_stream=False)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "not converting" in done.stderr

    write_run(tmp_path)
    (tmp_path / "codestep_setup.txt").write_text(f"clock_period {PERIOD}\nclock_start {START}\nvdd {VDD}\nstep 0 32 ten\n")
    done = run_post(tmp_path)
    assert done.returncode != 0 and "not numbers" in done.stderr

    (tmp_path / "codestep_setup.txt").write_text(f"clock_period {PERIOD}\nclock_start {START}\nvdd {VDD}\nstep 0 31 10 4 50\nsteady 32 30 50\n")
    done = run_post(tmp_path)
    assert done.returncode != 0 and "no steady window at code 31" in done.stderr
