# ---------------------------------------------------------------------
# test_twoport.py  S-parameters and the stability factor mu
# ---------------------------------------------------------------------

import numpy as np
import pytest

from schivo import s_parameters, stability_mu


# ---------------------------------------------------------------------
# S-parameters from port voltages
# ---------------------------------------------------------------------

def test_through_line_is_matched_and_lossless():
    s11, s21, s12, s22 = s_parameters(0.5, 0.5, 0.5, 0.5)
    assert s11 == pytest.approx(0.0, abs=1e-12)
    assert s22 == pytest.approx(0.0, abs=1e-12)
    assert s21 == pytest.approx(1.0, abs=1e-12)
    assert s12 == pytest.approx(1.0, abs=1e-12)


def test_series_100_ohm_between_50_ohm_ports():
    # 1 V EMF into 50 + 100 + 50 ohm: 0.75 V at the driven port, 0.25 V across the load
    s11, s21, s12, s22 = s_parameters(0.75, 0.25, 0.25, 0.75)
    assert s11 == pytest.approx(0.5, abs=1e-12)
    assert s21 == pytest.approx(0.5, abs=1e-12)
    assert s12 == pytest.approx(0.5, abs=1e-12)
    assert s22 == pytest.approx(0.5, abs=1e-12)


def test_emf_scales_out():
    s11, s21, s12, s22 = s_parameters(1.5, 0.5, 0.5, 1.5, emf=2.0)
    assert s11 == pytest.approx(0.5, abs=1e-12)
    assert s21 == pytest.approx(0.5, abs=1e-12)


def test_ports_are_not_swapped():
    # a unilateral amplifier: gain only from port 1 to port 2
    s11, s21, s12, s22 = s_parameters(0.5, 2.0, 0.0, 0.5)
    assert s21 == pytest.approx(4.0, abs=1e-12)
    assert s12 == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("arguments", [
    (None, 0.5, 0.5, 0.5),
    (np.nan, 0.5, 0.5, 0.5),
    ([0.5, 0.5], [0.5], [0.5, 0.5], [0.5, 0.5]),
    ("garbled", 0.5, 0.5, 0.5),
])
def test_s_parameters_reject_bad_input(arguments):
    with pytest.raises(ValueError):
        s_parameters(*arguments)


def test_s_parameters_reject_zero_emf():
    with pytest.raises(ValueError):
        s_parameters(0.5, 0.5, 0.5, 0.5, emf=0.0)


# ---------------------------------------------------------------------
# Edwards-Sinsky mu
# ---------------------------------------------------------------------

def test_unilateral_mu_is_one_over_output_reflection():
    # with S12 = 0, mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1 / |S22|
    assert stability_mu(0.2, 3.0, 0.0, 0.5) == pytest.approx(2.0, abs=1e-12)


def test_mu_reads_port_1_not_port_2():
    # the same network turned round has the other factor
    assert stability_mu(0.5, 3.0, 0.0, 0.2) == pytest.approx(5.0, abs=1e-12)


@pytest.mark.parametrize("resistance", [10.0, 100.0, 1000.0])
def test_series_resistor_sits_on_the_boundary(resistance):
    # r = R / (R + 100), t = 100 / (R + 100) give mu = (1 + r) / (2 r + t) = 1
    r = resistance / (resistance + 100.0)
    t = 100.0 / (resistance + 100.0)
    assert stability_mu(r, t, t, r) == pytest.approx(1.0, abs=1e-12)


def test_negative_input_resistance_gives_negative_mu():
    # |S11| > 1 is a port that reflects more than it receives
    assert stability_mu(1.2, 3.0, 0.0, 0.5) < 0.0


def test_feedback_lowers_mu():
    without = stability_mu(0.3, 4.0, 0.0, 0.3)
    with_feedback = stability_mu(0.3, 4.0, 0.1, 0.3)
    assert with_feedback < without
    assert without == pytest.approx(1.0 / 0.3, abs=1e-12)


def test_mu_over_frequency_keeps_its_shape():
    s11 = np.array([0.2, 0.2, 0.2])
    s22 = np.array([0.5, 0.25, 0.1])
    mu = stability_mu(s11, 3.0 + 0.0 * s11, 0.0 * s11, s22)
    assert mu == pytest.approx([2.0, 4.0, 10.0], abs=1e-12)


@pytest.mark.parametrize("arguments", [
    (None, 1.0, 0.0, 0.5),
    (0.2, np.inf, 0.0, 0.5),
    ([0.2, 0.2], [1.0], [0.0, 0.0], [0.5, 0.5]),
    (0.2, 1.0, 0.0, 0.0),
])
def test_mu_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        stability_mu(*arguments)
