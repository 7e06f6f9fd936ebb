# ============================================================================
# model.py : discrete-time model of the channel
# ============================================================================

import bisect
import copy
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .measure import falling_edges, rising_edges
from .tables import MeasurementError, column, read_table

# ----------------------------------------------------------------------------
# Design values
# ----------------------------------------------------------------------------

BOLTZMANN  = 1.380649e-23
CHARGE     = 1.602176634e-19
CLOCK_HZ   = 512e3
CODES      = 64

CS1, CD1, CI1 = 28.8e-12, 2.56e-12, 57.6e-12
CS2, CD2, CI2 = 2.0e-12, 0.178e-12, 4.0e-12

# Offset DAC in weak inversion: W0 = 52 Wu, effective slope factor 2.3
DAC_W0    = 52
DAC_SLOPE = 2.3

# TIA step after a code change: noise gain (Cin + Cf)/Cf and Rf Cf
STEP_GAIN = 6.5
CF        = 20e-12

# Signal band, input full scale and noise temperature
BAND_HZ      = (10.0, 2000.0)
FULL_SCALE_A = 200e-9
NOISE_TEMP   = 85.0
FOLD_HZ      = 20e6


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def weak_inversion_dac(temp, slope=DAC_SLOPE, w0=DAC_W0):
    """Vos(c) = n UT ln((W0 + c Wu) / (W0 + (63 - c) Wu)), rising with c."""
    codes = np.arange(CODES)
    return slope * thermal_voltage(temp) * np.log((w0 + codes) / (w0 + CODES - 1 - codes))


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Params:
    vdd: float
    temp: float
    rf: float                               # feedback resistor per side, ohm
    dac: np.ndarray                         # Vos(code), V
    sampled_gain: float = 1.0               # g_s, TIA output as Cs1 holds it
    cs1: float = CS1
    cd1: float = CD1
    ci1: float = CI1
    cs2: float = CS2
    cd2: float = CD2
    ci2: float = CI2
    ota_gain1: float = math.inf             # DC gain of each integrator OTA
    ota_gain2: float = math.inf
    comparator_offset: float = 0.0          # at integrator 2's output, V
    swing1: float = math.inf                # differential output limit, V
    swing2: float = math.inf
    step_gain: float = STEP_GAIN
    step_tau: float = 0.0                   # Rf Cf, s; 0 leaves out the step
    noise_psd: tuple = None                 # (f, S) folded into 0..fs/2, V^2/Hz at v
    white_noise: float = 0.0                # per-sample rms at v, V
    held_noise: float = 0.0                 # held-sample spread of the TIA output, rms at v, V
    held_steps: tuple = ()                  # held sample's move with each earlier decision, latest first, V
    chop_pattern: tuple = None              # OTA1 chopper state a clock, one period of +1 and -1
    feedback_offset: float = 0.0            # integrator 1's gathered charge over Cs1, V at v
    feedback_step: float = 0.0              # change of the feedback level FS s, V
    chopped_offset: float = 0.0             # the same terms that follow the chopper state c
    chopped_step: float = 0.0
    chopped_leak: float = 0.0               # share of y1 gathered with the sign of c as the chopper swaps
    clock_hz: float = CLOCK_HZ
    sources: dict = field(default_factory=dict)
    tia_residual: tuple = None              # (I, V) of the DC transfer off 2 Rf I
    ota_curve1: tuple = None                # (output, input) of each OTA's DC transfer, V
    ota_curve2: tuple = None
    noise_parts: dict = None                # name: density on the bins of noise_psd

    def __post_init__(self):
        self.dac = np.asarray(self.dac, dtype=float)
        if self.dac.shape != (CODES,):
            raise MeasurementError(f"the DAC curve holds {self.dac.size} codes, not {CODES}")
        if not np.all(np.isfinite(self.dac)):
            raise MeasurementError("the DAC curve holds a value that is not finite")
        if self.rf <= 0 or self.vdd <= 0 or self.sampled_gain <= 0:
            raise MeasurementError("rf, vdd and the sampled gain must be positive")
        if self.tia_residual is not None:
            current, residual = (np.asarray(part, dtype=float) for part in self.tia_residual)
            if current.size < 2 or current.size != residual.size or np.any(np.diff(current) <= 0):
                raise MeasurementError("the TIA residual needs matching, rising current and voltage vectors")

    @property
    def full_scale(self):
        """Feedback level referred to the TIA output, FS = (Cd1/Cs1) VDD."""
        return self.cd1 / self.cs1 * self.vdd

    def tia_output(self, current, code):
        """v = g_s (2 Rf I - Vos(code)), with the DC transfer's residual if measured."""
        ideal = 2 * self.rf * current
        if self.tia_residual is not None:
            ideal += float(np.interp(current, *self.tia_residual))
        return self.sampled_gain * (ideal - self.dac[code])

    def design_density(self, current, code):
        """d = 1/2 + (2 Rf I - Vos(code)) / (2 FS), with the sampled gain."""
        return 0.5 + self.tia_output(current, code) / (2 * self.full_scale)

    def without_errors(self):
        """The same transfer with an ideal loop and no noise."""
        return replace(self, ota_gain1=math.inf, ota_gain2=math.inf, comparator_offset=0.0,
                       swing1=math.inf, swing2=math.inf, noise_psd=None, white_noise=0.0,
                       held_noise=0.0, held_steps=(), ota_curve1=None, ota_curve2=None,
                       noise_parts=None, feedback_offset=0.0, feedback_step=0.0, chopped_offset=0.0,
                       chopped_step=0.0, chopped_leak=0.0)

    def without_noise(self, name):
        """The same channel with one noise source left out, kT/C by the name ktc."""
        if name == "ktc":
            return replace(self, white_noise=0.0)
        if name == "held":
            return replace(self, held_noise=0.0)
        if not self.noise_parts or name not in self.noise_parts:
            raise MeasurementError(f"the model holds no noise source {name}")
        parts = {key: part for key, part in self.noise_parts.items() if key != name}
        psd = (self.noise_psd[0], sum(parts.values())) if parts else None
        return replace(self, noise_psd=psd, noise_parts=parts)


def nominal_params(vdd, temp, rf, **changes):
    """Parameters from the design equations alone, without block simulations."""
    return Params(vdd=vdd, temp=temp, rf=rf, dac=weak_inversion_dac(temp),
                  step_tau=rf * CF, **changes)


def null_code(params):
    """The code whose offset lies nearest zero, which nulls a zero pedestal."""
    return int(np.argmin(np.abs(params.dac)))


# ----------------------------------------------------------------------------
# Integrator with a finite OTA gain
# ----------------------------------------------------------------------------
# Charge balance in the transfer phase with the summing node at -y/A gives
# y[n+1] = p y[n] + g (Cs v - Cd VDD s) / Ci.

def integrator_terms(cs, cd, ci, gain):
    if math.isinf(gain):
        return 1.0, 1.0
    if gain <= 0:
        raise MeasurementError(f"OTA gain {gain} is not positive")
    loss = 1 + (1 + (cs + cd) / ci) / gain
    return (1 + 1 / gain) / loss, 1 / loss


def clip(value, limit):
    return max(-limit, min(limit, value))


class OtaTransfer:
    """Integrator step with an OTA's measured DC transfer.

    The summing node sits at -e(y), where e(y) is the differential input that
    holds the output at y. Charge balance over the transfer phase is then
        Ci y' + (Cs + Cd + Ci) e(y') = Cs u - Cd VDD s + Ci y + Ci e(y),
    whose left side rises with y', so y' is read from a table of it. Past the
    ends of the measured transfer the output stays at the last point.
    """

    def __init__(self, curve, cs, cd, ci):
        output, needed = (np.asarray(part, dtype=float) for part in curve)
        order = np.argsort(output)
        output, needed = output[order], needed[order]
        if output.size < 3 or np.any(np.diff(output) <= 0):
            raise MeasurementError("an OTA transfer needs three or more distinct output levels")
        self.ci = ci
        self.output = output.tolist()
        self.needed = needed.tolist()
        self.balance = (ci * output + (cs + cd + ci) * needed).tolist()
        if any(b <= a for a, b in zip(self.balance, self.balance[1:])):
            raise MeasurementError("an OTA transfer falls with its input, so its gain is not positive")

    @staticmethod
    def _lookup(x, xs, ys):
        k = bisect.bisect_left(xs, x)
        if k <= 0:
            return ys[0]
        if k >= len(xs):
            return ys[-1]
        share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
        return ys[k - 1] + share * (ys[k] - ys[k - 1])

    def input_at(self, output):
        return self._lookup(output, self.output, self.needed)

    def step(self, y, charge):
        """Output after a transfer of charge (Cs u - Cd VDD s) onto an output at y."""
        target = charge + self.ci * (y + self.input_at(y))
        return self._lookup(target, self.balance, self.output)


# ----------------------------------------------------------------------------
# Channel, one clock a step
# ----------------------------------------------------------------------------

class Channel:
    """TIA, two delaying integrators and a comparator, one step per clock.

    The comparator decides on integrator 2 at the end of ph1, and the
    decision s feeds both integrators in the following ph2, so that
        y1[n+1] = p1 y1[n] + g1 (Cs1 v[n] - Cd1 VDD s[n]) / Ci1
        y2[n+1] = p2 y2[n] + g2 (Cs2 y1[n] - Cd2 VDD s[n]) / Ci2
    with s = +1 for a one. With a measured OTA transfer, each integrator
    takes its step from OtaTransfer instead. RST holds both integrators at
    zero. The held sample v also moves with the last decisions by the
    measured held steps. Integrator 1 gathers, besides that charge,
        Cs1 (e0 + e_s s + c (e_c + e_cs s))
    in the transfer and Cs1 c l_c y1[n+1] as the chopper swaps after it,
    where c is the chopper state of the transfer phase, from the measured
    pattern (0 without one), and the terms come from the feedback run.
    """

    NOISE_BLOCK = 65536

    def __init__(self, params, seed=1, noise=True):
        self.params = params
        self.noise = noise and (params.noise_psd is not None or params.white_noise > 0 or params.held_noise > 0)
        self.rng = np.random.default_rng(seed)
        self.p1, self.g1 = integrator_terms(params.cs1, params.cd1, params.ci1, params.ota_gain1)
        self.p2, self.g2 = integrator_terms(params.cs2, params.cd2, params.ci2, params.ota_gain2)
        self.ota1 = OtaTransfer(params.ota_curve1, params.cs1, params.cd1, params.ci1) if params.ota_curve1 else None
        self.ota2 = OtaTransfer(params.ota_curve2, params.cs2, params.cd2, params.ci2) if params.ota_curve2 else None
        self.y1 = 0.0
        self.y2 = 0.0
        self.code = None
        self.step_left = 0.0
        self.step_decay = math.exp(-1 / (params.clock_hz * params.step_tau)) if params.step_tau > 0 else 0.0
        self._noise = np.zeros(0)
        self._next = 0
        self.clocks = 0
        self.signs = [0.0] * len(params.held_steps)

    def copy(self):
        return copy.deepcopy(self)

    def _noise_sample(self):
        if self._next >= self._noise.size:
            self._noise = noise_block(self.params, self.rng, self.NOISE_BLOCK)
            self._next = 0
        value = self._noise[self._next]
        self._next += 1
        return value

    def step(self, current, code, reset=False):
        params = self.params
        if not 0 <= code < CODES:
            raise MeasurementError(f"code {code} is outside 0 to {CODES - 1}")

        # TIA, with the offset step that a code change throws
        if self.code is not None and code != self.code and self.step_decay > 0:
            jump = params.dac[code] - params.dac[self.code]
            self.step_left -= params.sampled_gain * (params.step_gain - 1) * jump
        self.code = code
        v = params.tia_output(current, code) + self.step_left
        v += sum(step * sign for step, sign in zip(params.held_steps, self.signs))
        self.step_left *= self.step_decay
        if self.noise:
            v += self._noise_sample()

        bit = 1 if self.y2 > params.comparator_offset else 0
        s = 1.0 if bit else -1.0
        chop = params.chop_pattern[self.clocks % len(params.chop_pattern)] if params.chop_pattern else 0.0
        v += params.feedback_offset + params.feedback_step * s
        v += chop * (params.chopped_offset + params.chopped_step * s)
        if self.signs:
            self.signs = [s] + self.signs[:-1]

        if reset:
            self.y1 = self.y2 = 0.0
        else:
            charge1 = params.cs1 * v - params.cd1 * params.vdd * s
            charge2 = params.cs2 * self.y1 - params.cd2 * params.vdd * s
            if self.ota1 is None:
                y1 = self.p1 * self.y1 + self.g1 * charge1 / params.ci1
            else:
                y1 = self.ota1.step(self.y1, charge1)
            if self.ota2 is None:
                y2 = self.p2 * self.y2 + self.g2 * charge2 / params.ci2
            else:
                y2 = self.ota2.step(self.y2, charge2)
            y1 += chop * params.chopped_leak * y1 * params.cs1 / params.ci1
            self.y1 = clip(y1, params.swing1)
            self.y2 = clip(y2, params.swing2)
        self.clocks += 1
        return bit

    def run(self, current, code, clocks, reset=False):
        """Bits of a run at one code; current may be a scalar or one value a clock."""
        currents = np.broadcast_to(np.asarray(current, dtype=float), (clocks,))
        return np.fromiter((self.step(float(value), code, reset) for value in currents),
                           dtype=np.int8, count=clocks)


# ----------------------------------------------------------------------------
# Seeded input noise
# ----------------------------------------------------------------------------

def noise_block(params, rng, samples):
    """Noise at v for one block of clocks: a folded spectrum plus white noise.

    These figures are estimates from .noise and kT/C, because ngspice has no
    periodic noise analysis and its devices are silent in transient.
    """
    block = np.zeros(samples)
    if params.noise_psd is not None:
        frequency, density = (np.asarray(part, dtype=float) for part in params.noise_psd)
        bins = np.fft.rfftfreq(samples, 1 / params.clock_hz)
        spacing = params.clock_hz / samples
        level = np.interp(bins, frequency, density, left=density[0], right=0.0)
        level[0] = 0.0
        spectrum = samples * np.sqrt(level * spacing) / 2
        spectrum = spectrum * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size))
        block += np.fft.irfft(spectrum, n=samples)
    if params.white_noise > 0:
        block += params.white_noise * rng.standard_normal(samples)
    if params.held_noise > 0:
        block += params.held_noise * rng.standard_normal(samples)
    return block


def log_interp(x, frequency, density):
    """Density at x, interpolated on log scales, zero outside the table."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    x = np.asarray(x, dtype=float)
    inside = (x >= frequency[0]) & (x <= frequency[-1])
    value = np.zeros_like(x)
    value[inside] = np.exp(np.interp(np.log(x[inside]), np.log(frequency), np.log(density)))
    return value


def fold_spectrum(frequency, density, bins, clock_hz=CLOCK_HZ, top_hz=FOLD_HZ, exact_images=64):
    """One-sided density of a sampled noise, folded into 0..fs/2.

    S(f) + sum over k of S(k fs - f) + S(k fs + f), for every image up to
    top_hz. Images past exact_images are summed as the band's mean, which
    holds once the density is smooth over one clock frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    bins = np.asarray(bins, dtype=float)
    if frequency.size < 2 or frequency.size != density.size or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("a noise spectrum needs matching, rising frequency and density vectors")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("a noise density is negative or not finite")
    if frequency[-1] < top_hz * (1 - 1e-6):
        raise MeasurementError(f"the noise spectrum ends at {frequency[-1]:.4g} Hz, short of {top_hz:.4g} Hz")

    top = min(top_hz, frequency[-1])
    folded = log_interp(bins, frequency, density)
    images = int(top // clock_hz) + 1
    for k in range(1, min(images, exact_images) + 1):
        for image in (k * clock_hz - bins, k * clock_hz + bins):
            folded += np.where(image <= top, log_interp(image, frequency, density), 0.0)

    start = (exact_images + 0.5) * clock_hz
    if top > start:
        grid = np.geomspace(start, top, 4000)
        folded += 2 / clock_hz * np.trapezoid(log_interp(grid, frequency, density), grid)
    return folded


def chopped(density, pattern=(1.0, -1.0), clock_hz=CLOCK_HZ):
    """Sampled density of a noise multiplied by a periodic pattern of signs.

    A noise sample of clock n reaches the loop with the sign p[n mod P]. With
    c_k the Fourier coefficients of one period, the mean density becomes
        S'(f) = sum over k of |c_k|^2 S(f - k fs/P)
    on the two-sided density, which is periodic in fs. Alternate signs, the
    chopper at half the clock rate, mirror the density about fs/4; a constant
    sign leaves it as it is. The density must sit on the bins of rfftfreq,
    0 to fs/2.
    """
    density = np.asarray(density, dtype=float)
    pattern = np.asarray(pattern, dtype=float)
    if pattern.ndim != 1 or pattern.size < 1 or not np.all(np.abs(pattern) == 1):
        raise MeasurementError("a chopper pattern holds signs of +1 and -1 only")
    bins = np.linspace(0.0, clock_hz / 2, density.size)
    weights = np.abs(np.fft.fft(pattern) / pattern.size) ** 2
    result = np.zeros_like(density)
    for k, weight in enumerate(weights):
        if weight < 1e-12:
            continue
        shifted = np.mod(bins - k * clock_hz / pattern.size, clock_hz)
        folded = np.where(shifted > clock_hz / 2, clock_hz - shifted, shifted)
        result += weight * np.interp(folded, bins, density)
    return result


def sampling_noise(cs, cd, temp=NOISE_TEMP):
    """Per-sample variance at v of kT/C on Cs1 and Cd1, both phases and both sides.

    Each capacitor leaves kT C of charge noise a side and a phase, so the
    differential charge is 4 kT (Cs + Cd), or 4 kT (Cs + Cd) / Cs^2 at v.
    """
    if cs <= 0 or cd < 0:
        raise MeasurementError("sampling capacitors must be positive")
    return 4 * BOLTZMANN * (temp + 273.15) * (cs + cd) / cs ** 2


def band_power(frequency, density, band=BAND_HZ):
    """Integral of a one-sided density over the band."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise MeasurementError(f"the spectrum from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover the band")
    grid = np.geomspace(band[0], band[1], 2001)
    return float(np.trapezoid(np.interp(grid, frequency, density), grid))


# ----------------------------------------------------------------------------
# Spectrum and SNDR of a bitstream
# ----------------------------------------------------------------------------
# A periodic Hann window puts a coherent sine into its own bin and the two
# beside it. The two bins below the band edge of 10 Hz take the window's
# spread of DC. The signal owns its bin and two bins on each side, and the
# noise of the band is the mean of the other bins in it, times the band's
# whole count of bins.

SIGNAL_GUARD = 2


@dataclass
class Spectrum:
    frequency: np.ndarray                   # Hz
    power: np.ndarray                       # per bin, sine amplitude A reads A^2/2
    signal_bin: int
    band_bins: tuple                        # first and last bin of the band
    signal: float
    noise: float

    @property
    def sndr_db(self):
        return 10 * math.log10(self.signal / self.noise)


def coherent_frequency(target_hz, clocks, clock_hz=CLOCK_HZ):
    """The odd bin nearest the target, so the sine repeats exactly over the record."""
    spacing = clock_hz / clocks
    k = max(1, int(round(target_hz / spacing)))
    if k % 2 == 0:
        k += 1
    return k * spacing


def power_spectrum(stream, clock_hz=CLOCK_HZ):
    """Power per bin of a record under a periodic Hann window, its mean removed."""
    stream = np.asarray(stream, dtype=float)
    if stream.ndim != 1 or stream.size < 1024:
        raise MeasurementError(f"a record of {stream.size} samples is too short for a spectrum")
    if not np.all(np.isfinite(stream)):
        raise MeasurementError("the record holds a value that is not finite")
    samples = stream.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples) / samples)
    centred = stream - stream.mean()
    power = 2 * np.abs(np.fft.rfft(centred * window)) ** 2 / (samples ** 2 * np.mean(window ** 2))
    return np.fft.rfftfreq(samples, 1 / clock_hz), power


def output_spectrum(bits, clock_hz=CLOCK_HZ):
    """Power per bin of s = 2 bit - 1."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("the bitstream holds values other than 0 and 1")
    return power_spectrum(2.0 * bits - 1.0, clock_hz)


def band_sndr(frequency, power, signal_hz, band=BAND_HZ, guard=SIGNAL_GUARD, low_bin=None):
    """Signal to noise and distortion in the band, from a coherent sine.

    A short record, whose band starts at bin 1, takes guard = 1, the main
    lobe of the Hann window, and low_bin = 2: removing the mean zeroes bin 0,
    so bin 1 keeps the leakage of a record that does not repeat exactly, and
    the noise is averaged from bin 2 up and scaled to the whole band.
    """
    spacing = frequency[1]
    position = signal_hz / spacing
    signal_bin = int(round(position))
    if abs(position - signal_bin) > 1e-6:
        raise MeasurementError(f"{signal_hz:.6g} Hz is not a whole bin of the record, so the sine is not coherent")
    first, last = int(math.ceil(band[0] / spacing - 1e-9)), int(math.floor(band[1] / spacing + 1e-9))
    if low_bin is None and first < 2:
        raise MeasurementError(f"the band starts within two bins of DC ({spacing:.4g} Hz a bin)")
    if not first + guard <= signal_bin <= last - guard:
        raise MeasurementError(f"the sine at {signal_hz:.6g} Hz lies outside the band {band[0]:g} to {band[1]:g} Hz")

    signal_bins = np.arange(signal_bin - guard, signal_bin + guard + 1)
    band_bins = np.arange(first, last + 1)
    noise_bins = np.setdiff1d(band_bins[band_bins >= (low_bin or 0)], signal_bins)
    if noise_bins.size < 2:
        raise MeasurementError(f"the band holds {noise_bins.size} noise bins beside the sine, fewer than two")
    signal = float(power[signal_bins].sum())
    noise = float(power[noise_bins].mean() * band_bins.size)
    if signal <= 0 or noise <= 0:
        raise MeasurementError("the spectrum holds no signal or no noise in the band")
    return Spectrum(frequency, power, signal_bin, (first, last), signal, noise)


def sndr(bits, signal_hz, band=BAND_HZ, clock_hz=CLOCK_HZ):
    """SNDR of a bitstream in the band."""
    return band_sndr(*output_spectrum(bits, clock_hz), signal_hz, band)


def sine_currents(amplitude, signal_hz, clocks, clock_hz=CLOCK_HZ, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * signal_hz * np.arange(clocks) / clock_hz)


def amplitude_at(level_dbfs):
    """Sine amplitude of the input current at a level in dBFS."""
    return FULL_SCALE_A * 10 ** (level_dbfs / 20)


def bits_to_input(params):
    """Input current in A that one unit of s stands for."""
    return params.full_scale / (params.sampled_gain * 2 * params.rf)


# ----------------------------------------------------------------------------
# Calibration sequence
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Schedule:
    hold: int = 8
    wait: int = 64
    window: int = 1024
    final_window: int = 4096
    ok_band: int = 23


@dataclass
class Calibration:
    code: int
    ok: bool
    counts: list
    clocks: int


def count_ones(channel, current, code, schedule, window):
    for _ in range(schedule.hold):
        channel.step(current, code, reset=True)
    for _ in range(schedule.wait):
        channel.step(current, code)
    return sum(channel.step(current, code) for _ in range(window))


def reference_calibration(channel, current, schedule=Schedule()):
    """The calibration logic's search on the model, clock by clock.

    Six trials keep a bit when the count exceeds half the window. The seventh
    step counts whichever of c and c + 1 has no count yet and keeps the one
    nearer half the window, c on a tie; it is skipped at code 63. A final
    count over the long window decides ok.
    """
    start = channel.clocks
    counts = []
    code = 0
    half = schedule.window // 2
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        count = count_ones(channel, current, trial, schedule, schedule.window)
        counts.append((trial, count))
        if count > half:
            code = trial

    # The last trial was code | 1: kept, it was c, rejected, it was c + 1.
    if code < CODES - 1:
        last = counts[-1][1]
        if counts[-1][0] == code:
            here, above = last, count_ones(channel, current, code + 1, schedule, schedule.window)
            counts.append((code + 1, above))
        else:
            here, above = count_ones(channel, current, code, schedule, schedule.window), last
            counts.append((code, here))
        if abs(above - half) < abs(here - half):
            code += 1

    final = count_ones(channel, current, code, schedule, schedule.final_window)
    counts.append((code, final))
    ok = abs(final - schedule.final_window // 2) <= schedule.ok_band
    return Calibration(code=code, ok=ok, counts=counts, clocks=channel.clocks - start)


# ----------------------------------------------------------------------------
# Block figures from simulated waveforms
# ----------------------------------------------------------------------------

def held_samples(time, phase, value, threshold, start, stop):
    """The value where the sampling phase falls, for each fall in [start, stop)."""
    edges = falling_edges(time, phase, threshold)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size < 2:
        raise MeasurementError(f"fewer than two sampling edges between {start:.4g} s and {stop:.4g} s")
    return np.interp(edges, time, value)


def sampled_gain(held_low, held_high, settled_low, settled_high):
    """g_s, the change that Cs1 holds over the change of the settled TIA output.

    The windows must have settled: the medians of their two halves may
    differ by at most 0.5 % of the change. Single clocks may stray further,
    because the modulator's own activity moves VCM.
    """
    held_low, held_high = np.asarray(held_low, dtype=float), np.asarray(held_high, dtype=float)
    change = settled_high - settled_low
    if abs(change) < 1e-3:
        raise MeasurementError(f"the settled TIA output moves by only {change * 1e3:.3g} mV between the two inputs")
    for held in (held_low, held_high):
        if held.size < 4:
            raise MeasurementError(f"a window holds {held.size} samples, fewer than four")
        half = held.size // 2
        drift = np.median(held[half:]) - np.median(held[:half])
        if abs(drift) > 0.005 * abs(change):
            raise MeasurementError(f"the held samples drift by {drift * 1e3:.3g} mV within a window, so the TIA had not settled")
    gain = (held_high.mean() - held_low.mean()) / change
    if not 0.5 < gain < 1.5:
        raise MeasurementError(f"sampled gain {gain:.4g} is far from one")
    return float(gain)


def held_spread(*windows):
    """Rms deviation of the held samples from their own window's mean."""
    deviations = np.concatenate([np.asarray(held, dtype=float) - np.mean(held) for held in windows])
    return float(np.sqrt(np.mean(deviations ** 2)))


def chopper_states(time, transfer_phase, swap, cross, threshold, start, stop):
    """Chopper state in each transfer phase that starts in [start, stop).

    +1 where only the straight switches (swap) are on for the whole phase,
    -1 where only the crossed ones are, and 0 where both or neither are.
    """
    time = np.asarray(time, dtype=float)
    rises = rising_edges(time, transfer_phase, threshold)
    falls = falling_edges(time, transfer_phase, threshold)
    states = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size == 0:
            break
        inside = (time >= rise) & (time <= later[0])
        points = np.concatenate(([rise], time[inside], [later[0]]))
        on_swap = np.interp(points, time, swap) > threshold
        on_cross = np.interp(points, time, cross) > threshold
        if on_swap.all() and not on_cross.any():
            states.append(1)
        elif on_cross.all() and not on_swap.any():
            states.append(-1)
        else:
            states.append(0)
    if len(states) < 4:
        raise MeasurementError(f"fewer than four transfer phases between {start:.4g} s and {stop:.4g} s")
    return np.array(states, dtype=int)


def chopper_pattern(states):
    """One period of a clean chopper pattern, or None where the run shows none.

    The period is the shortest that repeats over the whole record and fits
    in it at least four times. A state of 0, or no such period, gives None,
    so the model takes no chopping from the run.
    """
    states = np.asarray(states, dtype=int)
    if states.size == 0 or np.any(states == 0):
        return None
    for period in range(1, states.size // 4 + 1):
        if np.array_equal(states[period:], states[:-period]):
            return tuple(float(sign) for sign in states[:period])
    return None


def chopper_gap(time, swap, cross, threshold, start, stop):
    """Shortest break between one set of chopper switches and the other.

    For each rising edge of one control in [start, stop), the time since the
    other control last fell. Where the other is still on at that edge, the
    overlap counts as a negative gap. None where nothing switched.
    """
    gaps = []
    for rising, other in ((swap, cross), (cross, swap)):
        rises = rising_edges(time, rising, threshold)
        other_falls = falling_edges(time, other, threshold)
        other_rises = rising_edges(time, other, threshold)
        for edge in rises[(rises >= start) & (rises < stop)]:
            fall_before = other_falls[other_falls <= edge]
            rise_before = other_rises[other_rises <= edge]
            if fall_before.size and (rise_before.size == 0 or fall_before[-1] > rise_before[-1]):
                gaps.append(edge - fall_before[-1])
            else:
                fall_after = other_falls[other_falls > edge]
                if fall_after.size:
                    gaps.append(edge - fall_after[0])
    return min(gaps) if gaps else None


def held_steps(held, previous):
    """Moves of the held samples with the earlier decisions, and the rms left.

    held is a list of windows of held samples, previous a matching list of
    arrays with one row a sample and one column for each earlier decision
    fed back before it, the latest first, as signs. Each window's means are
    taken out, the steps are the least-squares fit to the centred signs, and
    the spread is the rms of what the steps do not explain.
    """
    deviations, signs = [], []
    for samples, sign in zip(held, previous):
        samples = np.asarray(samples, dtype=float)
        sign = np.asarray(sign, dtype=float).reshape(samples.size, -1) if samples.size else np.zeros((0, 1))
        if samples.size < 4 or sign.shape[0] != samples.size:
            raise MeasurementError("each window needs four or more held samples, each with its earlier decisions")
        deviations.append(samples - samples.mean())
        signs.append(sign - sign.mean(axis=0))
    deviations, signs = np.concatenate(deviations), np.vstack(signs)
    steps = np.zeros(signs.shape[1])
    varied = np.any(np.abs(signs) > 0, axis=0)
    if varied.any():
        steps[varied] = np.linalg.lstsq(signs[:, varied], deviations, rcond=None)[0]
    residual = deviations - signs @ steps
    return tuple(float(step) for step in steps), float(np.sqrt(np.mean(residual ** 2)))


def clock_reads(time, transfer_phase, threshold, start, stop, lead):
    """Times lead before each rising edge of the transfer phase in [start, stop)."""
    edges = rising_edges(time, transfer_phase, threshold)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size < 2:
        raise MeasurementError(f"fewer than two transfer phases between {start:.4g} s and {stop:.4g} s")
    return edges - lead


FEEDBACK_TERMS = ("offset", "gain", "step", "leak", "chop", "chop_step", "chop_leak")


def feedback_fit(held, decision, state, before, after, gathered):
    """Terms of the charge that integrator 1 gathers in each clock.

    Per clock n: gathered[n], the change of Ci1's voltage over the clock
    times Ci1/Cs1, held[n], the TIA sample on Cs1, decision[n], s = +1 or -1
    fed back in its ph2, state[n], the chopper state c of that ph2 (0 where
    neither state was clean), and before[n] and after[n], integrator 1's
    output y1 at the start of the clock and at its end, after the chopper
    has swapped. The least-squares fit is
        gathered = e0 + g v - FS' s + l y1 + c (e_c + e_cs s + l_c y1')
    with y1' the output after the clock, and step is -FS'. Without eight
    clocks in each chopper state the terms of c are left at zero, because
    the fit can't tell them apart.
    """
    columns = [np.asarray(part, dtype=float) for part in (held, decision, state, before, after, gathered)]
    if len({part.size for part in columns}) != 1 or columns[0].size < 16:
        raise MeasurementError("the feedback fit needs matching held, decision, state, output and change vectors of 16 clocks or more")
    held, decision, state, before, after, gathered = columns
    if not np.all(np.isin(decision, (-1.0, 1.0))) or not np.all(np.isin(state, (-1.0, 0.0, 1.0))):
        raise MeasurementError("decisions must be +1 or -1, and chopper states +1, 0 or -1")
    if np.count_nonzero(decision > 0) < 4 or np.count_nonzero(decision < 0) < 4:
        raise MeasurementError("the feedback run needs four or more decisions of each sign")

    chopped = np.count_nonzero(state > 0) >= 8 and np.count_nonzero(state < 0) >= 8
    regressors = [np.ones_like(held), held, decision, before]
    if chopped:
        regressors += [state, state * decision, state * after]
    matrix = np.column_stack(regressors)
    coefficients = np.linalg.lstsq(matrix, gathered, rcond=None)[0]
    residual = gathered - matrix @ coefficients
    terms = dict.fromkeys(FEEDBACK_TERMS, 0.0)
    terms.update(zip(FEEDBACK_TERMS, (float(value) for value in coefficients)))
    terms["residual"] = float(np.sqrt(np.mean(residual ** 2)))
    terms["chopped"] = chopped
    return terms


def comparator_threshold(time, clock, difference, decision, threshold):
    """Offset of a clocked comparator and the width of its zone of mixed decisions.

    Each decision is read just before the next rising clock edge against the
    input at the edge that made it. The offset is the input level that
    splits the decisions with the fewest exceptions, taken over a rising and
    a falling ramp together. The zone runs from the lowest input that gave a
    one to the highest that gave a zero.
    """
    edges = rising_edges(time, clock, threshold)
    if edges.size < 8:
        raise MeasurementError("fewer than eight comparator clocks")
    inputs = np.interp(edges[:-1], time, difference)
    period = float(np.median(np.diff(edges)))
    ones = np.interp(edges[1:] - 0.05 * period, time, decision) > threshold
    if ones.all() or not ones.any():
        raise MeasurementError("the comparator gave the same decision at every input, so the ramp missed its threshold")

    order = np.argsort(inputs)
    level, state = inputs[order], ones[order]
    if state[0] or not state[-1]:
        raise MeasurementError("the comparator does not give zeros below its threshold and ones above it")
    exceptions = np.concatenate(([0], np.cumsum(state))) + np.concatenate((np.cumsum((~state)[::-1])[::-1], [0]))
    best = np.nonzero(exceptions == exceptions.min())[0]
    splits = [0.5 * (level[max(k - 1, 0)] + level[min(k, level.size - 1)]) for k in (best[0], best[-1])]
    zone = max(level[~state].max() - level[state].min(), 0.0)
    return 0.5 * (splits[0] + splits[1]), float(zone)


def ota_transfer(sweep_input, sweep_output):
    """Gain at zero output and the transfer as (output, input) for OtaTransfer.

    The gain is the slope of a straight line through the points within 50 mV
    of zero output. The swing is the output span over which the incremental
    gain stays above half of it, the smaller of its two ends.
    """
    vid = np.asarray(sweep_input, dtype=float)
    vod = np.asarray(sweep_output, dtype=float)
    if vid.size < 5 or vid.size != vod.size:
        raise MeasurementError("an OTA sweep needs matching input and output vectors of five points or more")
    order = np.argsort(vod)
    vid, vod = vid[order], vod[order]
    if np.any(np.diff(vod) <= 0):
        raise MeasurementError("the OTA sweep repeats an output level")
    near = np.abs(vod) < 0.05
    if np.count_nonzero(near) < 3:
        raise MeasurementError("the OTA sweep has fewer than three points within 50 mV of zero output")
    slope = np.polyfit(vid[near], vod[near], 1)[0]
    if slope <= 0:
        raise MeasurementError(f"the OTA gain reads {slope:.4g}, not positive")
    incremental = np.diff(vod) / np.maximum(np.diff(vid), 1e-15)
    middle = 0.5 * (vod[1:] + vod[:-1])
    good = incremental > slope / 2
    low = middle[(middle < 0) & ~good]
    high = middle[(middle > 0) & ~good]
    swing = min(-low.max() if low.size else -vod[0], high.min() if high.size else vod[-1])
    return float(slope), float(swing), (vod, vid)


# ----------------------------------------------------------------------------
# Parameters from block tables
# ----------------------------------------------------------------------------
# The sndr and agree benches simulate each block at the corner and write the
# tables below into the run folder. NOISE_TEMP holds for every noise figure.

TABLES = {
    "setup":     "setup.txt",
    "caps":      "caps.txt",
    "dac":       "dac.txt",
    "tia_dc":    "tia_dc.txt",
    "ota_dc":    "ota_dc.txt",
    "tia_noise": "tia_noise.txt",
    "ota_noise": "ota_noise.txt",
    "comp":      "comp.txt",
    "sampling":  "sampling.txt",
    "windows":   "sampling_setup.txt",
    "feedback":  "feedback.txt",
    "feedback_windows": "feedback_setup.txt",
}

CAPACITORS = ("cs1", "cd1", "ci1", "cs2", "cd2", "ci2")

# Earlier decisions that the held TIA sample is fitted against
HELD_TAPS = 2

# Integrator 1 is read this long before each transfer phase, when Cs1 holds
# its sample and the chopper has swapped.
FEEDBACK_LEAD = 5e-9


def read_values(path):
    """A table of one row, as a dict of floats."""
    table = read_table(path)
    if len(next(iter(table.values()))) != 1:
        raise MeasurementError(f"{path} holds more than one row")
    return {name: float(values[0]) for name, values in table.items()}


def value(values, name, path):
    if name not in values:
        raise MeasurementError(f"{path} has no value {name}")
    return values[name]


def params_from_tables(folder, noise=True):
    """Params from the tables that the block simulations wrote, and the figures behind them."""
    folder = Path(folder)
    path = {key: folder / name for key, name in TABLES.items()}
    figures = {}

    # corner and code
    setup = read_values(path["setup"])
    vdd = value(setup, "vdd", path["setup"])
    temp = value(setup, "temp", path["setup"])
    code = int(value(setup, "code", path["setup"]))

    # capacitors, mean of the two sides
    caps_table = read_values(path["caps"])
    caps = {}
    for name in CAPACITORS:
        sides = [value(caps_table, f"{name}{side}", path["caps"]) for side in ("p", "n")]
        if min(sides) <= 0:
            raise MeasurementError(f"{path['caps']} gives {name} a capacitance that is not positive")
        caps[name] = 0.5 * sum(sides)
        figures[f"{name}_pf"] = caps[name] * 1e12

    # DAC curve at zero input, v = -Vos(code)
    dac_table = read_table(path["dac"])
    codes = column(dac_table, "code", path["dac"])
    if sorted(codes.astype(int).tolist()) != list(range(CODES)) or np.any(codes != np.round(codes)):
        raise MeasurementError(f"{path['dac']} does not hold each code from 0 to {CODES - 1} once")
    dac = np.empty(CODES)
    dac[codes.astype(int)] = -column(dac_table, "vdiff", path["dac"])

    # DC transfer at the code, 2 Rf from a straight line through it
    tia_table = read_table(path["tia_dc"])
    current = next(iter(tia_table.values()))
    vdiff = column(tia_table, "vdiff", path["tia_dc"])
    if np.any(np.diff(current) <= 0) or current[0] > -100e-9 or current[-1] < 100e-9:
        raise MeasurementError(f"{path['tia_dc']} does not sweep the input from -100 nA to +100 nA upwards")
    slope = np.polyfit(current, vdiff, 1)[0]
    if slope <= 0:
        raise MeasurementError(f"{path['tia_dc']} gives a transimpedance of {slope:.4g} ohm, not positive")
    rf = slope / 2
    zero = float(np.interp(0.0, current, vdiff))
    tia_residual_v = vdiff - zero - slope * current
    figures["rf_kohm"] = rf * 1e-3
    figures["tia_residual_uv"] = float(np.max(np.abs(tia_residual_v[np.abs(current) <= 100e-9]))) * 1e6

    # held samples of the TIA output on Cs1
    sampling = read_table(path["sampling"])
    windows = read_values(path["windows"])
    time = next(iter(sampling.values()))
    phase = column(sampling, "ph1e", path["sampling"])
    held = column(sampling, "vcs1", path["sampling"])
    edges = [value(windows, name, path["windows"]) for name in ("low_start", "low_stop", "high_start", "high_stop")]
    low = held_samples(time, phase, held, vdd / 2, edges[0], edges[1])
    high = held_samples(time, phase, held, vdd / 2, edges[2], edges[3])
    settled = np.interp([value(windows, "low_current", path["windows"]),
                         value(windows, "high_current", path["windows"])], current, vdiff)
    gain = sampled_gain(low, high, settled[0], settled[1])
    figures["sampled_gain"] = gain
    figures["held_spread_uv"] = held_spread(low, high) * 1e6

    # held samples against the decisions fed back in the two ph2 before each
    decision = column(sampling, "bs", path["sampling"])
    previous = []
    for start, stop in ((edges[0], edges[1]), (edges[2], edges[3])):
        falls = falling_edges(time, phase, vdd / 2)
        falls = falls[(falls >= start) & (falls < stop)]
        period = float(np.median(np.diff(falls)))
        previous.append(np.column_stack([np.where(np.interp(falls - (k + 0.05) * period, time, decision) > vdd / 2, 1.0, -1.0)
                                         for k in range(HELD_TAPS)]))
    steps, residual = held_steps((low, high), previous)
    for k, step in enumerate(steps, start=1):
        figures[f"held_step{k}_uv"] = step * 1e6
    figures["held_residual_uv"] = residual * 1e6

    # chopper of OTA1 as the same run shows it
    transfer = column(sampling, "ph2", path["sampling"])
    swap = column(sampling, "chs", path["sampling"])
    cross = column(sampling, "chx", path["sampling"])
    states = chopper_states(time, transfer, swap, cross, vdd / 2, edges[0], edges[3])
    pattern = chopper_pattern(states)
    gap = chopper_gap(time, swap, cross, vdd / 2, edges[0], edges[3])
    figures["chopper_clocks"] = states.size
    figures["chopper_clean_clocks"] = int(np.count_nonzero(states))
    if gap is not None:
        figures["chopper_gap_ns"] = max(gap, -1e-6) * 1e9
        # A swap without a break shorts OTA1's outputs through both switch
        # sets, an error the model does not carry, so it takes no chopping.
        if gap <= 0:
            pattern = None
    figures["chopper_period"] = len(pattern) if pattern else 0

    # charge that integrator 1 gathers in each chopper state
    run = read_table(path["feedback"])
    setup = read_values(path["feedback_windows"])
    run_time = next(iter(run.values()))
    run_phase = column(run, "ph2", path["feedback"])
    start, stop = value(setup, "start", path["feedback_windows"]), value(setup, "stop", path["feedback_windows"])
    reads = clock_reads(run_time, run_phase, vdd / 2, start, stop, FEEDBACK_LEAD)
    period = float(np.median(np.diff(reads)))
    stored = np.interp(reads, run_time, column(run, "stored", path["feedback"]))
    run_held = np.interp(reads, run_time, column(run, "held", path["feedback"]))[:-1]
    run_output = np.interp(reads, run_time, column(run, "output", path["feedback"]))
    run_decision = np.where(np.interp(reads + FEEDBACK_LEAD + 0.05 * period, run_time,
                                      column(run, "bs", path["feedback"])) > vdd / 2, 1.0, -1.0)[:-1]
    run_states = chopper_states(run_time, run_phase, column(run, "chs", path["feedback"]),
                                column(run, "chx", path["feedback"]), vdd / 2, start, stop)
    if run_states.size < reads.size - 1:
        raise MeasurementError(f"{path['feedback']} holds {run_states.size} whole transfer phases, fewer than {reads.size - 1}")
    gathered = caps["ci1"] / caps["cs1"] * np.diff(stored)
    terms = feedback_fit(run_held, run_decision, run_states[:reads.size - 1], run_output[:-1], run_output[1:], gathered)
    full_scale = caps["cd1"] / caps["cs1"] * vdd
    figures["feedback_clocks"] = gathered.size
    figures["feedback_gain"] = terms["gain"]
    figures["feedback_leak_ppm"] = -terms["leak"] * 1e6
    figures["feedback_offset_uv"] = terms["offset"] * 1e6
    figures["feedback_step_uv"] = (terms["step"] + full_scale) * 1e6
    figures["chopped_offset_uv"] = terms["chop"] * 1e6
    figures["chopped_step_uv"] = terms["chop_step"] * 1e6
    figures["chopped_leak_ppm"] = terms["chop_leak"] * 1e6
    figures["feedback_residual_uv"] = terms["residual"] * 1e6
    figures["feedback_chopped"] = int(terms["chopped"])

    # integrator OTAs
    ota_table = read_table(path["ota_dc"])
    transfers = []
    for k in (1, 2):
        slope_k, swing_k, curve_k = ota_transfer(column(ota_table, f"vid{k}", path["ota_dc"]),
                                                 column(ota_table, f"vod{k}", path["ota_dc"]))
        figures[f"ota{k}_gain_db"] = 20 * math.log10(slope_k)
        figures[f"ota{k}_swing_v"] = swing_k
        figures[f"ota{k}_offset_mv"] = float(np.interp(0.0, curve_k[0], curve_k[1])) * 1e3
        transfers.append((slope_k, swing_k, curve_k))

    # comparator
    comp = read_table(path["comp"])
    offset, zone = comparator_threshold(next(iter(comp.values())), column(comp, "clk", path["comp"]),
                                        column(comp, "vin", path["comp"]), column(comp, "q", path["comp"]), vdd / 2)
    figures["comparator_offset_mv"] = offset * 1e3
    figures["comparator_zone_mv"] = zone * 1e3

    params = Params(vdd=vdd, temp=temp, rf=rf, dac=dac, sampled_gain=gain,
                    cs1=caps["cs1"], cd1=caps["cd1"], ci1=caps["ci1"],
                    cs2=caps["cs2"], cd2=caps["cd2"], ci2=caps["ci2"],
                    ota_gain1=transfers[0][0], ota_gain2=transfers[1][0],
                    ota_curve1=transfers[0][2], ota_curve2=transfers[1][2],
                    comparator_offset=offset, step_tau=rf * CF,
                    tia_residual=(current, tia_residual_v), held_steps=steps, chop_pattern=pattern,
                    feedback_offset=terms["offset"], feedback_step=terms["step"] + full_scale,
                    chopped_offset=terms["chop"], chopped_step=terms["chop_step"], chopped_leak=terms["chop_leak"])
    figures["full_scale_mv"] = params.full_scale * 1e3
    figures["code"] = code
    figures["vos_null_mv"] = params.dac[code] * 1e3
    figures["dac_span_mv"] = (params.dac[-1] - params.dac[0]) * 1e3
    figures["integrator1_leak_ppm"] = (1 - integrator_terms(params.cs1, params.cd1, params.ci1, params.ota_gain1)[0]) * 1e6
    figures["integrator2_leak_ppm"] = (1 - integrator_terms(params.cs2, params.cd2, params.ci2, params.ota_gain2)[0]) * 1e6
    if not noise:
        params.sources = figures
        return params

    # Noise at v. These are estimates from .noise and kT/C, because ngspice
    # has no periodic noise analysis and its devices are silent in transient.
    bins = np.fft.rfftfreq(Channel.NOISE_BLOCK, 1 / params.clock_hz)
    tia = read_table(path["tia_noise"])
    tia_f = next(iter(tia.values()))
    tia_out = column(tia, "onoise_spectrum", path["tia_noise"]) ** 2
    tia_in = column(tia, "inoise_spectrum", path["tia_noise"]) ** 2
    tia_direct = gain ** 2 * log_interp(bins, tia_f, tia_out)
    tia_folded = gain ** 2 * fold_spectrum(tia_f, tia_out, bins, params.clock_hz, FOLD_HZ)

    ota = read_table(path["ota_noise"])
    referral = ((params.cs1 + params.cd1) / params.cs1) ** 2
    ota_folded = referral * fold_spectrum(next(iter(ota.values())), column(ota, "onoise_spectrum", path["ota_noise"]) ** 2,
                                          bins, params.clock_hz, top_hz=next(iter(ota.values()))[-1])
    if pattern is not None:
        ota_folded = chopped(ota_folded, pattern, params.clock_hz)
    ktc = sampling_noise(params.cs1, params.cd1, NOISE_TEMP)

    params.noise_parts = {"tia": tia_direct, "tia_alias": tia_folded - tia_direct, "ota": ota_folded}
    params.noise_psd = (bins, tia_folded + ota_folded)
    params.white_noise = math.sqrt(ktc)
    params.held_noise = residual

    # in-band figures, input-referred through g_s 2 Rf at the corner
    to_input = 1 / (gain * 2 * rf) ** 2
    in_band = {
        "tia_pa": band_power(bins, tia_direct),
        "tia_alias_pa": band_power(bins, tia_folded - tia_direct),
        "ktc_pa": ktc / (params.clock_hz / 2) * (BAND_HZ[1] - BAND_HZ[0]),
        "ota_pa": band_power(bins, ota_folded),
        "held_pa": residual ** 2 / (params.clock_hz / 2) * (BAND_HZ[1] - BAND_HZ[0]),
    }
    for name, power in in_band.items():
        figures[name] = math.sqrt(power * to_input) * 1e12
    figures["tia_noise_bench_pa"] = math.sqrt(band_power(tia_f, tia_in)) * 1e12
    params.sources = figures
    return params
