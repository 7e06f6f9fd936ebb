#!/usr/bin/env python3
# ============================================================================
# chain_post.py : densities and power of the whole-channel run
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from isasigma import measure
from isasigma.tables import MeasurementError, column, read_table, run_folder


def read_setup(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    setup = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 2:
            raise MeasurementError(f"{path} has a line without a value: {line!r}")
        try:
            setup[words[0]] = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"{path} has a line that is not numbers: {line!r}") from None
    for key in ("clock_period", "clock_start", "reset_clocks", "settle_clocks", "count_clocks",
                "feedback_ohm", "vdd", "inputs"):
        if key not in setup:
            raise MeasurementError(f"{path} lacks {key}")
    return setup


def main():
    folder = run_folder()
    setup = read_setup(folder / "chain_setup.txt")
    table = read_table(folder / "chain.txt")
    time = column(table, "time", "chain.txt")
    vdd = setup["vdd"][0]
    feedback = setup["feedback_ohm"][0]
    if not 100e3 < feedback < 400e3:
        raise MeasurementError(f"replica feedback resistor reads {feedback:.4g} ohm, not near 200 kOhm")

    period = setup["clock_period"][0]
    reset = int(setup["reset_clocks"][0])
    settle, count = int(setup["settle_clocks"][0]), int(setup["count_clocks"][0])
    edges, bits = measure.sample_bits(time, column(table, "clock", "chain.txt"), column(table, "stream", "chain.txt"), vdd / 2)

    # windows between clock edges, so that each holds exactly count edges
    measured, expected, explained, windows = [], [], [], []
    for k, current in enumerate(setup["inputs"]):
        first = setup["clock_start"][0] + (reset + k * (settle + count) + settle - 0.5) * period
        last = first + count * period
        density, edges_seen = measure.window_density(edges, bits, first, last)
        if edges_seen != count:
            raise MeasurementError(f"window {k} holds {edges_seen} clock edges, not {count}")
        design = measure.design_density(current, vdd)
        own = measure.design_density(current, vdd, rf=feedback)
        print(f"input {current * 1e9:+7.1f} nA: density {density:.4f}, design {design:.4f}, "
              f"with the corner's Rf {own:.4f}")
        measured.append(density)
        expected.append(design)
        explained.append(own)
        windows.append((first, last))

    power = measure.average_power(time, column(table, "isup", "chain.txt"), vdd, windows)
    ripple = measure.worst_peak_to_peak(time, column(table, "vcm", "chain.txt"), windows)
    print(f"density_err = {measure.worst_density_error(measured, expected):.4f}")
    print(f"density_err_own_rf = {measure.worst_density_error(measured, explained):.4f}")
    print(f"rf_kohm = {feedback * 1e-3:.2f}")
    print(f"vcm_ripple_mv = {ripple * 1e3:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"chain_post: {error}")
