#!/usr/bin/env python3
# ============================================================================
# sine_post.py : SNDR of the whole-channel sine record
# ============================================================================

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from isasigma import measure, model
from isasigma.tables import MeasurementError, column, read_table, run_folder

CODE = 32

# A decision is made within a few ns of the fall of ph1e. A change of BS
# later than this is a latch that flipped after deciding.
LATE_DECISION = 100e-9

SETUP_KEYS = ("clock_period", "clock_start", "reset_clocks", "wait_clocks", "bits", "cycles", "amplitude", "vdd")


def read_setup(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    setup = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise MeasurementError(f"{path} has a line that is not a name and a value: {line!r}")
        try:
            setup[words[0]] = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path} has a value that is not a number: {line!r}") from None
    missing = [key for key in SETUP_KEYS if key not in setup]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return setup


# ----------------------------------------------------------------------------
# Bits and decisions
# ----------------------------------------------------------------------------

def record_bits(time, clock, stream, captured, threshold, first, count):
    """BS at rising edges first to first + count - 1, and the flip-flop's bits of the same edges.

    Edge 0 is the first rising edge of the clock. The flip-flop's bit is its
    output half a period after the edge.
    """
    edges = measure.rising_edges(time, clock, threshold)
    if edges.size < first + count:
        raise MeasurementError(f"the run holds {edges.size} rising clock edges, fewer than {first + count}")
    edges = edges[first:first + count]
    period = float(np.median(np.diff(edges)))
    bits = (np.interp(edges, time, stream) > threshold).astype(int)
    latched = (np.interp(edges + 0.5 * period, time, captured) > threshold).astype(int)
    return edges, bits, latched


def late_decisions(time, stream, decide, threshold, start, stop, late=LATE_DECISION):
    """Times in [start, stop) at which BS changed later than late after the last fall of ph1e."""
    changes = np.concatenate((measure.rising_edges(time, stream, threshold),
                              measure.falling_edges(time, stream, threshold)))
    changes = np.sort(changes[(changes >= start) & (changes < stop)])
    falls = measure.falling_edges(time, decide, threshold)
    found = []
    for change in changes:
        before = falls[falls <= change]
        if before.size == 0 or change - before[-1] > late:
            found.append(float(change))
    return found


# ----------------------------------------------------------------------------
# Ideal loop of the same record
# ----------------------------------------------------------------------------

def ideal_loop_bits(setup, edge_times):
    """Bits of the model's ideal loop, with the netlist's capacitor ratios, at the same input.

    The clocks before the record are run as the bench runs them, RST high
    for reset_clocks and the wait after it.
    """
    vdd = setup["vdd"]
    params = model.nominal_params(vdd, 27.0, measure.RF_DESIGN).without_errors()
    params = replace(params, dac=np.zeros(model.CODES))
    period = setup["clock_period"]
    reset, wait, count = int(setup["reset_clocks"]), int(setup["wait_clocks"]), int(setup["bits"])
    frequency = setup["cycles"] / (count * period)
    start = edge_times[0] - (reset + wait) * period
    times = start + period * np.arange(reset + wait + count)
    currents = setup["amplitude"] * np.sin(2 * math.pi * frequency * times)
    channel = model.Channel(params, noise=False)
    bits = [channel.step(float(current), CODE, reset=k < reset) for k, current in enumerate(currents)]
    return np.array(bits[reset + wait:])


def signal_dbfs(signal, vdd):
    """Level of a sine's power in the stream, against the full-scale input of 200 nA."""
    full_scale = model.FULL_SCALE_A * 2 * measure.RF_DESIGN / measure.full_scale(vdd)
    return 10 * math.log10(signal / (full_scale ** 2 / 2))


def record_sndr(bits, cycles):
    """SNDR of a short record, a coherent sine of a whole number of cycles, in the 2 kHz band."""
    frequency, power = model.output_spectrum(bits)
    return model.band_sndr(frequency, power, cycles * frequency[1], guard=1, low_bin=2)


def main():
    folder = run_folder()
    setup = read_setup(folder / "sine_setup.txt")
    table = read_table(folder / "sine.txt")
    time = column(table, "time", "sine.txt")
    threshold = setup["vdd"] / 2
    reset, wait, count = int(setup["reset_clocks"]), int(setup["wait_clocks"]), int(setup["bits"])

    stream = column(table, "stream", "sine.txt")
    edges, bits, latched = record_bits(time, column(table, "clock", "sine.txt"), stream,
                                       column(table, "captured", "sine.txt"), threshold, reset + wait + 1, count)
    late = late_decisions(time, stream, column(table, "decide", "sine.txt"),
                          threshold, edges[0] - (wait + 1) * setup["clock_period"], edges[-1])
    if late:
        raise MeasurementError(f"BS changed long after its decision {len(late)} times, first at {late[0] * 1e6:.3f} us, "
                               "a latch flip that the record can't hold")

    spectrum = record_sndr(bits, setup["cycles"])
    ideal = record_sndr(ideal_loop_bits(setup, edges), setup["cycles"])
    signal_hz = spectrum.signal_bin * spectrum.frequency[1]
    print(f"record_bits = {count}")
    print(f"signal_hz = {signal_hz:.2f}")
    print(f"density = {bits.mean():.4f}")
    print(f"late_decisions = {len(late)}")
    print(f"flip_flop_misses = {int(np.count_nonzero(bits != latched))}")
    print(f"signal_dbfs = {signal_dbfs(spectrum.signal, setup['vdd']):.2f}")
    print(f"sndr_ideal_loop_db = {ideal.sndr_db:.2f}")
    print(f"sndr_db = {spectrum.sndr_db:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"sine_post: {error}")
