# ============================================================================
# test_startup.py : start-up ratios and their worst case, known answers
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "startup_post.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import startup_post
from isasigma.tables import MeasurementError

# ----------------------------------------------------------------------------
# Ratios and the worst case
# ----------------------------------------------------------------------------

def test_ratio_is_current_over_reference():
    assert startup_post.ratio(2.5e-6, 5e-6) == pytest.approx(0.5)
    assert startup_post.ratio(10e-6, 5e-6) == pytest.approx(2.0)


def test_reference_below_floor_reads_zero():
    assert startup_post.ratio(4e-12, 5e-12) == 0.0
    assert startup_post.ratio(5e-6, 0.09e-6) == 0.0
    assert startup_post.ratio(5e-6, -1e-9) == 0.0


@pytest.mark.parametrize("low, high", [(0.93, 1.06), (0.9, 1.02)])
def test_worst_is_farthest_from_one_in_either_order(low, high):
    ratios = {"a": 1.0, "b": low, "c": high}
    expected = "b" if abs(low - 1) > abs(high - 1) else "c"
    assert startup_post.worst_case(ratios) == expected
    assert startup_post.worst_case(dict(reversed(list(ratios.items())))) == expected


def test_dead_case_beats_a_high_one():
    assert startup_post.worst_case({"fast": 1.9, "dip": 0.0}) == "dip"
    assert startup_post.worst_case({"dip": 0.0, "fast": 2.1}) == "fast"


def test_empty_or_not_finite_ratios_fail():
    with pytest.raises(MeasurementError):
        startup_post.worst_case({})
    with pytest.raises(MeasurementError, match="finite"):
        startup_post.worst_case({"fast": 1.0, "slow": float("nan")})


# ----------------------------------------------------------------------------
# The bench's reading of its own run
# ----------------------------------------------------------------------------
# Times in us. The forced copy carries 5 uA throughout. Each other copy is
# off until its start and then carries 5 uA, unless a test says otherwise.

SETUP = """start fast_ramp fast 51e-6
start slow_ramp slow 150e-6
start long_ramp long 1050e-6
start dip_first_start dip 60e-6
start partial_first_start partial 60e-6
dip full_dip dip 199e-6 290e-6
dip partial_dip partial 199e-6 272e-6
"""

COLUMNS = ["fast", "slow", "long", "dip", "partial", "forced", "ota1", "ota2", "supply", "vcm"]
STARTS = {"fast": 2, "slow": 101, "long": 1001, "dip": 11, "partial": 11}


def healthy(column, t):
    if column in STARTS:
        return 5e-6 if t >= STARTS[column] else 1e-12
    return {"forced": 5e-6, "ota1": 24e-6, "ota2": 5e-6, "supply": 48e-6, "vcm": 0.9}[column]


def write_run(folder, current=healthy, setup=SETUP):
    with open(folder / "startup.txt", "w") as out:
        out.write(" time " + " ".join(COLUMNS) + "\n")
        for t in range(0, 1061):
            out.write(f"{t * 1e-6:.9e} " + " ".join(f"{current(name, t):.9e}" for name in COLUMNS) + "\n")
    (folder / "startup_setup.txt").write_text(setup)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def test_healthy_block_reads_one_everywhere(tmp_path):
    write_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["ratio"] == pytest.approx(1.0)
    assert found["fast_ramp"] == pytest.approx(1.0)
    assert found["ib_ua"] == pytest.approx(5.0)
    assert found["iota1_ua"] == pytest.approx(24.0)


def test_never_started_copy_reads_zero(tmp_path):
    write_run(tmp_path, lambda column, t: 1e-12 if column == "long" else healthy(column, t))
    found = figures(run_post(tmp_path).stdout)
    assert found["long_ramp"] == pytest.approx(0.0, abs=1e-6)
    assert found["ratio"] == pytest.approx(0.0, abs=1e-6)


def test_copy_off_after_the_dip_reads_zero(tmp_path):
    def current(column, t):
        if column == "dip" and t >= 200:
            return 1e-12
        return healthy(column, t)
    write_run(tmp_path, current)
    found = figures(run_post(tmp_path).stdout)
    assert found["dip_first_start"] == pytest.approx(1.0)
    assert found["full_dip"] == pytest.approx(0.0, abs=1e-6)
    assert found["ratio"] == pytest.approx(0.0, abs=1e-6)


def test_dip_is_after_over_before(tmp_path):
    # half the current after the partial dip reads 0.5, not 2
    def current(column, t):
        if column == "partial" and t >= 222:
            return 2.5e-6
        return healthy(column, t)
    write_run(tmp_path, current)
    found = figures(run_post(tmp_path).stdout)
    assert found["partial_dip"] == pytest.approx(0.5)
    assert found["ratio"] == pytest.approx(0.5)


def test_ramp_is_read_at_its_own_time(tmp_path):
    # a slow copy still at half current at 150 us reads 0.5
    def current(column, t):
        if column == "slow" and 101 <= t < 200:
            return 2.5e-6
        return healthy(column, t)
    write_run(tmp_path, current)
    found = figures(run_post(tmp_path).stdout)
    assert found["slow_ramp"] == pytest.approx(0.5)
    assert found["fast_ramp"] == pytest.approx(1.0)


@pytest.mark.parametrize("low, high, worst", [(0.5, 1.6, 1.6), (0.3, 1.6, 0.3)])
def test_post_prints_the_worst_case(tmp_path, low, high, worst):
    def current(column, t):
        if column == "fast" and t >= 2:
            return low * 5e-6
        if column == "long" and t >= 1001:
            return high * 5e-6
        return healthy(column, t)
    write_run(tmp_path, current)
    found = figures(run_post(tmp_path).stdout)
    assert found["ratio"] == pytest.approx(worst)


def test_post_fails_on_missing_garbled_or_incomplete_run(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr

    write_run(tmp_path, setup=SETUP.replace("dip full_dip dip 199e-6 290e-6\n", ""))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "full_dip" in done.stderr

    write_run(tmp_path, setup=SETUP.replace("150e-6", "late"))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "not numbers" in done.stderr

    write_run(tmp_path, setup=SETUP.replace("1050e-6", "2e-3"))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "outside the run" in done.stderr

    write_run(tmp_path, setup=SETUP.replace("start fast_ramp fast", "start fast_ramp nosuch"))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "no column nosuch" in done.stderr

    write_run(tmp_path)
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    lines[300] = lines[300].rsplit(" ", 1)[0] + " nan"
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
