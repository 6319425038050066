"""Tests of the measurement code"""
import numpy as np
import pytest

from tools import measure
from tools.measure import MeasureError

F = 2e6


def record(components, stop=20e-6, points=40001):
    t = np.linspace(0, stop, points)
    z = sum(a * np.exp(2j * np.pi * f * t) for f, a in components)
    return t, z


# tone

def test_tone_complex_amplitude_and_sign_of_frequency():
    t, z = record([(F, 0.3), (-F, 0.01j)])
    assert abs(measure.tone(t, z, F, 10e-6, 20e-6) - 0.3) < 1e-4
    assert abs(measure.tone(t, z, -F, 10e-6, 20e-6) - 0.01j) < 1e-4


def test_tone_real_cosine_splits_in_halves():
    t = np.linspace(0, 10e-6, 20001)
    x = 0.8 * np.cos(2 * np.pi * F * t)
    assert abs(abs(measure.tone(t, x, F, 0, 10e-6)) - 0.4) < 1e-4


def test_tone_rejects_incoherent_window_and_bad_input():
    t, z = record([(F, 1)])
    with pytest.raises(MeasureError):
        measure.tone(t, z, F, 10e-6, 15.1e-6)
    with pytest.raises(MeasureError):
        measure.tone(t, z, F, 10e-6, 30e-6)
    z[5] = np.nan
    with pytest.raises(MeasureError):
        measure.tone(t, z, F, 10e-6, 20e-6)
    with pytest.raises(MeasureError):
        measure.tone(t[::-1], z, F, 10e-6, 20e-6)


# IM3

@pytest.mark.parametrize("low, high", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_im3_takes_the_worse_product_in_either_order(low, high):
    t, z = record([(1.9e6, 0.5), (2.1e6, 0.4), (1.7e6, low), (2.3e6, high)])
    got = measure.im3_dbc(t, z, 1.9e6, 2.1e6, 10e-6, 20e-6)
    assert got == pytest.approx(20 * np.log10(3e-3 / 0.4), abs=0.01)


def test_im3_fails_without_tones():
    t, z = record([(1.7e6, 1e-3)])
    with pytest.raises(MeasureError):
        measure.im3_dbc(t, z * 0, 1.9e6, 2.1e6, 10e-6, 20e-6)


# edges, centre, ripple

def bandpass(f, f0=2.1e6, q=2.0):
    s = 1j * f / f0
    return s / q / (s * s + s / q + 1)


def test_band_edges_of_a_second_order_bandpass():
    f = np.linspace(0.2e6, 6e6, 3001)
    low, high = measure.band_edges(f, bandpass(f))
    # -3 dB edges of H = (s/Q)/(s^2 + s/Q + 1): f0 (sqrt(1 + 1/4Q^2) -+ 1/2Q)
    root = np.sqrt(1 + 1 / 16)
    assert low == pytest.approx(2.1e6 * (root - 0.25), rel=2e-3)
    assert high == pytest.approx(2.1e6 * (root + 0.25), rel=2e-3)
    assert measure.centre(f, bandpass(f)) == pytest.approx(2.1e6 * root, rel=2e-3)


def test_band_edges_fail_when_the_sweep_misses_an_edge():
    f = np.linspace(1.8e6, 6e6, 501)
    with pytest.raises(MeasureError):
        measure.band_edges(f, bandpass(f))
    with pytest.raises(MeasureError):
        measure.band_edges(f, np.zeros(len(f)))


def test_ripple_over_the_band():
    f = np.linspace(1e6, 3e6, 201)
    mag = 10 ** ((f - 2e6) / 1e6 * 0.5 / 20)
    assert measure.ripple_db(f, mag, 1.5e6, 2.5e6) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.ripple_db(f, mag, 0.5e6, 2.5e6)


def flat_band(f, fc, bump_at, dip_at, bump_db=0.3, dip_db=0.2):
    """Flat top between steep skirts, edges fc -+ 0.325 fc, one bump and one dip inside"""
    skirt = 1 / np.sqrt(1 + ((f - fc) / (0.325 * fc)) ** 32)
    width = 0.02 * fc
    shape_db = (bump_db * np.exp(-((f - bump_at * fc) / width) ** 2)
                - dip_db * np.exp(-((f - dip_at * fc) / width) ** 2))
    return skirt * 10 ** (shape_db / 20)


@pytest.mark.parametrize("bump_at, dip_at", [(0.85, 1.15), (1.15, 0.85)])
def test_centred_ripple_takes_the_bump_and_dip_in_either_order(bump_at, dip_at):
    f = np.linspace(0.2e6, 6e6, 5801)
    # the skirts droop under 0.001 dB at 0.75 and 1.25 fc
    assert measure.centred_ripple_db(f, flat_band(f, 2e6, bump_at, dip_at)) == pytest.approx(0.5, abs=2e-3)


def test_centred_ripple_follows_the_response_to_its_own_centre():
    f = np.linspace(0.2e6, 6e6, 5801)
    # a dip at 1.4 fc lies outside 0.75..1.25 fc, and inside 0.5..1.5 fc
    moved = flat_band(f, 1.45e6, 0.85, 1.4, bump_db=0.3, dip_db=0.4)
    assert measure.centred_ripple_db(f, moved) == pytest.approx(0.3, abs=2e-3)
    # the fixed 1.5..2.5 MHz band of the same response reads the skirt instead
    assert measure.ripple_db(f, moved, 1.5e6, 2.5e6) > 20


def test_centred_ripple_fails_on_bad_input():
    f = np.linspace(0.2e6, 6e6, 581)
    assert measure.centred_ripple_db(f, bandpass(f)) > 0
    with pytest.raises(MeasureError):
        measure.centred_ripple_db(f, bandpass(f), low=1.25, high=0.75)
    with pytest.raises(MeasureError):
        measure.centred_ripple_db(f, bandpass(f)[:-1])
    with pytest.raises(MeasureError):
        measure.centred_ripple_db(f[f > 2.5e6], bandpass(f[f > 2.5e6]))
    garbled = bandpass(f)
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        measure.centred_ripple_db(f, garbled)


@pytest.mark.parametrize("order", [0, 1])
def test_image_rejection_takes_the_worse_output_in_either_order(order):
    wanted, image = [1.0, 0.9], [0.01, 0.03]
    if order:
        wanted, image = wanted[::-1], image[::-1]
    assert measure.image_rejection_db(wanted, image) == pytest.approx(20 * np.log10(30), abs=1e-9)
    with pytest.raises(MeasureError):
        measure.image_rejection_db([1.0], [])


# noise referral

def test_noise_referral_by_both_input_pairs():
    f = np.linspace(1e6, 3e6, 401)
    psd = np.full(len(f), 4e-16)
    gain_i = np.full(len(f), 0.6 + 0.0j)
    gain_q = np.full(len(f), 0.8j)
    # |A_I|^2 + |A_Q|^2 = 1: 2e-8 V/rtHz over 1 MHz is 20 uV
    got = measure.input_noise_rms(f, psd, gain_i, gain_q, 1.5e6, 2.5e6)
    assert got == pytest.approx(20e-6, rel=1e-6)
    # with the I gain alone the referral would read 33 uV
    assert measure.input_noise_rms(f, psd, gain_i, 0 * gain_q + 1e-9, 1.5e6, 2.5e6) > 30e-6


def test_noise_referral_fails_on_bad_input():
    f = np.linspace(1e6, 3e6, 11)
    with pytest.raises(MeasureError):
        measure.input_noise_rms(f, -np.ones(11), np.ones(11), np.ones(11), 1.5e6, 2.5e6)
    with pytest.raises(MeasureError):
        measure.input_noise_rms(f, np.ones(10), np.ones(11), np.ones(11), 1.5e6, 2.5e6)


# settling

def test_last_exit_settles_after_the_event():
    t = np.linspace(0, 50e-6, 5001)
    x = 1 - np.exp(-np.maximum(t - 10e-6, 0) / 2e-6)
    # enters the 5 % band at 10 us + 2 us ln 20
    got = measure.last_exit(t, x, 1.0, 0.05, 10e-6)
    assert got == pytest.approx(2e-6 * np.log(20), rel=1e-3)


def test_last_exit_before_the_event_is_zero_and_never_settling_fails():
    t = np.linspace(0, 50e-6, 501)
    x = np.ones(len(t))
    assert measure.last_exit(t, x, 1.0, 0.05, 20e-6) == 0.0
    # a record that ends far from the conducting reference gives no figure
    with pytest.raises(MeasureError):
        measure.last_exit(t, 1e-6 * x, 1.0, 0.05, 20e-6)


def test_last_exit_counts_a_late_excursion():
    t = np.linspace(0, 50e-6, 5001)
    x = np.ones(len(t))
    x[(t > 30e-6) & (t < 31e-6)] = 0.5
    assert measure.last_exit(t, x, 1.0, 0.05, 5e-6) == pytest.approx(26e-6, abs=0.02e-6)


# average

def test_average_on_a_non_uniform_axis():
    t = np.array([0, 1e-6, 1.5e-6, 4e-6, 5e-6])
    x = 2 * t
    assert measure.average(t, x, 1e-6, 5e-6) == pytest.approx(6e-6)
    with pytest.raises(MeasureError):
        measure.average(t, x, 1e-6, 6e-6)


# stability

def probe_readings(f, gain, z_out, z_in):
    """Middlebrook probe readings of a loop with a driving impedance and a load"""
    a = gain / (1 + 1j * f / 1e5)
    # voltage injection: v_x = -a v_y - z_out i, i = v_y / z_in
    v_y = np.ones(len(f), dtype=complex)
    v_x = -a * v_y - z_out * v_y / z_in
    # current injection of 1 A into y: v = z_in (i + 1), v = -a v - z_out i
    i_probe = -(1 + a) * z_in / (z_out + (1 + a) * z_in)
    return a, v_x, v_y, i_probe


def test_loop_gain_with_loading_on_both_sides():
    f = np.logspace(2, 9, 141)
    a, v_x, v_y, i_probe = probe_readings(f, 1000, 5e3, 20e3)
    expected = a * 20e3 / (20e3 + 5e3)
    assert np.allclose(measure.loop_gain(v_x, v_y, i_probe), expected, rtol=1e-9)


def test_phase_margin_of_two_poles():
    f = np.logspace(2, 9, 701)
    loop = 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))
    # unity near 786 kHz: 180 - 90 - atan(0.786) = 51.8 deg
    unity = 786e3
    expected = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 1e6))
    assert measure.phase_margin(f, loop) == pytest.approx(expected, abs=0.3)


def test_phase_margin_fails_without_crossing():
    f = np.logspace(2, 9, 71)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, 0.5 / (1 + 1j * f / 1e3))
    with pytest.raises(MeasureError):
        measure.phase_margin(f, 1e9 * np.ones(len(f)))


# trim search

def test_search_finds_the_nearest_code_in_five_steps():
    law = {c: 1.5e6 * 1.038 ** c for c in range(16)}
    calls = []

    def f0(code):
        calls.append(code)
        return law[code]

    code, value, _ = measure.search_code(f0, 2e6)
    best = min(law, key=lambda c: abs(law[c] - 2e6))
    assert code == best and value == law[best]
    assert len(calls) <= 5


@pytest.mark.parametrize("shift", [-0.003, +0.003])
def test_search_picks_the_nearer_neighbour_either_way(shift):
    law = {c: 2e6 * (1 + 0.04 * (c - 8)) for c in range(16)}
    law[8] = 2e6 * (1 + 0.02 + shift)
    law[7] = 2e6 * (1 - 0.02 + shift)
    code, _, _ = measure.search_code(lambda c: law[c], 2e6)
    assert code == (7 if shift > 0 else 8)


def test_search_ends_at_the_range_limits_and_rejects_a_falling_law():
    assert measure.search_code(lambda c: 1e6 + c, 2e6)[0] == 15
    assert measure.search_code(lambda c: 3e6 + c, 2e6)[0] == 0
    with pytest.raises(MeasureError):
        measure.search_code(lambda c: 3e6 - 1e5 * c, 2e6)
    with pytest.raises(MeasureError):
        measure.search_code(lambda c: float("nan"), 2e6)
