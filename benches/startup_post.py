#!/usr/bin/env python3
# ============================================================================
# startup_post.py : bias start-up ratios and their worst case
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from isasigma.tables import MeasurementError, column, read_table, run_folder

REFERENCE_FLOOR = 0.1e-6    # A, below this the block is taken as off
FORCED_COLUMN   = "forced"

# cases of the deck and the times on each kind of line
CASES = {
    "fast_ramp":           "start",
    "slow_ramp":           "start",
    "long_ramp":           "start",
    "dip_first_start":     "start",
    "partial_first_start": "start",
    "full_dip":            "dip",
    "partial_dip":         "dip",
}
TIMES = {"start": 1, "dip": 2}


# ----------------------------------------------------------------------------
# Setup and readings
# ----------------------------------------------------------------------------

def read_setup(path):
    """Cases as (kind, name, column, times) in the order listed."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    cases = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind not in TIMES or len(words) != 3 + TIMES[kind]:
            raise MeasurementError(f"{path} has a line that is no start or dip case: {line!r}")
        try:
            times = [float(word) for word in words[3:]]
        except ValueError:
            raise MeasurementError(f"{path} has a case whose times are not numbers: {line!r}") from None
        cases.append((kind, words[1], words[2], times))

    names = [case[1] for case in cases]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path} lists a case twice")
    listed = {case[1]: case[0] for case in cases}
    if listed != CASES:
        missing = sorted(set(CASES) - set(listed))
        raise MeasurementError(f"{path} does not list the bench's cases as start and dip cases "
                               f"(missing: {', '.join(missing) or 'none'})")
    return cases


def current_at(time, current, when):
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"reading at {when:.4g} s lies outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return float(np.interp(when, time, current))


def ratio(current, reference, floor=REFERENCE_FLOOR):
    """Current over its reference, 0 when the reference shows the block off."""
    if reference < floor:
        return 0.0
    return current / reference


def worst_case(ratios):
    """Name of the ratio farthest from 1, the first listed on a tie."""
    if not ratios:
        raise MeasurementError("no start-up case to judge")
    for name, value in ratios.items():
        if not np.isfinite(value):
            raise MeasurementError(f"case {name} has no finite ratio")
    return max(ratios, key=lambda name: abs(ratios[name] - 1.0))


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    """Start-up ratios of the bias block and the worst of them.

    A start case divides a copy's TIA bias current, read 50 us after its
    supply ramp, by the current of the forced-start copy at the same instant.
    A dip case divides a copy's current 50 us after its rail is back by its
    own current just before the rail fell. A reference under 0.1 uA shows the
    block off where it was read, so the case reads 0. The figure ratio is the
    case farthest from 1.
    """
    folder = run_folder()
    cases = read_setup(folder / "startup_setup.txt")
    table = read_table(folder / "startup.txt")
    time = column(table, "time", "startup.txt")
    forced = column(table, FORCED_COLUMN, "startup.txt")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("startup.txt has times that do not rise")

    ratios = {}
    for kind, name, copy, times in cases:
        current = column(table, copy, "startup.txt")
        if kind == "start":
            read = times[0]
            reference = current_at(time, forced, read)
        else:
            before, read = times
            if not before < read:
                raise MeasurementError(f"case {name} is read before its dip")
            reference = current_at(time, current, before)
        value = current_at(time, current, read)
        ratios[name] = ratio(value, reference)
        print(f"{name}: {1e6 * value:.4f} uA over {1e6 * reference:.4f} uA")
        print(f"{name} = {ratios[name]:.4f}")

    worst = worst_case(ratios)
    print(f"worst case: {worst}")
    print(f"ratio = {ratios[worst]:.4f}")

    # forced-start copy at the end of the run
    print(f"ib_ua = {1e6 * forced[-1]:.4f}")
    print(f"iota1_ua = {1e6 * column(table, 'ota1', 'startup.txt')[-1]:.4f}")
    print(f"iota2_ua = {1e6 * column(table, 'ota2', 'startup.txt')[-1]:.4f}")
    print(f"idd_ua = {1e6 * column(table, 'supply', 'startup.txt')[-1]:.4f}")
    print(f"vcm_v = {column(table, 'vcm', 'startup.txt')[-1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"startup_post: {error}")
