# ============================================================================
# measure.py : figures of the transistor benches
# ============================================================================

import numpy as np

from .tables import MeasurementError

# ----------------------------------------------------------------------------
# Design values of the transfer
# ----------------------------------------------------------------------------

RF_DESIGN     = 200e3        # feedback resistor per side, ohm
FEEDBACK_RATIO = 1.28 / 14.4  # Cd1 / Cs1 of the modulator


def full_scale(vdd):
    """Modulator feedback level referred to the TIA output, FS = (Cd1/Cs1) VDD."""
    return FEEDBACK_RATIO * vdd


def design_density(current, vdd, rf=RF_DESIGN):
    """Ones density of an ideal channel, d = 1/2 + I Rf / FS."""
    return 0.5 + current * rf / full_scale(vdd)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a loop gain T, closed loop A / (1 + T).

    The phase is unwrapped from the lowest frequency, where T must exceed one.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.size != loop_gain.size:
        raise MeasurementError("loop gain needs matching frequency and gain vectors of two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("loop gain frequencies do not rise")

    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above one")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below one")

    k = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    log_f = np.log10(frequency)
    share = np.log10(magnitude[k - 1]) / (np.log10(magnitude[k - 1]) - np.log10(magnitude[k]))
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    if abs(phase[0]) > np.pi / 2:
        raise MeasurementError(f"loop gain starts at {np.degrees(phase[0]):.0f} deg, so the loop is not negative feedback")
    return 180.0 + np.degrees(crossing), 10 ** (log_f[k - 1] + share * (log_f[k] - log_f[k - 1]))


# ----------------------------------------------------------------------------
# DAC span
# ----------------------------------------------------------------------------

def null_current(current, vdiff):
    """Input current at which the differential output crosses zero, rising."""
    current = np.asarray(current, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if current.size < 2 or current.size != vdiff.size:
        raise MeasurementError("null search needs matching current and voltage vectors")
    if np.any(np.diff(current) <= 0):
        raise MeasurementError("swept current does not rise")

    rising = np.nonzero((vdiff[:-1] < 0) & (vdiff[1:] >= 0))[0]
    if rising.size != 1:
        raise MeasurementError(f"output crosses zero upwards {rising.size} times in the sweep, not once")
    k = rising[0]
    return current[k] - vdiff[k] * (current[k + 1] - current[k]) / (vdiff[k + 1] - vdiff[k])


def reach(null_low_code, null_high_code):
    """Pedestal reach, the smaller of the two ends of the span."""
    return min(-null_low_code, null_high_code)


# ----------------------------------------------------------------------------
# Bitstream
# ----------------------------------------------------------------------------

def rising_edges(time, clock, threshold):
    """Times at which the clock rises through the threshold."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    k = np.nonzero((clock[:-1] < threshold) & (clock[1:] >= threshold))[0]
    return time[k] + (threshold - clock[k]) * (time[k + 1] - time[k]) / (clock[k + 1] - clock[k])


def falling_edges(time, signal, threshold):
    """Times at which a signal falls through the threshold."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    k = np.nonzero((signal[:-1] >= threshold) & (signal[1:] < threshold))[0]
    return time[k] + (threshold - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def sample_bits(time, clock, stream, threshold):
    """Bitstream read at each rising clock edge."""
    edges = rising_edges(time, clock, threshold)
    levels = np.interp(edges, time, stream)
    return edges, (levels > threshold).astype(int)


def window_density(edges, bits, start, stop):
    """Ones density of the bits whose edges lie in [start, stop)."""
    inside = (edges >= start) & (edges < stop)
    if not np.any(inside):
        raise MeasurementError(f"no clock edge between {start:.4g} s and {stop:.4g} s")
    return float(np.mean(bits[inside])), int(np.count_nonzero(inside))


def worst_density_error(measured, expected):
    """Largest distance of measured densities from expected ones."""
    if len(measured) != len(expected) or not measured:
        raise MeasurementError("density lists are empty or of unequal length")
    return max(abs(m - e) for m, e in zip(measured, expected))


def average_power(time, supply_current, vdd, windows):
    """Supply power averaged over the windows, time weighted, in W."""
    time = np.asarray(time, dtype=float)
    supply_current = np.asarray(supply_current, dtype=float)
    charge, span = 0.0, 0.0
    for start, stop in windows:
        if start < time[0] or stop > time[-1] or stop <= start:
            raise MeasurementError(f"power window {start:.4g} s to {stop:.4g} s lies outside the run")
        grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
        charge += np.trapezoid(np.interp(grid, time, supply_current), grid)
        span += stop - start
    return vdd * charge / span


def worst_peak_to_peak(time, value, windows):
    """Largest peak-to-peak swing of a waveform within any one window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size:
        raise MeasurementError("peak-to-peak needs matching time and value vectors")
    if not windows:
        raise MeasurementError("peak-to-peak needs at least one window")
    worst = 0.0
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"fewer than two samples between {start:.4g} s and {stop:.4g} s")
        worst = max(worst, float(np.ptp(value[inside])))
    return worst


# ----------------------------------------------------------------------------
# Recovery after a code step
# ----------------------------------------------------------------------------

def clock_samples(time, clock, value, threshold, phase):
    """A waveform read once a clock, at a fixed fraction of the period after each rising edge."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size != np.asarray(clock).size:
        raise MeasurementError("clock samples need matching time, clock and value vectors")
    if not 0 <= phase < 1:
        raise MeasurementError(f"sampling phase {phase} is not a fraction of the period")
    edges = rising_edges(time, clock, threshold)
    if edges.size < 2:
        raise MeasurementError("fewer than two rising clock edges")
    period = float(np.median(np.diff(edges)))
    return edges, np.interp(edges + phase * period, time, value)
