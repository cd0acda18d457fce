# ---------------------------------------------------------------------
# test_model.py  behavioural model against known closed forms
# ---------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from schivo.model import HIGH, LOW, AmPm, BiasLaw, Compression, Driver, GainLaw, amplitude_of
from schivo.sweep import read_ranges

CASES = Path(__file__).parent / "cases"

# cubic y = a1 x + a3 |x|^2 x, envelopes in root watts
A1 = 4.0
SATURATION = 0.1
A3 = -A1 / SATURATION ** 2


def cubic_table(a1=A1, a3=A3, top=0.25, points=400):
    amplitude = np.geomspace(1e-5, top, points)
    return AmPm(amplitude, a1 + a3 * amplitude ** 2)


def dbm(power_watts):
    return 10.0 * math.log10(power_watts * 1e3)


# ---------------------------------------------------------------------
# Single tone
# ---------------------------------------------------------------------

def test_cubic_compression_point():
    # |1 + (a3/a1) A^2| = 10^(-1/20) for real a3/a1 < 0
    drop = 1.0 - 10.0 ** (-1.0 / 20.0)
    amplitude = math.sqrt(drop * abs(A1 / A3))
    expected = dbm((A1 * (1.0 - drop) * amplitude) ** 2)
    assert cubic_table().compression_point_dbm() == pytest.approx(expected, abs=0.02)


def test_cubic_compression_moves_3db_with_twice_a3():
    single = cubic_table().compression_point_dbm()
    double = cubic_table(a3=2 * A3).compression_point_dbm()
    assert single - double == pytest.approx(10.0 * math.log10(2.0), abs=0.02)


def test_expanding_cubic_never_compresses():
    with pytest.raises(ValueError, match="never falls"):
        cubic_table(a3=-A3).compression_point_dbm()


def test_am_pm_of_complex_cubic():
    a3 = A3 * np.exp(1j * 0.6)
    table = cubic_table(a3=a3)
    for amplitude in (0.01, 0.05, 0.12, 0.2):
        gain = A1 + a3 * amplitude ** 2
        assert np.angle(table.gain(amplitude)) == pytest.approx(np.angle(gain), abs=1e-5)
        assert abs(table.gain(amplitude)) == pytest.approx(abs(gain), rel=1e-5)


def test_small_signal_below_the_table():
    table = cubic_table()
    assert table.gain(0.0) == pytest.approx(A1, rel=1e-6)
    assert table.small_signal == pytest.approx(A1, rel=1e-6)


# ---------------------------------------------------------------------
# Two tones
# ---------------------------------------------------------------------

def two_tone_lines(a3, amplitude=0.03, length=64):
    """Complex lines at -3, -1, +1 and +3 bins of the output of tones at -1 and +1."""
    n = np.arange(length)
    signal = amplitude * (np.exp(-2j * np.pi * n / length) + np.exp(2j * np.pi * n / length))
    lines = np.fft.fft(cubic_table(a3=a3)(signal)) / length
    return {bin_: lines[bin_ % length] for bin_ in (-3, -1, 1, 3)}


@pytest.mark.parametrize("a3", [A3, A3 * np.exp(1j * 0.6)])
def test_two_tone_third_order_products(a3):
    amplitude = 0.03
    lines = two_tone_lines(a3, amplitude)

    # x^2 conj(x) puts a3 A^3 at 2 f1 - f2 and 2 f2 - f1, and 3 a3 A^3 on each tone
    for bin_ in (-3, 3):
        assert lines[bin_] == pytest.approx(a3 * amplitude ** 3, rel=1e-4)
    for bin_ in (-1, 1):
        assert lines[bin_] == pytest.approx((A1 + 3 * a3 * amplitude ** 2) * amplitude, rel=1e-5)


def test_two_tone_products_scale_as_cube():
    low = abs(two_tone_lines(A3, 0.01)[3])
    high = abs(two_tone_lines(A3, 0.02)[3])
    assert high / low == pytest.approx(8.0, rel=1e-3)


# ---------------------------------------------------------------------
# Bias law, gain law and the driver
# ---------------------------------------------------------------------

K = 1.7
ALPHA = 0.8


def exponential_driver():
    vctrl = np.linspace(0.0, 1.2, 31)
    law = BiasLaw({HIGH: (vctrl, 0.5 * np.exp(K * vctrl)), LOW: (vctrl, 0.05 * np.exp(K * vctrl))})
    current = np.geomspace(0.01, 10.0, 80)
    gain_law = GainLaw(current, 2.0 * current ** ALPHA * np.exp(0.3j * np.log(current)))
    compression = Compression([0.01, 10.0], np.geomspace(1e-4, 0.3, 50),
                              [np.ones(50), np.ones(50)])
    return Driver(law, gain_law, compression)


def test_bias_law_fit_returns_k():
    k, current_at_zero = exponential_driver().bias_law.fit(HIGH)
    assert k == pytest.approx(K, rel=1e-9)
    assert current_at_zero == pytest.approx(0.5, rel=1e-9)


def test_gain_law_alpha():
    driver = exponential_driver()
    for current in (0.05, 0.7, 6.0):
        assert driver.gain_law.alpha(current) == pytest.approx(ALPHA, rel=1e-6)


def test_driver_gain_is_db_linear_in_vctrl():
    driver = exponential_driver()
    vctrl = np.array([0.2, 0.6, 1.0])
    slope = np.diff(driver.gain_db(vctrl, HIGH)) / 0.4
    assert slope == pytest.approx(20.0 / math.log(10.0) * ALPHA * K, rel=1e-6)
    # low range current is 20 dB down, gain 20 alpha dB down
    step = driver.gain_db(0.6, HIGH) - driver.gain_db(0.6, LOW)
    assert step == pytest.approx(20.0 * ALPHA, rel=1e-6)


def test_compression_interpolates_in_log_current():
    amplitude = np.geomspace(1e-4, 0.3, 200)
    soft = 1.0 - 0.5 * amplitude ** 2
    hard = 1.0 - 2.0 * amplitude ** 2
    compression = Compression([0.1, 10.0], amplitude, [soft, hard])

    # halfway in log current, so the mean of the two in dB
    middle = compression.relative(0.2, 1.0)
    expected_db = 10.0 * (math.log10(1.0 - 0.5 * 0.04) + math.log10(1.0 - 2.0 * 0.04))
    assert 20.0 * math.log10(abs(middle)) == pytest.approx(expected_db, abs=1e-5)


def test_constant_envelope_passes_unchanged_in_shape():
    driver = exponential_driver()
    phase = np.linspace(0.0, 20.0, 500)
    signal = 0.01 * np.exp(1j * phase)
    output = driver.output(signal, 1.2, HIGH)
    ratio = output / signal
    assert np.ptp(np.abs(ratio)) < 1e-12


def compressing_driver():
    """Cubic compression at every current, saturating at SATURATION."""
    vctrl = np.linspace(0.0, 1.2, 31)
    law = BiasLaw({HIGH: (vctrl, 0.5 * np.exp(K * vctrl)), LOW: (vctrl, 0.05 * np.exp(K * vctrl))})
    current = np.geomspace(0.01, 10.0, 80)
    gain_law = GainLaw(current, 2.0 * current ** ALPHA)
    amplitude = np.geomspace(1e-4, 0.05, 200)
    relative = 1.0 - (amplitude / SATURATION) ** 2
    compression = Compression([0.01, 10.0], amplitude, [relative, relative])
    return Driver(law, gain_law, compression)


def test_drive_for_a_level_at_small_signal():
    driver = exponential_driver()
    amplitude = driver.drive_for(-30.0)
    gain = abs(driver.small_signal_gain(1.2, HIGH))
    assert dbm((amplitude * gain) ** 2) == pytest.approx(-30.0, abs=0.001)


def test_drive_for_a_level_in_compression():
    driver = compressing_driver()
    amplitude = driver.drive_for(-6.0)
    gain = abs(driver.small_signal_gain(1.2, HIGH)) * (1.0 - (amplitude / SATURATION) ** 2)
    assert dbm((amplitude * gain) ** 2) == pytest.approx(-6.0, abs=0.001)
    assert amplitude > 10 ** (-6.0 / 20) * math.sqrt(1e-3) / abs(driver.small_signal_gain(1.2, HIGH))


def test_gain_at_drive_of_an_equal_compression_keeps_the_law():
    """Compression alike at every current shifts the law and keeps its slope."""
    driver = compressing_driver()
    amplitude = 0.03
    vctrl = np.array([0.12, 0.6, 1.08])
    at_drive = driver.gain_at_drive_db(amplitude, vctrl, LOW)
    shift = 20.0 * math.log10(1.0 - (amplitude / SATURATION) ** 2)
    # the table is interpolated, so to 1e-4 dB
    assert at_drive - driver.gain_db(vctrl, LOW) == pytest.approx(np.full(3, shift), abs=1e-4)


def test_drive_past_the_table_fails():
    with pytest.raises(ValueError, match="no input inside the AM-AM table"):
        compressing_driver().drive_for(20.0)


def test_drive_for_a_garbled_level():
    with pytest.raises(ValueError, match="NaN"):
        exponential_driver().drive_for(float("nan"))


def test_amplitude_of_a_level():
    assert dbm(amplitude_of(-6.0) ** 2) == pytest.approx(-6.0, abs=1e-12)
    with pytest.raises(ValueError, match="NaN"):
        amplitude_of(float("inf"))


# ---------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------

AXIS = np.geomspace(1e-4, 0.3, 10)
GAINS = np.full(10, 2.0 + 0j)


@pytest.mark.parametrize("amplitude, gain, message", [
    (None, GAINS, "missing"),
    ([], [], "empty"),
    (AXIS[::-1], GAINS, "not strictly increasing"),
    (np.where(np.arange(10) == 4, np.nan, AXIS), GAINS, "NaN"),
    (AXIS, GAINS[:9], "9 points"),
    (AXIS, np.where(np.arange(10) == 2, 0.0, GAINS), "zero gain"),
    (AXIS, np.where(np.arange(10) == 7, np.inf, GAINS), "infinite"),
    (-AXIS[::-1], GAINS, "positive"),
])
def test_garbled_am_am_table(amplitude, gain, message):
    with pytest.raises(ValueError, match=message):
        AmPm(amplitude, gain)


@pytest.mark.parametrize("signal, message", [
    ([], "empty"),
    ([0.01, np.nan], "NaN"),
    (None, "missing"),
    (np.ones((4, 4)), "1-D"),
])
def test_garbled_signal(signal, message):
    with pytest.raises(ValueError, match=message):
        AmPm(AXIS, GAINS)(signal)


def test_amplitude_past_the_table():
    with pytest.raises(ValueError, match="past the AM-AM table"):
        AmPm(AXIS, GAINS)([0.1, 0.5])


def test_garbled_bias_law():
    vctrl = np.linspace(0.0, 1.2, 5)
    with pytest.raises(ValueError, match="missing"):
        BiasLaw({})
    with pytest.raises(ValueError, match="neither"):
        BiasLaw({2: (vctrl, np.ones(5))})
    with pytest.raises(ValueError, match="4 currents"):
        BiasLaw({HIGH: (vctrl, np.ones(4))})
    with pytest.raises(ValueError, match="not positive"):
        BiasLaw({HIGH: (vctrl, np.array([1.0, 2.0, 0.0, 3.0, 4.0]))})
    law = BiasLaw({HIGH: (vctrl, np.ones(5))})
    with pytest.raises(ValueError, match="outside"):
        law.current(1.5, HIGH)
    with pytest.raises(ValueError, match="no table for range 0"):
        law.current(0.5, LOW)


def test_garbled_compression():
    with pytest.raises(ValueError, match="one table for each"):
        Compression([0.1, 1.0], AXIS, [GAINS])
    with pytest.raises(ValueError, match="not strictly increasing"):
        Compression([1.0, 0.1], AXIS, [GAINS, GAINS])
    with pytest.raises(ValueError, match="outside"):
        Compression([0.1, 1.0], AXIS, [GAINS, GAINS]).relative(0.01, 5.0)


@pytest.mark.parametrize("case, message", [
    ("law_missing_point.txt", "range 0 has 30 points"),
    ("law_nan.txt", "non-finite"),
    ("law_wrong_length.txt", "unparsed line"),
    ("law_other_range.txt", "neither 0 nor 1"),
    ("law_empty.txt", "no 'law' lines"),
])
def test_garbled_bias_law_file(case, message):
    with pytest.raises(ValueError, match=message):
        read_ranges(CASES / case, "law", 6)


def test_bias_law_file_reads():
    ranges = read_ranges(CASES / "law_good.txt", "law", 6)
    assert ranges[HIGH].shape == (31, 5)
    assert ranges[LOW][0, 1] == pytest.approx(0.204995)
