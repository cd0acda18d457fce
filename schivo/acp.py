# ---------------------------------------------------------------------
# acp.py  O-QPSK test signal and adjacent-channel power
# ---------------------------------------------------------------------

import math

import numpy as np
from scipy.signal import welch

from schivo.measure import _positive, _same_length, _scalar, _values

CHIP_RATE         = 2.0e6
OFFSET            = 5.0e6
BANDWIDTH         = 2.0e6
REFERENCE_SYMBOLS = 1000
SEGMENT           = 32768

# Sampled half-sine pulses alias coherently, because every chip carries the
# same pulse. At 16 samples a chip this lifts the ACP of random chips by
# 0.63 dB over the continuous signal, at 128 samples by 0.01 dB.
SAMPLES_PER_CHIP = 128

# Symbol 0 for the 2450 MHz band, chips c0 to c31 (IEEE Standard for
# Low-Rate Wireless Networks, O-QPSK PHY, Symbol-to-chip mapping)
SYMBOL_ZERO = "11011001110000110101001000101110"


# ---------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------

def _whole(name, value, minimum):
    value = _scalar(name, value)
    if value != math.floor(value) or value < minimum:
        raise ValueError(f"{name} must be a whole number of at least {minimum}, got {value:g}")
    return int(value)


def _codes(name, data, top):
    codes = np.atleast_1d(_values(name, data))
    if np.any(codes != np.floor(codes)) or np.any(codes < 0) or np.any(codes > top):
        raise ValueError(f"{name} must hold whole numbers from 0 to {top}")
    return codes.astype(int)


def _samples(signal, segment):
    signal = _values("signal", signal, allow_complex=True)
    if signal.ndim != 1:
        raise ValueError("signal must be a 1-D sequence of samples")
    if signal.size < segment:
        raise ValueError(f"signal has {signal.size} samples, "
                         f"shorter than one Welch segment of {segment}")
    return signal


# ---------------------------------------------------------------------
# O-QPSK signal
# ---------------------------------------------------------------------

def chip_sequences():
    """Chip sequences of the 16 data symbols as a (16, 32) array of 0 and 1.

    Symbols 1 to 7 are symbol 0 shifted right by 4 chips a symbol, and
    symbols 8 to 15 are symbols 0 to 7 with every odd-indexed chip inverted.
    """
    zero = np.array([int(chip) for chip in SYMBOL_ZERO])
    shifted = np.array([np.roll(zero, 4 * symbol) for symbol in range(8)])
    inverted = shifted.copy()
    inverted[:, 1::2] ^= 1
    return np.vstack([shifted, inverted])


def spread(symbols):
    """Chips of a sequence of data symbols (0 to 15), 32 chips a symbol."""
    symbols = _codes("symbols", symbols, 15)
    return chip_sequences()[symbols].ravel()


def oqpsk_half_sine(chips, samples_per_chip=SAMPLES_PER_CHIP):
    """Complex baseband of half-sine O-QPSK at CHIP_RATE * samples_per_chip.

    Even-indexed chips go to I and odd-indexed chips to Q, Q one chip period
    later. Each chip is a half-sine pulse two chip periods long, and chip 0
    maps to -1, chip 1 to +1 (IEEE Standard for Low-Rate Wireless Networks,
    O-QPSK PHY, O-QPSK modulation and Pulse shape). The envelope is 1 from
    the first Q chip to the end of the last I chip. The signal holds
    (len(chips) + 1) * samples_per_chip samples.
    """
    chips = _codes("chips", chips, 1)
    samples_per_chip = _whole("samples_per_chip", samples_per_chip, 2)
    levels = 2.0 * chips - 1.0
    pulse = np.sin(np.pi * np.arange(2 * samples_per_chip) / (2 * samples_per_chip))

    # rails
    length = (chips.size + 1) * samples_per_chip
    in_phase = np.zeros(length)
    quadrature = np.zeros(length)
    even = np.outer(levels[0::2], pulse).ravel()
    odd = np.outer(levels[1::2], pulse).ravel()
    in_phase[:even.size] = even
    quadrature[samples_per_chip:samples_per_chip + odd.size] = odd
    return in_phase + 1j * quadrature


def random_symbols(count, seed):
    """count data symbols drawn evenly from 0 to 15 by a seeded generator."""
    count = _whole("count", count, 1)
    return np.random.default_rng(seed).integers(0, 16, size=count)


def reference_signal(symbols_count=REFERENCE_SYMBOLS, seed=0,
                     samples_per_chip=SAMPLES_PER_CHIP):
    """Seeded O-QPSK signal of random symbols and its sample rate in Hz."""
    chips = spread(random_symbols(symbols_count, seed))
    samples_per_chip = _whole("samples_per_chip", samples_per_chip, 2)
    return oqpsk_half_sine(chips, samples_per_chip), CHIP_RATE * samples_per_chip


# ---------------------------------------------------------------------
# Spectrum and band power
# ---------------------------------------------------------------------

def spectrum(signal, sample_rate, segment=SEGMENT):
    """Two-sided Welch power spectral density, sorted by frequency.

    Hann window, segments of segment samples with half overlap. psd is in
    units^2/Hz, so the sum of psd * df is the mean power.
    """
    segment = _whole("segment", segment, 8)
    sample_rate = _positive("sample_rate", sample_rate)
    signal = _samples(signal, segment)

    # Detrending is switched off, because the default removes the mean of
    # every segment and with it the power of a carrier at 0 Hz.
    freq, psd = welch(signal, fs=sample_rate, window="hann", nperseg=segment,
                      noverlap=segment // 2, detrend=False,
                      return_onesided=False, scaling="density")
    return np.fft.fftshift(freq), np.fft.fftshift(psd)


def band_power(freq, psd, centre, width):
    """Power of a PSD over [centre - width/2, centre + width/2].

    Each bin spans [f - df/2, f + df/2] and counts by the fraction of that
    span inside the band, so a band edge may fall anywhere in a bin.
    """
    freq = np.atleast_1d(_values("freq", freq, minimum=2))
    psd = np.atleast_1d(_values("psd", psd, minimum=2))
    _same_length(freq=freq, psd=psd)
    centre = _scalar("centre", centre)
    width = _positive("width", width)

    # grid
    step = (freq[-1] - freq[0]) / (freq.size - 1)
    if step <= 0.0 or np.any(np.abs(np.diff(freq) - step) > 1e-6 * step):
        raise ValueError("freq must be increasing in equal steps")
    if np.any(psd < 0.0):
        raise ValueError("psd has negative values")

    low = centre - width / 2.0
    high = centre + width / 2.0
    bottom = freq[0] - step / 2.0
    top = freq[-1] + step / 2.0
    slack = 1e-9 * step
    if low < bottom - slack or high > top + slack:
        raise ValueError(f"band {low:g} to {high:g} Hz reaches past the spectrum, "
                         f"which covers {bottom:g} to {top:g} Hz")

    overlap = np.minimum(freq + step / 2.0, high) - np.maximum(freq - step / 2.0, low)
    return float(np.sum(psd * np.clip(overlap, 0.0, step)))


# ---------------------------------------------------------------------
# Adjacent-channel power
# ---------------------------------------------------------------------

def adjacent_power_dbc(signal, sample_rate, offset=OFFSET, bandwidth=BANDWIDTH, segment=SEGMENT):
    """Power in the bands at -offset and +offset relative to the main band.

    Every band is bandwidth wide, and the main band is centred on the
    carrier at 0 Hz. Returns (lower_dbc, upper_dbc).
    """
    sample_rate = _positive("sample_rate", sample_rate)
    offset = _positive("offset", offset)
    bandwidth = _positive("bandwidth", bandwidth)
    if offset < bandwidth:
        raise ValueError(f"offset {offset:g} Hz is less than the bandwidth "
                         f"{bandwidth:g} Hz, so the bands overlap")
    edge = offset + bandwidth / 2.0
    if edge >= sample_rate / 2.0:
        raise ValueError(f"adjacent band reaches {edge:g} Hz, at or past the Nyquist edge "
                         f"{sample_rate / 2.0:g} Hz")

    freq, psd = spectrum(signal, sample_rate, segment)
    main = band_power(freq, psd, 0.0, bandwidth)
    if main == 0.0:
        raise ValueError("the main band holds no power")

    ratios = []
    for centre in (-offset, offset):
        power = band_power(freq, psd, centre, bandwidth)
        ratios.append(10.0 * math.log10(power / main) if power > 0.0 else -math.inf)
    return ratios[0], ratios[1]


def acp_dbc(signal, sample_rate, offset=OFFSET, bandwidth=BANDWIDTH, segment=SEGMENT):
    """Adjacent-channel power in dBc, the worse of the two sides."""
    return max(adjacent_power_dbc(signal, sample_rate, offset, bandwidth, segment))
