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

# Integrator 2 holds in ph1, and the TIA output is read where Cs1 samples
# it, so both are read just before CLK falls.
SAMPLE_PHASE = 0.45

RECOVERY_TOLERANCE = 2.0    # counts of the running count
MIN_TRACKING       = 24     # clocks that must follow a recovery

# The prediction can't tell a stuck stream near a rail, so it must lie
# well inside the modulator's range.
PREDICTED_DENSITY = (0.05, 0.95)

SETUP_KEYS = ("clock_period", "clock_start", "vdd", "settled_clocks")


# ----------------------------------------------------------------------------
# Recovery
# ----------------------------------------------------------------------------

def predicted_density(tia_output, vdd):
    """Ones density that a settled differential TIA output predicts."""
    return 0.5 + tia_output / (2 * measure.full_scale(vdd))


def recovery_clocks(bits, density, tolerance=RECOVERY_TOLERANCE, tracking=MIN_TRACKING):
    """Clocks after RST falls until the running count of ones follows the prediction.

    bits[j] is the decision made j clocks after RST falls, and density is
    1/2 + v / (2 FS) for the settled differential TIA output v. The loop is
    recovered at clock k when, for every later clock n of the window, the
    ones among bits[k:n] lie within tolerance counts (2) of density * (n - k).
    The recovery is the smallest such k. A k that leaves fewer than tracking
    clocks (24) to the end of the window proves nothing, so then the
    recovery is the length of the window. A stuck stream, or one at the
    wrong density, therefore reads the whole window.

    Returns the recovery and the largest distance of the running count from
    the prediction after it, in counts.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size <= tracking:
        raise MeasurementError(f"recovery needs more than {tracking} decisions after RST falls")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("recovery needs decisions of 0 or 1")
    if not 0 < density < 1:
        raise MeasurementError(f"predicted density {density:.4g} lies outside 0 to 1")

    error = np.concatenate(([0.0], np.cumsum(bits - density)))
    for k in range(bits.size - tracking + 1):
        distance = float(np.max(np.abs(error[k + 1:] - error[k])))
        if distance <= tolerance:
            return k, distance
    return bits.size, float(np.max(np.abs(error[1:])))


# ----------------------------------------------------------------------------
# Setup of the run
# ----------------------------------------------------------------------------

def read_setup(path):
    """Scalars, and steps as (from, to, change, reset clocks, end, pedestal)."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    setup, steps = {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"{path} has a line that is not numbers: {line!r}") from None
        if words[0] == "step":
            if len(values) != 6 or any(value != int(value) for value in values[:5]):
                raise MeasurementError(f"{path} has a step line that is not five whole numbers and a pedestal: {line!r}")
            steps.append([int(value) for value in values[:5]] + [values[5]])
        elif len(values) == 1:
            setup[words[0]] = values[0]
        else:
            raise MeasurementError(f"{path} has a line without exactly one value: {line!r}")
    for key in SETUP_KEYS:
        if key not in setup:
            raise MeasurementError(f"{path} lacks {key}")
    if not steps:
        raise MeasurementError(f"{path} lists no step")
    return setup, steps


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    folder = run_folder()
    setup, steps = read_setup(folder / "codestep_setup.txt")
    table = read_table(folder / "codestep.txt")
    time = column(table, "time", "codestep.txt")
    clock = column(table, "clock", "codestep.txt")
    vdd, period = setup["vdd"], setup["clock_period"]
    settled = int(setup["settled_clocks"])

    edges, tia = measure.clock_samples(time, clock, column(table, "tia", "codestep.txt"), vdd / 2, SAMPLE_PHASE)
    _, out2 = measure.clock_samples(time, clock, column(table, "out2", "codestep.txt"), vdd / 2, SAMPLE_PHASE)
    _, bits = measure.sample_bits(time, clock, column(table, "stream", "codestep.txt"), vdd / 2)
    reset = np.interp(edges + SAMPLE_PHASE * period, time, column(table, "reset", "codestep.txt")) > vdd / 2
    if abs(edges[0] - setup["clock_start"]) > period / 4:
        raise MeasurementError(f"first rising clock edge at {edges[0]:.4g} s, not at the clock start")

    for old, new, change, held, end, pedestal in steps:
        # the decision of clock j is read at edge j + 1, and the one made in
        # the clock of the next change is still free of its reset
        release = change + held
        if not (0 <= change < release < end and end < edges.size):
            raise MeasurementError(f"step {old} to {new} runs past the {edges.size} clocks simulated")
        if end - release <= settled:
            raise MeasurementError(f"step {old} to {new} leaves no settled clocks after RST falls")
        if not np.all(reset[change:release]) or reset[release]:
            raise MeasurementError(f"RST does not match the {held} reset clocks of step {old} to {new}")

        settled_output = float(np.mean(tia[end - settled:end]))
        density = predicted_density(settled_output, vdd)
        if not PREDICTED_DENSITY[0] < density < PREDICTED_DENSITY[1]:
            raise MeasurementError(f"step {old} to {new}: the settled TIA output of {1e3 * settled_output:.1f} mV "
                                   f"predicts a density of {density:.3f}, outside the range that can be judged")

        decisions = bits[release + 1:end + 1]
        clocks, distance = recovery_clocks(decisions, density)
        print(f"step {old:2d} to {new:2d} at {1e9 * pedestal:+.0f} nA: TIA settled at {1e3 * settled_output:+.2f} mV, "
              f"density {np.mean(decisions):.4f} over {decisions.size} clocks against {density:.4f}, "
              f"integrator 2 peak {1e3 * np.max(np.abs(out2[change:end])):.1f} mV, "
              f"recovered after {clocks} clocks, running count then within {distance:.2f} counts")
        print(f"recover_clocks = {clocks}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"codestep_post: {error}")
