#!/usr/bin/env python3
# ============================================================================
# codestep_post.py : modulator recovery after offset DAC code steps
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from isasigma import measure
from isasigma.tables import MeasurementError, column, read_table, run_folder

# Integrator 2 holds in ph1, so it is read just before CLK falls.
SAMPLE_PHASE = 0.45

# A steady window must convert, not sit at a rail.
STEADY_DENSITY = (0.2, 0.8)


# whole numbers on the lines that list steps and steady windows
FIELDS = {"step": 5, "steady": 3}


def read_setup(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    setup, lists = {}, {key: [] for key in FIELDS}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"{path} has a line that is not numbers: {line!r}") from None
        if words[0] in FIELDS:
            if len(values) != FIELDS[words[0]] or any(value != int(value) for value in values):
                raise MeasurementError(f"{path} has a {words[0]} line that is not {FIELDS[words[0]]} whole numbers: {line!r}")
            lists[words[0]].append([int(value) for value in values])
        elif len(values) == 1:
            setup[words[0]] = values[0]
        else:
            raise MeasurementError(f"{path} has a line without exactly one value: {line!r}")
    for key in ("clock_period", "clock_start", "vdd"):
        if key not in setup:
            raise MeasurementError(f"{path} lacks {key}")
    if not lists["step"]:
        raise MeasurementError(f"{path} lists no step")
    return setup, lists["step"], lists["steady"]


def main():
    folder = run_folder()
    setup, steps, windows = read_setup(folder / "codestep_setup.txt")
    table = read_table(folder / "codestep.txt")
    time = column(table, "time", "codestep.txt")
    clock = column(table, "clock", "codestep.txt")
    vdd, period = setup["vdd"], setup["clock_period"]

    edges, out2 = measure.clock_samples(time, clock, column(table, "out2", "codestep.txt"), vdd / 2, SAMPLE_PHASE)
    _, bits = measure.sample_bits(time, clock, column(table, "stream", "codestep.txt"), vdd / 2)
    reset = np.interp(edges + SAMPLE_PHASE * period, time, column(table, "reset", "codestep.txt")) > vdd / 2
    if abs(edges[0] - setup["clock_start"]) > period / 4:
        raise MeasurementError(f"first rising clock edge at {edges[0]:.4g} s, not at the clock start")

    # steady samples of every settled window, gathered by code
    steady = {}
    for code, first, last in windows:
        if not 0 <= first < last <= edges.size:
            raise MeasurementError(f"steady window {first} to {last} at code {code} lies outside the {edges.size} clocks simulated")
        density = float(np.mean(bits[first:last]))
        if not STEADY_DENSITY[0] < density < STEADY_DENSITY[1]:
            raise MeasurementError(f"the steady window {first} to {last} at code {code} has density {density:.3f}, so it is not converting")
        steady.setdefault(code, []).append(out2[first:last])
    steady = {code: np.concatenate(parts) for code, parts in steady.items()}

    for old, new, change, held, end in steps:
        if not 0 <= change < end <= edges.size:
            raise MeasurementError(f"step {old} to {new} runs past the {edges.size} clocks simulated")
        if held >= end - change:
            raise MeasurementError(f"step {old} to {new} is held in reset to its end")
        if not np.all(reset[change:change + held]) or reset[change + held]:
            raise MeasurementError(f"RST does not match the {held} reset clocks of step {old} to {new}")
        if new not in steady:
            raise MeasurementError(f"no steady window at code {new} for step {old} to {new}")

        clocks = measure.recovery_clocks(out2[change:end], steady[new], released=held)
        print(f"step {old:2d} to {new:2d}, reset {held} clocks: steady {1e3 * steady[new].min():+.1f} to "
              f"{1e3 * steady[new].max():+.1f} mV, peak {1e3 * np.max(np.abs(out2[change:end])):.1f} mV, "
              f"recovered after {clocks} clocks")
        name = "recover_clocks" if held else "recover_clocks_no_reset"
        print(f"{name} = {clocks}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"codestep_post: {error}")
