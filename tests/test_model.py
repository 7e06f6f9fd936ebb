# ============================================================================
# test_model.py : known answers for the channel model
# ============================================================================

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from isasigma import model
from isasigma.tables import MeasurementError

CLOCKS = 65536
OSRS   = (32, 64, 128, 256)

# ----------------------------------------------------------------------------
# Loops
# ----------------------------------------------------------------------------

def ideal_bits(amplitude=100e-9, bin_number=31, clocks=CLOCKS):
    params = model.nominal_params(1.8, 27, 200e3)
    signal_hz = bin_number * model.CLOCK_HZ / clocks
    currents = model.sine_currents(amplitude, signal_hz, clocks)
    return model.Channel(params, noise=False).run(currents, model.null_code(params), clocks), signal_hz, params


def first_order_bits(params, currents):
    code = model.null_code(params)
    state, bits = 0.0, np.empty(len(currents), dtype=np.int8)
    for n, current in enumerate(currents):
        bits[n] = 1 if state > 0 else 0
        state += params.tia_output(current, code) / params.full_scale - (1.0 if bits[n] else -1.0)
    return bits


def slope_per_doubling(bits, signal_hz):
    frequency, power = model.output_spectrum(bits)
    figures = [model.band_sndr(frequency, power, signal_hz, (10, model.CLOCK_HZ / (2 * osr))).sndr_db for osr in OSRS]
    return np.polyfit(np.log2(OSRS), figures, 1)[0]


def test_second_order_slope_of_sqnr_against_osr():
    # 15 dB per doubling within 2 dB, which a first-order loop's 9 dB misses
    bits, signal_hz, params = ideal_bits()
    assert slope_per_doubling(bits, signal_hz) == pytest.approx(15, abs=2)

    currents = model.sine_currents(100e-9, signal_hz, CLOCKS)
    assert slope_per_doubling(first_order_bits(params, currents), signal_hz) == pytest.approx(9, abs=2)


def test_ideal_loop_sqnr_matches_the_quantisation_budget():
    bits, signal_hz, _ = ideal_bits(bin_number=83)
    assert model.sndr(bits, signal_hz).sndr_db == pytest.approx(80, abs=2.5)


@pytest.mark.parametrize("voltage", [-0.06, -0.02, 0.01, 0.05])
def test_mean_density_at_dc(voltage):
    params = model.nominal_params(1.8, 27, 200e3)
    code = model.null_code(params)
    current = (voltage + params.dac[code]) / (2 * params.rf)
    bits = model.Channel(params, noise=False).run(current, code, 40000)
    assert bits.mean() == pytest.approx(0.5 + voltage / (2 * params.full_scale), abs=1e-4)


def test_linear_ota_transfer_matches_the_gain_formula():
    gain = 1500.0
    output = np.linspace(-1, 1, 201)
    curve = (output, output / gain)
    transfer = model.OtaTransfer(curve, model.CS1, model.CD1, model.CI1)
    pole, share = model.integrator_terms(model.CS1, model.CD1, model.CI1, gain)
    for y, charge in ((0.1, 2e-13), (-0.3, -5e-13), (0.0, 1e-12)):
        assert transfer.step(y, charge) == pytest.approx(pole * y + share * charge / model.CI1, abs=1e-9)

    # the output stops at the ends of the measured transfer
    assert transfer.step(0.9, 1e-10) == pytest.approx(1.0)
    assert transfer.step(-0.9, -1e-10) == pytest.approx(-1.0)


def test_ota_transfer_rejects_a_falling_gain():
    output = np.linspace(-1, 1, 21)
    with pytest.raises(MeasurementError, match="gain is not positive"):
        model.OtaTransfer((output, -output), model.CS1, model.CD1, model.CI1)


def test_channel_with_linear_ota_curves_follows_the_leaky_integrators():
    gain = 800.0
    output = np.linspace(-1.5, 1.5, 301)
    base = model.nominal_params(1.8, 27, 200e3)
    by_gain = model.replace(base, ota_gain1=gain, ota_gain2=gain)
    by_curve = model.replace(base, ota_curve1=(output, output / gain), ota_curve2=(output, output / gain))
    currents = model.sine_currents(80e-9, 1000.0, 4096)
    first, second = model.Channel(by_gain, noise=False), model.Channel(by_curve, noise=False)
    for current in currents:
        first.step(current, 31)
        second.step(current, 31)
        assert second.y1 == pytest.approx(first.y1, abs=1e-9)
        assert second.y2 == pytest.approx(first.y2, abs=1e-9)


# ----------------------------------------------------------------------------
# Spectrum and SNDR
# ----------------------------------------------------------------------------

def test_spectrum_reads_a_sine_and_white_noise_at_their_power():
    rng = np.random.default_rng(3)
    signal_hz = 101 * model.CLOCK_HZ / CLOCKS
    sine = 0.3 * np.sin(2 * np.pi * signal_hz * np.arange(CLOCKS) / model.CLOCK_HZ)
    noise = 1e-3 * rng.standard_normal(CLOCKS)

    frequency, power = model.power_spectrum(sine)
    assert power[99:104].sum() == pytest.approx(0.3 ** 2 / 2, rel=1e-6)
    frequency, power = model.power_spectrum(noise)
    assert power.sum() == pytest.approx(1e-6, rel=0.03)


def test_sndr_of_a_sine_in_white_noise():
    # noise of 1e-6 V^2 spread over 0..fs/2, 1990 Hz of it in the band
    rng = np.random.default_rng(5)
    signal_hz = 83 * model.CLOCK_HZ / CLOCKS
    sine = 0.1 * np.sin(2 * np.pi * signal_hz * np.arange(CLOCKS) / model.CLOCK_HZ)
    in_band = 1e-6 * 1990 / (model.CLOCK_HZ / 2)
    expected = 10 * math.log10(0.1 ** 2 / 2 / in_band)
    for sigma, shift in ((1e-3, 0.0), (math.sqrt(2) * 1e-3, -3.01)):
        frequency, power = model.power_spectrum(sine + sigma * rng.standard_normal(CLOCKS))
        assert model.band_sndr(frequency, power, signal_hz).sndr_db == pytest.approx(expected + shift, abs=0.5)


def test_sndr_refuses_a_sine_that_is_not_coherent():
    bits, signal_hz, _ = ideal_bits()
    with pytest.raises(MeasurementError, match="not coherent"):
        model.sndr(bits, signal_hz * 1.001)


def test_sndr_refuses_a_sine_outside_the_band():
    bits, _, _ = ideal_bits()
    with pytest.raises(MeasurementError, match="outside the band"):
        model.sndr(bits, 301 * model.CLOCK_HZ / CLOCKS)


def test_sndr_refuses_a_garbled_stream():
    bits, signal_hz, _ = ideal_bits()
    garbled = bits.astype(float)
    garbled[100] = 0.5
    with pytest.raises(MeasurementError, match="other than 0 and 1"):
        model.sndr(garbled, signal_hz)
    with pytest.raises(MeasurementError, match="too short"):
        model.sndr(bits[:512], signal_hz)


def test_coherent_frequency_is_an_odd_bin():
    frequency = model.coherent_frequency(650.0, CLOCKS)
    assert frequency / (model.CLOCK_HZ / CLOCKS) == 83


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_block_gives_its_spectrum_power():
    bins = np.fft.rfftfreq(CLOCKS, 1 / model.CLOCK_HZ)
    flat = np.full(bins.size, 1e-12)
    params = model.nominal_params(1.8, 27, 200e3, noise_psd=(bins, flat))
    block = model.noise_block(params, np.random.default_rng(1), CLOCKS)
    assert np.var(block) == pytest.approx(1e-12 * model.CLOCK_HZ / 2, rel=0.05)

    # a band below 10 kHz only
    low = np.where(bins < 10e3, 4e-12, 0.0)
    params = model.nominal_params(1.8, 27, 200e3, noise_psd=(bins, low))
    block = model.noise_block(params, np.random.default_rng(2), CLOCKS)
    assert np.var(block) == pytest.approx(4e-12 * 10e3, rel=0.08)


def test_white_noise_is_its_rms():
    params = model.nominal_params(1.8, 27, 200e3, white_noise=2e-5)
    block = model.noise_block(params, np.random.default_rng(4), CLOCKS)
    assert np.std(block) == pytest.approx(2e-5, rel=0.02)


def test_doubled_cs1_lowers_ktc_noise_power_by_3_db():
    kt = model.BOLTZMANN * (model.NOISE_TEMP + 273.15)
    assert model.sampling_noise(model.CS1, 0.0) == pytest.approx(4 * kt / model.CS1, rel=1e-12)
    ratio = model.sampling_noise(2 * model.CS1, 0.0) / model.sampling_noise(model.CS1, 0.0)
    assert 10 * math.log10(ratio) == pytest.approx(-3.01, abs=0.01)

    # with Cd1 the share of the feedback capacitor stays
    with_cd = model.sampling_noise(2 * model.CS1, model.CD1) / model.sampling_noise(model.CS1, model.CD1)
    assert 10 * math.log10(with_cd) == pytest.approx(-3.2, abs=0.1)


def test_fold_keeps_the_power_of_a_white_spectrum():
    frequency = np.geomspace(1, 25e6, 800)
    density = np.full(frequency.size, 1e-16)
    bins = np.fft.rfftfreq(CLOCKS, 1 / model.CLOCK_HZ)
    folded = model.fold_spectrum(frequency, density, bins)
    assert np.trapezoid(folded, bins) == pytest.approx(1e-16 * 20e6, rel=0.02)


def test_fold_moves_an_image_to_its_alias():
    # 10 kHz of noise around 1.503 MHz lands around 3 fs - 1.503 MHz = 33 kHz
    frequency = np.geomspace(1, 25e6, 200000)
    density = np.where(np.abs(frequency - 1.503e6) < 5e3, 1e-12, 1e-24)
    bins = np.fft.rfftfreq(CLOCKS, 1 / model.CLOCK_HZ)
    folded = model.fold_spectrum(frequency, density, bins)
    near = np.abs(bins - 33e3) < 6e3
    assert np.trapezoid(folded[near], bins[near]) == pytest.approx(1e-12 * 10e3, rel=0.03)
    assert np.trapezoid(folded[~near], bins[~near]) < 1e-3 * 1e-12 * 10e3


def test_fold_refuses_a_short_spectrum():
    frequency = np.geomspace(1, 10e6, 200)
    bins = np.fft.rfftfreq(CLOCKS, 1 / model.CLOCK_HZ)
    with pytest.raises(MeasurementError, match="short of"):
        model.fold_spectrum(frequency, np.ones(200), bins)


def test_band_power_of_a_known_density():
    frequency = np.linspace(0, 256e3, 1001)
    assert model.band_power(frequency, np.full(1001, 2e-15)) == pytest.approx(2e-15 * 1990, rel=1e-9)


# ----------------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------------

def comparator_run(threshold, zone=0.0, falling_first=False, seed=0):
    period = 1 / model.CLOCK_HZ
    time = np.arange(0, 130 * period, period / 40)
    clock = np.where((time / period) % 1 < 0.5, 1.8, 0.0)
    ramp = 64 * period
    phase = np.minimum(time, 2 * ramp) / ramp
    difference = np.where(phase < 1, -5e-3 + 10e-3 * phase, 5e-3 - 10e-3 * (phase - 1))
    if falling_first:
        difference = -difference
    rng = np.random.default_rng(seed)

    # each decision is taken at the rising edge and held for the period
    decision = np.zeros_like(time)
    edges = np.arange(0, 130) * period
    for k, edge in enumerate(edges):
        level = np.interp(edge, time, difference)
        one = level > threshold if abs(level - threshold) >= zone / 2 else rng.random() < 0.5
        decision[(time > edge + 5e-9) & (time <= edge + period + 5e-9)] = 1.8 if one else 0.0
    return time, clock, difference, decision


@pytest.mark.parametrize("threshold", [1.2e-3, -0.7e-3])
@pytest.mark.parametrize("falling_first", [False, True])
def test_comparator_threshold_known_answer(threshold, falling_first):
    offset, zone = model.comparator_threshold(*comparator_run(threshold, falling_first=falling_first), 0.9)
    assert offset == pytest.approx(threshold, abs=0.1e-3)
    assert zone == 0.0


def test_comparator_zone_of_mixed_decisions():
    offset, zone = model.comparator_threshold(*comparator_run(0.5e-3, zone=2e-3, seed=7), 0.9)
    assert offset == pytest.approx(0.5e-3, abs=1e-3)
    assert 1e-3 < zone <= 2.2e-3


def test_comparator_that_never_flips_fails():
    time, clock, difference, decision = comparator_run(0.0)
    with pytest.raises(MeasurementError, match="same decision"):
        model.comparator_threshold(time, clock, difference, np.zeros_like(decision), 0.9)
    with pytest.raises(MeasurementError, match="zeros below"):
        model.comparator_threshold(time, clock, difference, 1.8 - decision, 0.9)


def tanh_ota(gain=1500.0, limit=1.2):
    vod = limit * np.tanh(np.linspace(-2.5, 2.5, 161))
    vid = np.arctanh(vod / limit) * limit / gain
    return vid, vod


def test_ota_transfer_gain_and_swing():
    vid, vod = tanh_ota()
    gain, swing, curve = model.ota_transfer(vid, vod)
    assert gain == pytest.approx(1500, rel=0.01)
    # the incremental gain of a tanh halves where it reaches 1/sqrt(2) of its limit
    assert swing == pytest.approx(1.2 / math.sqrt(2), rel=0.03)
    assert np.all(np.diff(curve[0]) > 0)

    # the order of the sweep does not matter
    gain_back, swing_back, _ = model.ota_transfer(vid[::-1], vod[::-1])
    assert (gain_back, swing_back) == pytest.approx((gain, swing))


def test_ota_transfer_swing_is_the_smaller_end():
    vid, vod = tanh_ota()
    low = vod < 0
    squeezed = np.where(low, vod * 0.5, vod)
    gain, swing, _ = model.ota_transfer(np.where(low, vid * 0.5, vid), squeezed)
    assert swing == pytest.approx(0.6 / math.sqrt(2), rel=0.05)
    gain, swing, _ = model.ota_transfer(-np.where(low, vid * 0.5, vid)[::-1], -squeezed[::-1])
    assert swing == pytest.approx(0.6 / math.sqrt(2), rel=0.05)


def test_ota_transfer_refuses_a_negative_gain():
    vid, vod = tanh_ota()
    with pytest.raises(MeasurementError, match="not positive"):
        model.ota_transfer(-vid, vod)


def test_sampled_gain_known_answer_and_unsettled_window():
    settled = (-0.04, 0.04)
    low = np.full(8, -0.04 * 0.99) + np.array([0, 1, -1, 0, 1, -1, 0, 0]) * 1e-5
    high = np.full(8, 0.04 * 0.99)
    assert model.sampled_gain(low, high, *settled) == pytest.approx(0.99, abs=1e-4)
    assert model.held_spread(np.array([1.0, -1.0]) * 1e-4, np.zeros(3)) == pytest.approx(1e-4 * math.sqrt(2 / 5))

    drifting = high + np.linspace(0, 2e-3, 8)
    with pytest.raises(MeasurementError, match="had not settled"):
        model.sampled_gain(low, drifting, *settled)
    with pytest.raises(MeasurementError, match="moves by only"):
        model.sampled_gain(low, high, 0.0, 1e-4)


def test_held_samples_at_the_falling_edges():
    period = 1 / model.CLOCK_HZ
    time = np.linspace(0, 10 * period, 10001)
    phase = np.where((time / period) % 1 < 0.5, 1.8, 0.0)
    value = time / period
    samples = model.held_samples(time, phase, value, 0.9, 2 * period, 6 * period)
    assert samples == pytest.approx([2.5, 3.5, 4.5, 5.5], abs=1e-3)


# ----------------------------------------------------------------------------
# Parameters from block tables
# ----------------------------------------------------------------------------

def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows) + "\n")


def chopper_run(time, vdd, chop="alternate", decisions=None):
    """ph2, both chopper controls and the bitstream of a made-up modulator run.

    ph2 is high from 0.55 to 0.95 of each period. The chopper swaps at 0.02
    of each period, with the crossed control rising 5 ns after the straight
    one falls. Decision k is made at 0.5 of period k and shows from 0.52.
    """
    period = 1 / model.CLOCK_HZ
    clock = np.floor(time / period).astype(int)
    place = (time / period) % 1
    ph2 = np.where((place > 0.55) & (place < 0.95), vdd, 0.0)
    state = clock % 2 == 0 if chop != "stuck" else np.ones_like(clock, dtype=bool)
    early = place < 0.02
    swap = np.where(early, ~np.roll(state, 0) & False, state)
    cross = np.where(early | (place < 0.02 + 5e-9 / period), False, ~state)
    if chop == "stuck":
        swap, cross = np.ones_like(state), np.zeros_like(state)
    if chop == "overlap":
        swap, cross = state, ~state | (place < 0.01)
    if decisions is None:
        decisions = np.arange(clock.max() + 2) % 3 == 0
    shown = np.where(place >= 0.52, clock, clock - 1)
    bs = np.where(decisions[np.maximum(shown, 0)], vdd, 0.0)
    return [ph2, np.where(swap, vdd, 0.0), np.where(cross, vdd, 0.0), bs]


FEEDBACK = {"offset": 40e-6, "gain": 0.999, "step": -0.16 - 300e-6, "leak": -600e-6,
            "chop": -5e-6, "chop_step": -120e-6, "chop_leak": -300e-6}


def feedback_run(time, vdd, terms, ratio, chop="alternate", clocks=48):
    """A made-up feedback run whose integrator 1 gathers the given terms each clock.

    The chopper, ph2 and the decisions are those of chopper_run. The held
    sample changes at 0.3 of each period, Ci1's voltage at 0.75, in ph2.
    """
    period = 1 / model.CLOCK_HZ
    rng = np.random.default_rng(7)
    decisions = rng.random(clocks + 2) < 0.45
    ph2, swap, cross, bs = chopper_run(time, vdd, chop=chop, decisions=decisions)
    held = 0.08 * np.sin(2 * np.pi * np.arange(clocks + 2) / 19.0)
    state = np.where(np.arange(clocks + 2) % 2 == 0, 1.0, -1.0) if chop == "alternate" else np.ones(clocks + 2)
    stored = np.zeros(clocks + 2)
    for n in range(clocks + 1):
        s, c, y1 = (1.0 if decisions[n] else -1.0), state[n], stored[n]
        gathered = (terms["offset"] + terms["gain"] * held[n] + terms["step"] * s + terms["leak"] * y1
                    + c * (terms["chop"] + terms["chop_step"] * s))
        stored[n + 1] = (y1 + gathered / ratio) / (1 - c * terms["chop_leak"] / ratio)
    clock = np.clip(np.floor(time / period - 0.75).astype(int) + 1, 0, clocks + 1)
    sample = np.clip(np.floor(time / period - 0.3).astype(int), 0, clocks + 1)
    return [ph2, swap, cross, bs, stored[clock], held[sample], stored[clock]]


def write_feedback(folder, vdd=1.8, ratio=2.0, terms=FEEDBACK, chop="alternate"):
    period = 1 / model.CLOCK_HZ
    time = np.linspace(0, 48 * period, 48 * 200 + 1)
    write_table(folder / "feedback.txt", ["time", "ph2", "chs", "chx", "bs", "stored", "held", "output"],
                np.column_stack([time] + feedback_run(time, vdd, terms, ratio, chop=chop)))
    write_table(folder / "feedback_setup.txt", ["start", "stop"], [[2.2 * period, 46.2 * period]])


def write_tables(folder, vdd=1.8, code=31, gain=0.99, cs1=14.4e-12, chop="alternate"):
    write_table(folder / "setup.txt", ["vdd", "temp", "code"], [[vdd, 27, code]])
    caps = {"cs1": cs1, "cd1": 1.28e-12, "ci1": 28.8e-12, "cs2": 2e-12, "cd2": 0.178e-12, "ci2": 4e-12}
    names = [f"{name}{side}" for name in caps for side in "pn"]
    write_table(folder / "caps.txt", names, [[caps[name[:-1]] for name in names]])

    dac = model.weak_inversion_dac(27)
    write_table(folder / "dac.txt", ["code", "vdiff"], [[c, -dac[c]] for c in range(64)])
    current = np.linspace(-200e-9, 200e-9, 101)
    write_table(folder / "tia_dc.txt", ["i-sweep", "vdiff"], [[i, 2 * 201e3 * i - dac[code]] for i in current])

    rows = []
    for vsw in np.linspace(-1.6, 1.6, 161):
        vod1, vod2 = 1.3 * math.tanh(vsw / 1.3), 1.4 * math.tanh(vsw / 1.4)
        rows.append([vsw, math.atanh(vod1 / 1.3) * 1.3 / 1364, vod1, math.atanh(vod2 / 1.4) * 1.4 / 1000, vod2])
    write_table(folder / "ota_dc.txt", ["v-sweep", "vid1", "vod1", "vid2", "vod2"], rows)

    frequency = np.geomspace(1, 25e6, 300)
    write_table(folder / "tia_noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"],
                [[f, 1e-7, 1e-7 / 4e5] for f in frequency])
    frequency = np.geomspace(1, 1.2e9, 400)
    write_table(folder / "ota_noise.txt", ["frequency", "onoise_spectrum"],
                [[f, 1e-9 * math.sqrt(1 + 1e9 / f)] for f in frequency])

    time, clock, difference, decision = comparator_run(0.2e-3)
    write_table(folder / "comp.txt", ["time", "clk", "vin", "q"], np.column_stack([time, clock, difference, decision]))

    period = 1 / model.CLOCK_HZ
    time = np.linspace(0, 48 * period, 48 * 200 + 1)
    phase = np.where((time / period) % 1 < 0.5, vdd, 0.0)
    held = np.where(time < 18 * period, -0.04, 0.04) * gain
    columns = chopper_run(time, vdd, chop=chop)
    write_table(folder / "sampling.txt", ["time", "ph1e", "vcs1", "vtia", "ph2", "chs", "chx", "bs"],
                np.column_stack([time, phase, held, held] + columns))
    write_table(folder / "sampling_setup.txt",
                ["low_start", "low_stop", "high_start", "high_stop", "low_current", "high_current"],
                [[9.75 * period, 17.75 * period, 37.75 * period, 45.75 * period,
                  (-0.04 + dac[code]) / 402e3, (0.04 + dac[code]) / 402e3]])
    write_feedback(folder, vdd, ratio=28.8e-12 / cs1, chop=chop)


def test_params_from_tables_known_answers(tmp_path):
    write_tables(tmp_path)
    params = model.params_from_tables(tmp_path)
    assert params.rf == pytest.approx(201e3, rel=1e-6)
    assert params.cs1 == pytest.approx(14.4e-12)
    assert params.full_scale == pytest.approx(0.16, rel=1e-3)
    assert params.dac == pytest.approx(model.weak_inversion_dac(27), abs=1e-9)
    assert params.sampled_gain == pytest.approx(0.99, abs=1e-4)
    assert params.comparator_offset == pytest.approx(0.2e-3, abs=0.1e-3)
    assert params.sources["ota1_gain_db"] == pytest.approx(20 * math.log10(1364), abs=0.05)
    assert params.sources["ota2_gain_db"] == pytest.approx(60.0, abs=0.05)
    assert params.sources["code"] == 31

    # white TIA noise of 1e-14 V^2/Hz held to 25 MHz: 20 MHz of it folds into 256 kHz
    to_pa = 1e12 / (2 * params.rf * params.sampled_gain)
    assert params.sources["tia_pa"] == pytest.approx(math.sqrt(1e-14 * 0.99 ** 2 * 1990) * to_pa, rel=0.01)
    alias = 1e-14 * 0.99 ** 2 * (20e6 / 256e3 - 1) * 1990
    assert params.sources["tia_alias_pa"] == pytest.approx(math.sqrt(alias) * to_pa, rel=0.03)
    assert params.sources["tia_noise_bench_pa"] == pytest.approx(0.25 * math.sqrt(1990), rel=0.01)
    ktc = model.sampling_noise(14.4e-12, 1.28e-12) / 256e3 * 1990
    assert params.sources["ktc_pa"] == pytest.approx(math.sqrt(ktc) * to_pa, rel=1e-6)


def test_a_slipped_cs1_moves_the_model(tmp_path):
    write_tables(tmp_path, cs1=1.44e-12)
    params = model.params_from_tables(tmp_path, noise=False)
    assert params.full_scale == pytest.approx(1.6, rel=1e-3)


def test_feedback_terms_from_the_run_known_answers(tmp_path):
    write_tables(tmp_path)
    params = model.params_from_tables(tmp_path)
    assert params.feedback_offset == pytest.approx(FEEDBACK["offset"], abs=1e-8)
    assert params.feedback_step == pytest.approx(FEEDBACK["step"] + params.full_scale, abs=1e-8)
    assert params.chopped_offset == pytest.approx(FEEDBACK["chop"], abs=1e-8)
    assert params.chopped_step == pytest.approx(FEEDBACK["chop_step"], abs=1e-8)
    assert params.chopped_leak == pytest.approx(FEEDBACK["chop_leak"], abs=1e-8)
    assert params.sources["feedback_gain"] == pytest.approx(FEEDBACK["gain"], abs=1e-6)
    assert params.sources["feedback_leak_ppm"] == pytest.approx(600, abs=0.01)
    assert params.sources["feedback_residual_uv"] < 1e-3
    assert params.sources["feedback_chopped"] == 1


def test_feedback_fit_in_both_chopper_orders():
    rng = np.random.default_rng(3)
    clocks = 64
    held = rng.uniform(-0.08, 0.08, clocks)
    decision = np.where(rng.random(clocks) < 0.5, 1.0, -1.0)
    before = rng.uniform(-0.2, 0.2, clocks)
    after = rng.uniform(-0.2, 0.2, clocks)
    for first in (1.0, -1.0):
        state = first * np.where(np.arange(clocks) % 2 == 0, 1.0, -1.0)
        gathered = (FEEDBACK["offset"] + FEEDBACK["gain"] * held + FEEDBACK["step"] * decision + FEEDBACK["leak"] * before
                    + state * (FEEDBACK["chop"] + FEEDBACK["chop_step"] * decision + FEEDBACK["chop_leak"] * after))
        terms = model.feedback_fit(held, decision, state, before, after, gathered)
        for name in model.FEEDBACK_TERMS:
            assert terms[name] == pytest.approx(FEEDBACK[name], abs=1e-9)

        # doubled chopper terms read double, and the output before and after are told apart
        doubled = gathered + state * (FEEDBACK["chop_step"] * decision)
        assert model.feedback_fit(held, decision, state, before, after, doubled)["chop_step"] == pytest.approx(
            2 * FEEDBACK["chop_step"], abs=1e-9)
        swapped = model.feedback_fit(held, decision, state, after, before, gathered)
        assert abs(swapped["chop_leak"] - FEEDBACK["chop_leak"]) > 1e-5


def test_feedback_fit_without_a_toggling_chopper_leaves_its_terms_out():
    clocks = 32
    held = np.linspace(-0.05, 0.05, clocks)
    decision = np.where(np.arange(clocks) % 3 == 0, 1.0, -1.0)
    output = np.cos(np.arange(clocks))
    gathered = held - 0.16 * decision
    terms = model.feedback_fit(held, decision, np.ones(clocks), output, output, gathered)
    assert not terms["chopped"]
    assert terms["chop_step"] == 0.0 and terms["chop_leak"] == 0.0
    assert terms["step"] == pytest.approx(-0.16, abs=1e-9)
    with pytest.raises(MeasurementError, match="four or more decisions of each sign"):
        model.feedback_fit(held, np.ones(clocks), np.ones(clocks), output, output, gathered)
    with pytest.raises(MeasurementError, match="matching"):
        model.feedback_fit(held[:-1], decision, np.ones(clocks), output, output, gathered)


def test_chopper_step_in_the_model_moves_sndr():
    params = model.nominal_params(1.8, 27, 200e3, chop_pattern=(1.0, -1.0))
    signal_hz = model.coherent_frequency(650, CLOCKS)
    currents = model.sine_currents(model.amplitude_at(-6), signal_hz, CLOCKS)

    def run(params):
        channel = model.Channel(params, noise=False)
        return model.sndr(np.array([channel.step(float(i), model.null_code(params)) for i in currents]), signal_hz).sndr_db

    clean = run(params)
    folded = run(replace(params, chopped_step=150e-6))
    held_still = run(replace(params, chopped_step=150e-6, chop_pattern=(1.0,)))
    assert clean - folded > 6
    assert abs(held_still - clean) < 1.5


@pytest.mark.parametrize("name", ["caps.txt", "dac.txt", "ota_dc.txt", "tia_noise.txt", "sampling_setup.txt",
                                  "feedback.txt", "feedback_setup.txt"])
def test_missing_block_table_fails_with_its_name(tmp_path, name):
    write_tables(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match=f"{name} is missing"):
        model.params_from_tables(tmp_path)


def test_garbled_block_table_names_file_and_line(tmp_path):
    write_tables(tmp_path)
    lines = (tmp_path / "tia_dc.txt").read_text().splitlines()
    lines[5] = lines[5].split()[0] + " nan?"
    (tmp_path / "tia_dc.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=r"tia_dc.txt line 6"):
        model.params_from_tables(tmp_path)


def test_dac_table_without_every_code_fails(tmp_path):
    write_tables(tmp_path)
    lines = (tmp_path / "dac.txt").read_text().splitlines()
    (tmp_path / "dac.txt").write_text("\n".join(lines[:40]) + "\n")
    with pytest.raises(MeasurementError, match="each code"):
        model.params_from_tables(tmp_path)


def test_leaving_out_one_noise_source(tmp_path):
    write_tables(tmp_path)
    params = model.params_from_tables(tmp_path)
    quieter = params.without_noise("ota")
    assert set(quieter.noise_parts) == {"tia", "tia_alias"}
    assert np.all(quieter.noise_psd[1] <= params.noise_psd[1])
    assert params.without_noise("ktc").white_noise == 0
    with pytest.raises(MeasurementError, match="no noise source"):
        params.without_noise("shot")


# ----------------------------------------------------------------------------
# Chopped OTA noise
# ----------------------------------------------------------------------------

def test_chopping_moves_low_frequency_noise_to_half_the_clock():
    clocks = 65536
    bins = np.fft.rfftfreq(clocks, 1 / model.CLOCK_HZ)
    density = 1e-12 / np.maximum(bins, 100.0) + 1e-18
    params = model.nominal_params(1.8, 27.0, 200e3, noise_psd=(bins, density))
    noise = model.noise_block(params, np.random.default_rng(3), clocks)
    signs = np.where(np.arange(clocks) % 2 == 0, 1.0, -1.0)

    def in_band(sequence):
        spectrum = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / (clocks * model.CLOCK_HZ)
        keep = (bins >= model.BAND_HZ[0]) & (bins <= model.BAND_HZ[1])
        return spectrum[keep].sum() * (bins[1] - bins[0])

    expected = model.band_power(bins, model.chopped(density))
    assert in_band(signs * noise) == pytest.approx(expected, rel=0.2)
    assert in_band(noise) > 100 * in_band(signs * noise)


def test_chopping_by_a_general_pattern():
    bins = np.linspace(0, model.CLOCK_HZ / 2, 1025)
    density = np.where(bins < 10e3, 1.0, 0.01)
    assert model.chopped(density, (1.0,)) == pytest.approx(density)
    assert model.chopped(density, (1.0, -1.0)) == pytest.approx(density[::-1])
    assert model.chopped(density, (-1.0, 1.0)) == pytest.approx(density[::-1])

    # two clocks each way move the low band to a quarter of the clock
    quarter = model.chopped(density, (1.0, 1.0, -1.0, -1.0))
    near = np.argmin(np.abs(bins - model.CLOCK_HZ / 4))
    assert quarter[near] == pytest.approx(0.5 * 1.0 + 0.5 * 0.01, rel=0.05)
    assert quarter[0] == pytest.approx(0.01, rel=0.05)
    with pytest.raises(MeasurementError, match="signs"):
        model.chopped(density, (1.0, 0.0))


# ----------------------------------------------------------------------------
# Chopper and held samples from a transistor run
# ----------------------------------------------------------------------------

def chopper_columns(chop, clocks=24):
    period = 1 / model.CLOCK_HZ
    time = np.linspace(0, clocks * period, clocks * 400 + 1)
    return time, chopper_run(time, 1.8, chop=chop)


def test_chopper_states_gap_and_pattern_of_a_toggling_run():
    time, (ph2, swap, cross, _) = chopper_columns("alternate")
    period = 1 / model.CLOCK_HZ
    states = model.chopper_states(time, ph2, swap, cross, 0.9, 2 * period, 22 * period)
    assert states.tolist() == [1, -1] * 10
    assert model.chopper_pattern(states) == (1.0, -1.0)
    gap = model.chopper_gap(time, swap, cross, 0.9, 2 * period, 22 * period)
    assert gap == pytest.approx(0.02 * period, rel=0.02)


def test_a_stuck_or_broken_chopper_gives_no_pattern():
    time, (ph2, swap, cross, _) = chopper_columns("stuck")
    period = 1 / model.CLOCK_HZ
    states = model.chopper_states(time, ph2, swap, cross, 0.9, 2 * period, 22 * period)
    assert set(states.tolist()) == {1}
    assert model.chopper_pattern(states) == (1.0,)
    assert model.chopper_gap(time, swap, cross, 0.9, 2 * period, 22 * period) is None

    # both sets on in a transfer phase, or a swap that does not repeat
    assert model.chopper_pattern([1, -1, 0, -1, 1, -1, 1, -1]) is None
    assert model.chopper_pattern([1, -1, 1, 1, -1, 1, -1, -1, 1, 1, -1, -1]) is None


def test_chopper_overlap_reads_a_negative_gap():
    period = 1 / model.CLOCK_HZ
    time = np.linspace(0, 8 * period, 80001)
    place = (time / period) % 1
    state = np.floor(time / period) % 2 == 0
    swap = np.where(state, 1.8, 0.0)
    cross = np.where(~state | (place < 0.01), 1.8, 0.0)
    gap = model.chopper_gap(time, swap, cross, 0.9, 0, 8 * period)
    assert gap == pytest.approx(-0.01 * period, rel=0.05)
    with pytest.raises(MeasurementError, match="fewer than four"):
        model.chopper_states(time, np.zeros_like(time), swap, cross, 0.9, 0, 8 * period)


def test_held_steps_known_answer_in_both_orders():
    latest = np.array([1, -1, -1, 1, 1, 1, -1, -1, 1, -1], dtype=float)
    before = np.array([-1, 1, -1, -1, 1, 1, 1, -1, -1, -1], dtype=float)
    noise = np.array([1, -1, 1, -1, -1, 1, -1, 1, 1, -1], dtype=float) * 2e-6
    low = -0.04 + 70e-6 * latest + 20e-6 * before + noise
    high = 0.04 + 70e-6 * before + 20e-6 * latest
    signs_low, signs_high = np.column_stack([latest, before]), np.column_stack([before, latest])
    steps, residual = model.held_steps((low, high), (signs_low, signs_high))
    assert steps == pytest.approx((70e-6, 20e-6), abs=2e-6)
    assert residual < 3e-6
    steps, _ = model.held_steps((high, low), (signs_high, signs_low))
    assert steps == pytest.approx((70e-6, 20e-6), abs=2e-6)

    # one tap alone leaves the other's move as spread
    steps, residual = model.held_steps((low, high), (latest, before))
    assert residual > 10e-6
    with pytest.raises(MeasurementError, match="four or more"):
        model.held_steps((low[:3],), (signs_low[:3],))


def test_a_held_step_acts_as_a_change_of_full_scale():
    params = model.nominal_params(1.8, 27.0, 200e3)
    code = model.null_code(params)
    current = 60e-9
    step = 0.2 * params.full_scale
    expected = 0.5 + params.tia_output(current, code) / (2 * (params.full_scale - step))
    for steps in ((step,), (0.5 * step, 0.5 * step)):
        bits = model.Channel(replace(params, held_steps=steps), noise=False).run(current, code, 8192)
        assert bits[64:].mean() == pytest.approx(expected, abs=2e-3)


def test_params_take_the_chopper_and_held_step_from_the_run(tmp_path):
    write_tables(tmp_path)
    chopped = model.params_from_tables(tmp_path)
    assert chopped.chop_pattern == (1.0, -1.0)
    assert chopped.sources["chopper_period"] == 2
    assert max(abs(step) for step in chopped.held_steps) < 1e-9
    assert chopped.sources["held_pa"] == pytest.approx(0.0, abs=1e-6)

    write_tables(tmp_path, chop="stuck")
    stuck = model.params_from_tables(tmp_path)
    assert stuck.chop_pattern == (1.0,)
    assert stuck.sources["chopper_period"] == 1
    # the flicker corner of the made-up OTA lies at 1 GHz, so flicker rules the band
    assert stuck.sources["ota_pa"] > 3 * chopped.sources["ota_pa"]

    write_tables(tmp_path, chop="overlap")
    overlapping = model.params_from_tables(tmp_path)
    assert overlapping.chop_pattern is None
    assert overlapping.sources["chopper_gap_ns"] < 0
