# ---------------------------------------------------------------------
# test_acp.py  O-QPSK signal and adjacent-channel power
# ---------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.integrate import quad

from schivo import (
    CHIP_RATE,
    acp_dbc,
    adjacent_power_dbc,
    band_power,
    chip_sequences,
    oqpsk_half_sine,
    random_symbols,
    reference_signal,
    spectrum,
    spread,
)
from schivo.acp import REFERENCE_SYMBOLS, SAMPLES_PER_CHIP

SEEDS = range(5)

# tone grid, 100 kHz bins
TONE_RATE = 32e6
TONE_SEGMENT = 320
TONE_BIN = TONE_RATE / TONE_SEGMENT

# Tones sit on bin centres at least 3 bins apart, so the Hann window puts
# each one into its own 3 bins with no cross terms between tones.
TONES = {
    0.0:     0.5,
    0.4e6:   0.3,
    -0.7e6:  0.2,
    5.2e6:   1e-4,
    -4.6e6:  3e-4,
    2.5e6:   1e-2,
    -8.0e6:  1e-2,
}

SYMBOL_ONE = "11101101100111000011010100100010"
SYMBOL_EIGHT = "10001100100101100000011101111011"


def _tones(count=32 * TONE_SEGMENT):
    samples = np.arange(count)
    signal = np.zeros(count, dtype=complex)
    for phase, (freq, power) in enumerate(TONES.items()):
        cycles = round(freq / TONE_BIN)
        signal += math.sqrt(power) * np.exp(1j * (2.0 * np.pi * cycles * samples / TONE_SEGMENT + phase))
    return signal


def _chips(text):
    return np.array([int(chip) for chip in text])


# ---------------------------------------------------------------------
# Known band powers
# ---------------------------------------------------------------------

def test_spectrum_sums_to_mean_power():
    signal = _tones()
    freq, psd = spectrum(signal, TONE_RATE, segment=TONE_SEGMENT)
    assert np.all(np.diff(freq) > 0.0)
    assert freq[1] - freq[0] == pytest.approx(TONE_BIN)
    assert np.sum(psd) * TONE_BIN == pytest.approx(sum(TONES.values()), rel=1e-9)
    assert np.sum(psd) * TONE_BIN == pytest.approx(np.mean(np.abs(signal) ** 2), rel=1e-9)


def test_band_power_of_tones():
    freq, psd = spectrum(_tones(), TONE_RATE, segment=TONE_SEGMENT)
    assert band_power(freq, psd, 0.0, 2e6) == pytest.approx(1.0, rel=1e-9)
    assert band_power(freq, psd, 5e6, 2e6) == pytest.approx(1e-4, rel=1e-9)
    assert band_power(freq, psd, -5e6, 2e6) == pytest.approx(3e-4, rel=1e-9)


def test_acp_of_tones():
    lower = 10.0 * math.log10(3e-4)
    upper = -40.0
    signal = _tones()
    assert adjacent_power_dbc(signal, TONE_RATE, segment=TONE_SEGMENT) == pytest.approx((lower, upper), abs=0.01)
    assert acp_dbc(signal, TONE_RATE, segment=TONE_SEGMENT) == pytest.approx(lower, abs=0.01)

    # mirrored spectrum
    mirror = np.conj(signal)
    assert adjacent_power_dbc(mirror, TONE_RATE, segment=TONE_SEGMENT) == pytest.approx((upper, lower), abs=0.01)
    assert acp_dbc(mirror, TONE_RATE, segment=TONE_SEGMENT) == pytest.approx(lower, abs=0.01)


def test_band_power_flat():
    freq = (np.arange(200) - 100) * 1e4
    psd = np.full(freq.size, 2.5e-9)
    assert band_power(freq, psd, 0.0, 3e5) == pytest.approx(7.5e-4, rel=1e-12)
    assert band_power(freq, psd, 1234.0, 3e5) == pytest.approx(7.5e-4, rel=1e-12)
    assert band_power(freq, psd, -4321.0, 123456.0) == pytest.approx(2.5e-9 * 123456.0, rel=1e-12)


def test_band_power_edges_mid_bin():
    freq = np.arange(10.0)
    psd = np.arange(1.0, 11.0)

    # 2.25 to 5.8: a quarter of bin 2, bins 3 to 5, 0.3 of bin 6
    assert band_power(freq, psd, 4.025, 3.55) == pytest.approx(0.25 * 3 + 4 + 5 + 6 + 0.3 * 7, abs=1e-12)
    assert band_power(freq, psd, 3.25, 0.3) == pytest.approx(0.3 * 4, abs=1e-12)
    assert band_power(freq, psd, 4.5, 10.0) == pytest.approx(55.0, abs=1e-12)


# ---------------------------------------------------------------------
# Ideal O-QPSK signal
# ---------------------------------------------------------------------

def test_chip_sequences():
    sequences = chip_sequences()
    assert sequences.shape == (16, 32)
    assert "".join(map(str, sequences[0])) == "11011001110000110101001000101110"
    assert np.array_equal(sequences[1], _chips(SYMBOL_ONE))
    assert np.array_equal(sequences[8], _chips(SYMBOL_EIGHT))
    assert len({tuple(row) for row in sequences}) == 16


def test_spread_follows_the_symbols():
    assert np.array_equal(spread([1, 8]), np.r_[_chips(SYMBOL_ONE), _chips(SYMBOL_EIGHT)])


@pytest.mark.parametrize("samples_per_chip", [16, SAMPLES_PER_CHIP])
def test_envelope_is_constant(samples_per_chip):
    chips = spread(random_symbols(20, seed=3))
    signal = oqpsk_half_sine(chips, samples_per_chip)
    assert signal.size == (chips.size + 1) * samples_per_chip

    # from the first Q chip to the end of the last I chip
    steady = signal[samples_per_chip:chips.size * samples_per_chip + 1]
    assert np.max(np.abs(np.abs(steady) - 1.0)) < 1e-9
    assert np.mean(np.abs(steady) ** 2) == pytest.approx(1.0, abs=1e-9)

    # one chip of ramp at each end
    assert np.mean(np.abs(signal) ** 2) == pytest.approx(chips.size / (chips.size + 1), rel=1e-12)


def test_chips_map_to_rails():
    chips = np.array([1, 0, 0, 1, 1, 1, 0, 0])
    samples_per_chip = 4
    signal = oqpsk_half_sine(chips, samples_per_chip)
    levels = 2.0 * chips - 1.0

    # pulse peaks, Q one chip behind I
    peaks = np.arange(1, chips.size + 1) * samples_per_chip
    assert signal.real[peaks[0::2]] == pytest.approx(levels[0::2], abs=1e-12)
    assert signal.imag[peaks[1::2]] == pytest.approx(levels[1::2], abs=1e-12)
    assert signal.imag[peaks[0::2]] == pytest.approx(np.zeros(4), abs=1e-12)


def test_reference_signal_is_seeded():
    signal, rate = reference_signal(10, seed=1)
    again, _ = reference_signal(10, seed=1)
    other, _ = reference_signal(10, seed=2)
    assert rate == CHIP_RATE * SAMPLES_PER_CHIP
    assert signal.size == (10 * 32 + 1) * SAMPLES_PER_CHIP
    assert np.array_equal(signal, again)
    assert not np.array_equal(signal, other)
    assert np.array_equal(random_symbols(10, seed=1), np.random.default_rng(1).integers(0, 16, size=10))


# ---------------------------------------------------------------------
# Closed form for random chips
# ---------------------------------------------------------------------

CHIP_PERIOD = 1.0 / CHIP_RATE


def _msk_density(freq):
    # [cos(2 pi f Tc) / (1 - 16 f^2 Tc^2)]^2, written with sinc to avoid
    # the 0/0 at 4 f Tc = +-1
    u = 4.0 * freq * CHIP_PERIOD
    return (np.pi / 4.0 * (np.sinc((u + 1.0) / 2.0) + np.sinc((u - 1.0) / 2.0))) ** 2


def _closed_form_dbc():
    main = quad(_msk_density, -1e6, 1e6, points=[-0.5e6, 0.5e6], limit=200)[0]
    adjacent = quad(_msk_density, 4e6, 6e6, points=[4.5e6, 5.5e6], limit=200)[0]
    return 10.0 * math.log10(adjacent / main)


@pytest.fixture(scope="module")
def random_chip_sides():
    rate = CHIP_RATE * SAMPLES_PER_CHIP
    sides = []
    for seed in SEEDS:
        chips = np.random.default_rng(seed).integers(0, 2, size=32 * REFERENCE_SYMBOLS)
        sides.append(adjacent_power_dbc(oqpsk_half_sine(chips), rate))
    return np.array(sides)


def test_closed_form():
    freq = np.array([0.0, 0.3e6, 1.2e6, 5e6, 5.3e6])
    u = 4.0 * freq * CHIP_PERIOD
    direct = (np.cos(np.pi * u / 2.0) / (1.0 - u ** 2)) ** 2
    assert _msk_density(freq) == pytest.approx(direct, rel=1e-12)
    assert _msk_density(0.5e6) == pytest.approx((np.pi / 4.0) ** 2, rel=1e-12)
    assert _closed_form_dbc() == pytest.approx(-39.991, abs=0.001)


def test_random_chips_match_closed_form(random_chip_sides):
    # Over 20 seeds one side varied by 0.033 dB (standard deviation), so the
    # mean of 10 sides is good to 0.010 dB. Sampling the pulse at 128 a chip
    # adds 0.010 dB. The limit is that bias and three standard deviations.
    assert np.mean(random_chip_sides) == pytest.approx(_closed_form_dbc(), abs=0.04)

    # The worse side sat 0.013 dB above the mean side and varied by 0.030 dB.
    worse = random_chip_sides.max(axis=1)
    assert np.max(np.abs(worse - _closed_form_dbc())) < 0.12


# ---------------------------------------------------------------------
# Seeds
# ---------------------------------------------------------------------

def test_reference_acp_over_seeds():
    # Seeds 0 to 4 spanned 0.069 dB (-40.606 to -40.537 dBc) at 1000 symbols.
    figures = [acp_dbc(*reference_signal(seed=seed)) for seed in SEEDS]
    assert np.ptp(figures) < 0.2


# ---------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------

GOOD = np.exp(2j * np.pi * 0.01 * np.arange(4096))


@pytest.mark.parametrize("signal, rate, message", [
    ([], 32e6, "signal is empty"),
    (np.r_[GOOD[:-1], np.nan], 32e6, "NaN or infinite"),
    (np.r_[GOOD[:-1], np.inf], 32e6, "NaN or infinite"),
    (np.ones((2, 4096)), 32e6, "1-D"),
    (1.0, 32e6, "1-D"),
    (GOOD[:1000], 32e6, "shorter than one Welch segment"),
    (GOOD, 0.0, "sample_rate must be positive"),
    (GOOD, -32e6, "sample_rate must be positive"),
    (GOOD, np.nan, "sample_rate contains NaN"),
    (GOOD, 12e6, "past the Nyquist edge"),
    (GOOD, 11e6, "past the Nyquist edge"),
])
def test_garbled_signal_raises(signal, rate, message):
    with pytest.raises(ValueError, match=message):
        acp_dbc(signal, rate, segment=1024)


def test_garbled_bands_raise():
    freq = np.arange(10.0)
    psd = np.ones(10)
    with pytest.raises(ValueError, match="reaches past the spectrum"):
        band_power(freq, psd, 9.0, 2.0)
    with pytest.raises(ValueError, match="equal steps"):
        band_power(freq ** 2, psd, 4.0, 2.0)
    with pytest.raises(ValueError, match="width must be positive"):
        band_power(freq, psd, 4.0, 0.0)
    with pytest.raises(ValueError, match="lengths differ"):
        band_power(freq, psd[:-1], 4.0, 2.0)
    with pytest.raises(ValueError, match="bands overlap"):
        acp_dbc(GOOD, 32e6, offset=1e6, segment=1024)


def test_garbled_chips_raise():
    with pytest.raises(ValueError, match="symbols must hold"):
        spread([3, 16])
    with pytest.raises(ValueError, match="chips must hold"):
        oqpsk_half_sine([0, 1, 2])
    with pytest.raises(ValueError, match="samples_per_chip"):
        oqpsk_half_sine([0, 1], samples_per_chip=1.5)
    with pytest.raises(ValueError, match="segment"):
        spectrum(GOOD, 32e6, segment=0)
