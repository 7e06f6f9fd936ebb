# ============================================================================
# test_chain_post.py : the channel bench's reading of its own run
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "chain_post.py"

PERIOD, START, RESET, SETTLE, COUNT, VDD = 1.953125e-6, 12e-6, 24, 32, 256, 1.8
INPUTS = (-100e-9, 0.0, 100e-9)


def write_run(folder, ones_per_window, supply_ua=400.0, feedback=200e3, ripple_mv=(20.0, 20.0, 20.0)):
    steps = 8
    clocks = RESET + 3 * (SETTLE + COUNT)
    time = START - PERIOD + np.arange((clocks + 2) * steps) * PERIOD / steps
    phase = ((time - START) % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, VDD, 0.0)
    clock[time < START] = 0.0

    # bit n is read at the rising edge START + n * PERIOD
    index = np.floor((time - START) / PERIOD + 0.5).astype(int)
    bits = np.zeros(clocks + 2, dtype=int)
    for k, ones in enumerate(ones_per_window):
        first = RESET + k * (SETTLE + COUNT) + SETTLE
        bits[first:first + ones] = 1
    stream = np.where(bits[np.clip(index, 0, clocks + 1)] == 1, VDD, 0.0)
    supply = np.full_like(time, supply_ua * 1e-6)

    # VCM toggles by the window's ripple each half clock, and by 300 mV while
    # the loop is held in reset, which the windows must leave out
    window = np.clip((index - RESET) // (SETTLE + COUNT), 0, 2)
    swing = np.where(index < RESET + SETTLE // 2, 300.0, np.array(ripple_mv)[window]) * 1e-3
    vcm = VDD / 2 + np.where(phase < 0.5, swing / 2, -swing / 2)

    with open(folder / "chain.txt", "w") as out:
        out.write(" time clock stream isup vcm\n")
        for row in zip(time, clock, stream, supply, vcm):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "chain_setup.txt").write_text(
        f"clock_period {PERIOD}\nclock_start {START}\nreset_clocks {RESET}\nsettle_clocks {SETTLE}\n"
        f"count_clocks {COUNT}\nfeedback_ohm {feedback}\nvdd {VDD}\n"
        f"inputs {' '.join(str(i) for i in INPUTS)}\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if " = " in line}


def test_exact_densities_give_zero_error(tmp_path):
    write_run(tmp_path, [96, 128, 160])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["density_err"] == pytest.approx(0.0, abs=1e-4)
    assert found["density_err_own_rf"] == pytest.approx(0.0, abs=1e-4)
    assert found["rf_kohm"] == pytest.approx(200.0, abs=0.01)
    assert found["vcm_ripple_mv"] == pytest.approx(20.0, abs=0.01)
    assert found["power_mw"] == pytest.approx(0.72, rel=1e-3)


@pytest.mark.parametrize("ones", [[96, 128, 170], [86, 128, 160]])
def test_worst_window_sets_error(tmp_path, ones):
    write_run(tmp_path, ones)
    found = figures(run_post(tmp_path).stdout)
    assert found["density_err"] == pytest.approx(10 / 256, abs=1e-4)


# 212.5 kOhm moves each +-100 nA window by two counts in 256
def test_own_resistor_explains_gain_error(tmp_path):
    write_run(tmp_path, [94, 128, 162], feedback=212.5e3)
    found = figures(run_post(tmp_path).stdout)
    assert found["density_err"] == pytest.approx(2 / 256, abs=1e-4)
    assert found["density_err_own_rf"] == pytest.approx(0.0, abs=1e-4)
    assert found["rf_kohm"] == pytest.approx(212.5, abs=0.01)


def test_gain_error_against_the_resistor_is_not_explained(tmp_path):
    write_run(tmp_path, [98, 128, 158], feedback=212.5e3)
    found = figures(run_post(tmp_path).stdout)
    assert found["density_err"] == pytest.approx(2 / 256, abs=1e-4)
    assert found["density_err_own_rf"] == pytest.approx(4 / 256, abs=1e-4)


@pytest.mark.parametrize("ripple", [(30.0, 20.0, 50.0), (50.0, 20.0, 30.0)])
def test_worst_window_sets_vcm_ripple(tmp_path, ripple):
    write_run(tmp_path, [96, 128, 160], ripple_mv=ripple)
    found = figures(run_post(tmp_path).stdout)
    assert found["vcm_ripple_mv"] == pytest.approx(50.0, abs=0.01)


def test_implausible_replica_resistor_fails(tmp_path):
    write_run(tmp_path, [96, 128, 160], feedback=1.0)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "replica" in done.stderr


def test_missing_or_garbled_run_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr

    write_run(tmp_path, [96, 128, 160])
    (tmp_path / "chain_setup.txt").write_text("clock_period fast\n")
    done = run_post(tmp_path)
    assert done.returncode != 0 and "not numbers" in done.stderr
