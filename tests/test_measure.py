# ---------------------------------------------------------------------
# test_measure.py  known-answer tests of the measurement code
# ---------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from schivo import (
    carrier_gain_db,
    compression_point_dbm,
    gain_error_db,
    gain_margin_db,
    linearity_error_db,
    linearity_residuals_db,
    loop_gain_tian,
    phase_margin_deg,
    read_wrdata,
    ring_count,
    settling_error_pct,
    settling_time,
    step_overshoot_pct,
    transducer_gain_db,
    window_mean,
    worst,
)

CASES = Path(__file__).parent / "cases"
SIX_DB = 20.0 * math.log10(2.0)


# ---------------------------------------------------------------------
# Transducer gain
# ---------------------------------------------------------------------

def test_transducer_gain_matched_half_emf_is_0db():
    assert transducer_gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)


def test_transducer_gain_double_output_is_6db():
    assert transducer_gain_db(1.0, 1.0) == pytest.approx(SIX_DB, abs=1e-9)
    assert SIX_DB == pytest.approx(6.0206, abs=1e-4)


def test_transducer_gain_unequal_resistances():
    # 0.25/200 W delivered against 1/200 W available
    assert transducer_gain_db(0.5, 1.0, r_source=50.0, r_load=200.0) == pytest.approx(-SIX_DB, abs=1e-9)
    assert transducer_gain_db(0.5, 1.0, r_source=200.0, r_load=50.0) == pytest.approx(SIX_DB, abs=1e-9)


def test_transducer_gain_elementwise_complex():
    gain = transducer_gain_db(np.array([0.5j, -1.0]), np.array([1.0, 1.0j]))
    assert gain == pytest.approx([0.0, SIX_DB], abs=1e-9)


@pytest.mark.parametrize("v_out, v_emf", [(0.5, 0.0), (0.0, 1.0), (np.nan, 1.0), ([], []),
                                          ([0.5, 0.5], [1.0, 1.0, 1.0])])
def test_transducer_gain_rejects_bad_input(v_out, v_emf):
    with pytest.raises(ValueError):
        transducer_gain_db(v_out, v_emf)


def test_gain_error_is_absolute():
    assert gain_error_db(0.3, 0.5) == pytest.approx(0.2)
    assert gain_error_db(0.5, 0.3) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        gain_error_db(np.nan, 0.3)


# ---------------------------------------------------------------------
# dB linearity
# ---------------------------------------------------------------------

def _sweep():
    # 0 to 1.2 V in 40 mV steps by repeated addition, as a .dc sweep
    # steps, so 1.08 lands at 1.0800000000000003.
    return np.cumsum(np.r_[0.0, np.full(30, 0.04)])


def test_linearity_straight_line_is_zero():
    x = _sweep()
    assert linearity_error_db(x, 3.0 + 20.0 * x, 0.12, 1.08) == pytest.approx(0.0, abs=1e-12)


def test_linearity_clamp_at_window_end_is_zero():
    # Gain stops rising at 1.08 V, so only points outside the window bend.
    x = _sweep()
    gain = 20.0 * np.minimum(x, 1.08)
    assert linearity_error_db(x, gain, 0.12, 1.08) == pytest.approx(0.0, abs=1e-9)
    assert linearity_error_db(x, gain, 0.12, 1.2) > 0.1


@pytest.mark.parametrize("end", ["high", "low"])
def test_linearity_kink_seen_only_at_window_end(end):
    # A kink 20 mV inside the window moves only its end point, by 0.4 dB.
    # For N equally spaced points with one end moved by d, the fit leaves
    # d * (1 - 1/N - 3 (N - 1) / (N (N + 1))) there, 0.849231 d for N = 25.
    x = _sweep()
    if end == "high":
        gain = 20.0 * x - 20.0 * np.maximum(0.0, x - 1.06)
    else:
        gain = 20.0 * x - 20.0 * np.maximum(0.0, 0.14 - x)
    assert linearity_error_db(x, gain, 0.12, 1.08) == pytest.approx(0.849231 * 0.4, abs=1e-6)


def test_linearity_residuals_known_answer():
    # A flat-topped bump fits to a level line at 0.5 dB, and the point at
    # x = 4 lies outside the window.
    x, residual = linearity_residuals_db([0, 1, 2, 3, 4], [0, 1, 1, 0, 9], 0, 3)
    assert x == pytest.approx([0, 1, 2, 3])
    assert residual == pytest.approx([-0.5, 0.5, 0.5, -0.5], abs=1e-12)
    assert linearity_error_db([0, 1, 2, 3, 4], [0, 1, 1, 0, 9], 0, 3) == pytest.approx(0.5)


def test_linearity_too_few_points():
    x = _sweep()
    with pytest.raises(ValueError):
        linearity_error_db(x, 20.0 * x, 0.50, 0.58)


def test_linearity_rejects_nan():
    x = _sweep()
    gain = 20.0 * x
    gain[10] = np.nan
    with pytest.raises(ValueError):
        linearity_error_db(x, gain, 0.12, 1.08)


# ---------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------

TAU = 0.3e-6
RIPPLE = 2e-3
RIPPLE_FREQ = 10e6


def _settling(final):
    # The ripple peaks against the exponential at 2 us, so the error at
    # t_from is exp(-t_from / tau) + ripple and falls from there.
    t = np.linspace(0.0, 4e-6, 4001)
    y = final * (1.0 - np.exp(-t / TAU) - RIPPLE * np.cos(2.0 * np.pi * RIPPLE_FREQ * t))
    return t, y


@pytest.mark.parametrize("final", [1.0, 1.5e-3, -0.8])
def test_settling_exponential_with_ripple(final):
    t, y = _settling(final)
    t_from = t[2000]
    expected = (math.exp(-t_from / TAU) + RIPPLE) * 100.0
    assert expected == pytest.approx(0.3273, abs=1e-4)
    assert settling_error_pct(t, y, final, t_from) == pytest.approx(expected, rel=1e-6)


def test_settling_final_zero_raises():
    t, y = _settling(1.0)
    with pytest.raises(ValueError):
        settling_error_pct(t, y, 0.0, 2e-6)


def test_settling_t_from_after_last_sample_raises():
    t, y = _settling(1.0)
    with pytest.raises(ValueError):
        settling_error_pct(t, y, 1.0, 5e-6)


def test_settling_rejects_garbled_input():
    t, y = _settling(1.0)
    with pytest.raises(ValueError):
        settling_error_pct(t, y[:-1], 1.0, 2e-6)
    with pytest.raises(ValueError):
        settling_error_pct(t[::-1], y, 1.0, 2e-6)


def _step(rise, fall, t_from=0.5e-6, peak=1.2):
    # flat at zero until t_from, rises to peak at rise, ramps down to 1 at fall
    t = np.linspace(0.0, 4e-6, 40001)
    y = np.interp(t, [0.0, t_from, rise, fall, 4e-6], [0.0, 0.0, peak, 1.0, 1.0])
    return t, y


def test_settling_time_known_answer():
    # The 20% excess falls linearly from 0.7 to 1.9 us and meets 5% three
    # quarters of the way down, at 1.6 us, which is 1.1 us after t_from.
    t, y = _step(0.7e-6, 1.9e-6)
    assert settling_time(t, y, 1.0, 5.0, 0.5e-6) == pytest.approx(1.1e-6, rel=1e-6)


def test_settling_time_from_below():
    # exponential rise from zero, tau 0.3 us: 5% at tau ln 20
    t = np.linspace(0.0, 4e-6, 40001)
    y = np.where(t < 0.5e-6, 0.0, 1.0 - np.exp(-(t - 0.5e-6) / TAU))
    assert settling_time(t, 2.5e-3 * y, 2.5e-3, 5.0, 0.5e-6) == pytest.approx(TAU * math.log(20.0), rel=1e-3)


def test_settling_time_inside_band_is_zero():
    t, y = _step(0.7e-6, 1.9e-6, peak=1.04)
    assert settling_time(t, y, 1.0, 5.0, 1.0e-6) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_settling_time_worst_in_both_orders(order):
    t, early = _step(0.7e-6, 1.5e-6)
    _, late = _step(0.7e-6, 2.3e-6)
    times = [settling_time(t, y, 1.0, 5.0, 0.5e-6) for y in (early, late)][::order]
    assert worst(times, "max") == pytest.approx(1.4e-6, rel=1e-6)


def test_settling_time_rejects_bad_input():
    t, y = _step(0.7e-6, 1.9e-6)
    with pytest.raises(ValueError):
        settling_time(t, y[:-1], 1.0, 5.0, 0.5e-6)
    with pytest.raises(ValueError):
        settling_time(t[::-1], y, 1.0, 5.0, 0.5e-6)
    with pytest.raises(ValueError):
        settling_time(t, y, 0.0, 5.0, 0.5e-6)
    with pytest.raises(ValueError):
        settling_time(t, y, 1.0, 0.0, 0.5e-6)
    with pytest.raises(ValueError):
        settling_time(None, y, 1.0, 5.0, 0.5e-6)
    with pytest.raises(ValueError):
        settling_time(t, np.where(t > 2e-6, np.nan, y), 1.0, 5.0, 0.5e-6)


def test_settling_time_unsettled_raises():
    t, y = _step(0.7e-6, 1.9e-6)
    with pytest.raises(ValueError):
        settling_time(t, y, 0.8, 5.0, 0.5e-6)


# ---------------------------------------------------------------------
# Carrier gain
# ---------------------------------------------------------------------

CARRIER = 2.44e9


def _uneven_grid(periods, points_per_period, seed=7):
    generator = np.random.default_rng(seed)
    step = 1.0 / CARRIER / points_per_period
    steps = step * generator.uniform(0.6, 1.4, size=int(periods * points_per_period * 1.1))
    t = np.r_[0.0, np.cumsum(steps)]
    return t[t <= periods / CARRIER]


def test_carrier_gain_uneven_grid():
    t = _uneven_grid(25, 100)
    omega = 2.0 * np.pi * CARRIER
    v_emf = 0.1 * np.cos(omega * t + 0.3)
    v_out = 0.9 + 0.15 * np.cos(omega * t - 1.1) + 0.01 * np.cos(2.0 * omega * t)
    t_start = 3.0 / CARRIER
    t_stop = 23.0 / CARRIER

    # 20 log10(1.5) + 10 log10(4)
    expected = 9.5424
    assert carrier_gain_db(t, v_out, v_emf, t_start, t_stop, CARRIER) == pytest.approx(expected, abs=0.002)
    assert carrier_gain_db(t, v_emf, v_out, t_start, t_stop, CARRIER) == pytest.approx(
        -20.0 * math.log10(1.5) + 10.0 * math.log10(4.0), abs=0.002)


def test_carrier_gain_window_checks():
    t = _uneven_grid(25, 100)
    v = np.cos(2.0 * np.pi * CARRIER * t)
    with pytest.raises(ValueError):
        carrier_gain_db(t, v, v, 3.0 / CARRIER, 23.5 / CARRIER, CARRIER)
    with pytest.raises(ValueError):
        carrier_gain_db(t, v, v, 10.0 / CARRIER, 40.0 / CARRIER, CARRIER)
    with pytest.raises(ValueError):
        carrier_gain_db(t, np.zeros_like(v), v, 3.0 / CARRIER, 23.0 / CARRIER, CARRIER)


# ---------------------------------------------------------------------
# Tian loop gain
# ---------------------------------------------------------------------

# two-pole loop: g -gm1-> n1 -gm2-> o -divider-> f, broken between f and g
RS, CIN = 2e3, 0.5e-12
GM1, R1, C1 = 1e-3, 100e3, 1e-12
GM2, R2, C2 = 2e-3, 5e3, 0.2e-12
RF1, RF2 = 30e3, 10e3


def _loop_gain_closed_form(freq):
    s = 2j * np.pi * freq
    y_g = 1.0 / RS + s * CIN + 1.0 / RF2
    y_o = 1.0 / R2 + s * C2
    g_f = 1.0 / RF1
    z_1 = 1.0 / (1.0 / R1 + s * C1)
    transfer = g_f / ((y_o + g_f) * (y_g + g_f) - g_f ** 2)
    return GM1 * z_1 * GM2 * transfer


def _probe_run(freq, v_inject, i_inject, x_side):
    # Nodal analysis with the probe: vprobe x y (v(x) - v(y) = v_inject)
    # and iprobe pushing i_inject into x. Unknowns: v(g), v(n1), v(o),
    # v(f), i(vprobe).
    s = 2j * np.pi * freq
    g, n1, o, f, branch = range(5)
    matrix = np.zeros((5, 5), complex)
    source = np.zeros(5, complex)

    def admittance(p, q, y):
        matrix[p, p] += y
        if q is not None:
            matrix[q, q] += y
            matrix[p, q] -= y
            matrix[q, p] -= y

    admittance(g, None, 1.0 / RS + s * CIN)
    admittance(n1, None, 1.0 / R1 + s * C1)
    admittance(o, None, 1.0 / R2 + s * C2)
    admittance(o, f, 1.0 / RF1)
    admittance(f, None, 1.0 / RF2)
    matrix[n1, g] += GM1
    matrix[o, n1] -= GM2

    x, y = (f, g) if x_side == "f" else (g, f)
    matrix[x, branch] += 1.0
    matrix[y, branch] -= 1.0
    matrix[branch, x] = 1.0
    matrix[branch, y] = -1.0
    source[branch] = v_inject
    source[x] += i_inject

    solution = np.linalg.solve(matrix, source)
    return solution[x], solution[y], solution[branch]


@pytest.mark.parametrize("x_side", ["f", "g"])
def test_loop_gain_tian_recovers_nodal_loop_gain(x_side):
    freqs = np.logspace(3, 10, 29)
    v_x1, v_y1, i_1, v_x2, v_y2, i_2 = (np.empty(freqs.size, complex) for _ in range(6))
    for k, freq in enumerate(freqs):
        v_x1[k], v_y1[k], i_1[k] = _probe_run(freq, 0.5, 0.0, x_side)
        v_x2[k], v_y2[k], i_2[k] = _probe_run(freq, 0.0, 2e-3, x_side)

    loop_gain = loop_gain_tian(v_x1, v_y1, i_1, v_x2, v_y2, i_2, i_inject=2e-3)
    expected = _loop_gain_closed_form(freqs)
    assert np.allclose(loop_gain, expected, rtol=1e-9, atol=0.0)

    # gm1 R1 * gm2 (R2 || 31.67k) * 1.667k / 31.67k, with 1.667k = RS || RF2
    assert loop_gain[0].real == pytest.approx(45.45, rel=1e-3)


def test_loop_gain_tian_rejects_swapped_runs():
    run_1 = _probe_run(1e6, 1.0, 0.0, "f")
    run_2 = _probe_run(1e6, 0.0, 1.0, "f")
    with pytest.raises(ValueError):
        loop_gain_tian(*run_2, *run_1)
    with pytest.raises(ValueError):
        loop_gain_tian(*run_1, *run_2[:2], np.nan)


def test_loop_gain_tian_on_ngspice_probe(tmp_path):
    # The same loop in ngspice checks the signs of i(vprobe) and iprobe.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the probe cannot be checked"
    result = subprocess.run([ngspice, "-b", str(CASES / "tian_loop.cir")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    names = ["frequency", "v(f)", "v(g)", "i(vprobe)"]
    run_1 = read_wrdata(tmp_path / "run1.txt", names)
    run_2 = read_wrdata(tmp_path / "run2.txt", names)
    loop_gain = loop_gain_tian(run_1["v(f)"], run_1["v(g)"], run_1["i(vprobe)"],
                               run_2["v(f)"], run_2["v(g)"], run_2["i(vprobe)"])
    expected = _loop_gain_closed_form(run_1["frequency"])
    assert np.allclose(loop_gain, expected, rtol=1e-3, atol=0.0)


# ---------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------

def test_phase_margin_two_pole_closed_form():
    dc_gain, pole_1, pole_2 = 100.0, 1e3, 150e3
    freq = np.logspace(0, 9, 451)
    loop_gain = dc_gain / ((1 + 1j * freq / pole_1) * (1 + 1j * freq / pole_2))

    # |T| = 1 solved as a quadratic in f^2
    a = 1.0 / (pole_1 * pole_2) ** 2
    b = 1.0 / pole_1 ** 2 + 1.0 / pole_2 ** 2
    c = 1.0 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180.0 - math.degrees(math.atan(crossing / pole_1) + math.atan(crossing / pole_2))
    assert expected == pytest.approx(60.663, abs=0.001)

    assert phase_margin_deg(freq, loop_gain) == pytest.approx(expected, abs=0.005)


def _two_crossings(first_phase, second_phase):
    # |T| falls through 1 at 10 kHz and again at 3.2 MHz, with a flat
    # phase around each crossing.
    freq = np.logspace(0, 9, 181)
    log_freq = np.log10(freq)
    magnitude_db = np.interp(log_freq, [0, 3, 4.5, 5.5, 6, 7.5, 9], [40, 20, -10, -10, 10, -20, -40])
    phase = np.interp(log_freq, [0, 3.5, 5.6, 5.9, 9], [0, first_phase, first_phase, second_phase, second_phase])
    return freq, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(-120.0, -150.0), (-150.0, -120.0)])
def test_phase_margin_takes_worst_crossing(first, second):
    freq, loop_gain = _two_crossings(first, second)
    assert phase_margin_deg(freq, loop_gain) == pytest.approx(30.0, abs=1e-9)


def test_phase_margin_rejects_bad_loops():
    freq = np.logspace(0, 9, 91)
    loop_gain = 100.0 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 150e3))
    with pytest.raises(ValueError):
        phase_margin_deg(freq, 0.5 * loop_gain / 100.0)
    with pytest.raises(ValueError):
        phase_margin_deg(freq, 10.0 + 0.0 * freq)
    with pytest.raises(ValueError):
        phase_margin_deg(freq, -loop_gain)
    with pytest.raises(ValueError):
        phase_margin_deg(freq[::-1], loop_gain)


# ---------------------------------------------------------------------
# Gain margin
# ---------------------------------------------------------------------

def test_gain_margin_three_equal_poles():
    # Each pole lags 60 degrees at sqrt(3) f_p, where |T| = A / 4^1.5 = A / 8.
    dc_gain, pole = 2.0, 1e4
    freq = np.logspace(0, 9, 451)
    loop_gain = dc_gain / (1 + 1j * freq / pole) ** 3
    expected = 20.0 * math.log10(8.0 / dc_gain)
    assert expected == pytest.approx(12.041, abs=0.001)
    assert gain_margin_db(freq, loop_gain) == pytest.approx(expected, abs=0.01)

    # |T| above 1 at the crossing reads negative
    assert gain_margin_db(freq, 5 * loop_gain) == pytest.approx(expected - 20 * math.log10(5), abs=0.01)


def test_gain_margin_without_phase_crossing_is_infinite():
    freq = np.logspace(0, 9, 91)
    loop_gain = 100.0 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 150e3))
    assert gain_margin_db(freq, loop_gain) == math.inf


def _two_phase_crossings(first_db, second_db):
    # The phase falls through -180 degrees at 10^2.7 Hz and rises back
    # through it at 10^5.5 Hz, with |T| flat around each crossing.
    freq = np.logspace(0, 9, 181)
    log_freq = np.log10(freq)
    magnitude_db = np.interp(log_freq, [0, 2, 3.2, 5, 6, 9], [40, first_db, first_db, second_db, second_db, -40])
    phase = np.interp(log_freq, [0, 3, 5, 6, 9], [0, -200, -200, -160, -160])
    return freq, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(-20.0, -8.0), (-8.0, -20.0)])
def test_gain_margin_takes_worst_crossing(first, second):
    freq, loop_gain = _two_phase_crossings(first, second)
    assert gain_margin_db(freq, loop_gain) == pytest.approx(8.0, abs=1e-9)


def test_gain_margin_rejects_bad_loops():
    freq = np.logspace(0, 9, 91)
    loop_gain = 2.0 / (1 + 1j * freq / 1e4) ** 3
    with pytest.raises(ValueError):
        gain_margin_db(freq, -loop_gain)
    with pytest.raises(ValueError):
        gain_margin_db(freq[::-1], loop_gain)
    with pytest.raises(ValueError):
        gain_margin_db(freq[:-1], loop_gain)
    with pytest.raises(ValueError):
        gain_margin_db(None, loop_gain)
    with pytest.raises(ValueError):
        gain_margin_db(freq, [])
    with pytest.raises(ValueError):
        gain_margin_db(freq, np.where(freq > 1e6, np.nan, loop_gain))
    with pytest.raises(ValueError):
        gain_margin_db(freq, ["garbled"] * freq.size)
    with pytest.raises(ValueError):
        gain_margin_db(-freq, loop_gain)


# ---------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------

def test_compression_point_cubic():
    # y = a1 x - a3 x^3 driven by A cos(wt) has a fundamental of
    # a1 A - 0.75 a3 A^3. It is 1 dB down when 0.75 a3 A^2 / a1 equals
    # 1 - 10^(-1/20) = 0.108749, so A^2 = 0.1449985 a1 / a3.
    a1, a3 = 4.0, 0.8
    p_in_dbm = np.arange(-30.0, 10.05, 0.1)
    amplitude = np.sqrt(2 * 50.0 * 1e-3 * 10 ** (p_in_dbm / 10))
    fundamental = a1 * amplitude - 0.75 * a3 * amplitude ** 3
    p_out_dbm = 10 * np.log10(fundamental ** 2 / (2 * 50.0) / 1e-3)

    compressed = 10 ** (-1 / 20) * a1 * math.sqrt(0.1449985 * a1 / a3)
    expected = 10 * math.log10(compressed ** 2 / (2 * 50.0) / 1e-3)
    assert expected == pytest.approx(19.645, abs=0.001)
    assert compression_point_dbm(p_in_dbm, p_out_dbm) == pytest.approx(expected, abs=0.002)


def test_compression_point_rejects_bad_sweeps():
    p_in = np.arange(-30.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        compression_point_dbm(p_in, p_in + 12.0)
    with pytest.raises(ValueError):
        compression_point_dbm(p_in[::-1], p_in[::-1] + 12.0)
    with pytest.raises(ValueError):
        compression_point_dbm([-30.0, -20.0], [-18.0, -8.0])
    p_out = p_in + 12.0
    p_out[3] = np.nan
    with pytest.raises(ValueError):
        compression_point_dbm(p_in, p_out)


# ---------------------------------------------------------------------
# Settled values
# ---------------------------------------------------------------------

def test_window_mean_takes_only_the_window():
    t = np.linspace(0.0, 10.0, 101)
    y = np.where(t > 8.0, 3.0, 1.0)
    assert window_mean(t, y, 8.0, 10.0) == pytest.approx(3.0)
    assert window_mean(t, y, 0.0, 8.0) == pytest.approx(1.0)


def test_window_mean_of_a_ramp_is_its_centre():
    t = np.linspace(0.0, 1.0, 1001)
    assert window_mean(t, 2.0 * t, 0.5, 1.0) == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("t, y, start, stop", [
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 2.0),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0], 0.0, 2.0),
    ([0.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0),
    ([], [], 0.0, 1.0),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], -1.0, 2.0),
])
def test_window_mean_rejects_garbled_input(t, y, start, stop):
    with pytest.raises(ValueError):
        window_mean(t, y, start, stop)


# ---------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------

def _second_order_step(zeta, t):
    omega = 2.0 * np.pi * 1e6
    damped = omega * math.sqrt(1.0 - zeta ** 2)
    decay = np.exp(-zeta * omega * t)
    return 1.0 - decay * (np.cos(damped * t) + zeta / math.sqrt(1.0 - zeta ** 2) * np.sin(damped * t))


@pytest.mark.parametrize("initial, final", [(0.0, 1.0), (1.0, 0.0), (2.0, 4.0), (4.0, 2.0)])
def test_overshoot_second_order_closed_form(initial, final):
    t = np.linspace(0.0, 5e-6, 20001)
    y = initial + (final - initial) * _second_order_step(0.5, t)
    expected = 100.0 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))
    assert step_overshoot_pct(t, y, 0.0, initial, final) == pytest.approx(expected, abs=0.05)


def test_overshoot_first_order_is_zero():
    t = np.linspace(0.0, 5e-6, 2001)
    y = 3.0 - np.exp(-t / 0.5e-6)
    assert step_overshoot_pct(t, y, 0.0, 2.0, 3.0) == 0.0


def test_overshoot_ignores_samples_before_step():
    t = np.linspace(0.0, 2e-6, 2001)
    y = np.where(t < 1e-6, 5.0, 1.0)
    assert step_overshoot_pct(t, y, 1e-6, 0.0, 1.0) == 0.0


def test_ring_count_second_order():
    t = np.linspace(0.0, 5e-6, 20001)
    y = _second_order_step(0.5, t)
    # peaks of 16.3%, -2.7% and 0.44% about final; the last is inside the band
    assert ring_count(t, y, 0.0, 1.0, 0.01) == 2
    assert ring_count(t, y, 0.0, 1.0, 0.001) == 3


def test_ring_count_first_order_is_zero():
    t = np.linspace(0.0, 5e-6, 2001)
    y = 1.0 - np.exp(-t / 0.5e-6)
    assert ring_count(t, y, 0.0, 1.0, 0.01) == 0


@pytest.mark.parametrize("t, y", [
    ([0.0, 1.0], [0.0, float("nan")]),
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0]),
    (None, [0.0, 1.0]),
])
def test_step_measures_reject_garbled_input(t, y):
    with pytest.raises(ValueError):
        step_overshoot_pct(t, y, 0.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        ring_count(t, y, 0.0, 1.0, 0.01)


def test_step_measures_reject_bad_settings():
    t = np.linspace(0.0, 1.0, 11)
    y = t.copy()
    with pytest.raises(ValueError):
        step_overshoot_pct(t, y, 0.0, 1.0, 1.0)
    with pytest.raises(ValueError):
        ring_count(t, y, 0.0, 1.0, 0.0)
    with pytest.raises(ValueError):
        step_overshoot_pct(t, y, 2.0, 0.0, 1.0)


# ---------------------------------------------------------------------
# Worst of corners
# ---------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.3, 1.7, -0.4], [-0.4, 1.7, 0.3]])
def test_worst_in_both_orders(values):
    assert worst(values, "max") == 1.7
    assert worst(values, "min") == -0.4


@pytest.mark.parametrize("values, sense", [([], "max"), ([1.0, np.nan], "min"), ([1.0, 2.0], "mean")])
def test_worst_rejects_bad_input(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)
