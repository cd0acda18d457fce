# ---------------------------------------------------------------------
# test_dac.py  known-answer tests of the gain DAC figures
# ---------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from schivo.dac import (code_lines, full_scale_error_pct, gain_slope_db_per_v,
                        gain_steps_db, linearity)
from schivo.deck import _source_nets, top_level
from schivo.netlist import dc_part, flatten, read_subckts

CASES = Path(__file__).parent / "cases"
CODES = np.arange(128)
LSB = 0.01
OFFSET = 0.005


def ideal(lsb=LSB, offset=OFFSET):
    return CODES * lsb + offset


# ---------------------------------------------------------------------
# Code lines
# ---------------------------------------------------------------------

@pytest.mark.parametrize("code, levels", [
    (85, [1, 1, 1, 1, 1, 0, 0, 1, 0, 1, 0]),
    (0, [0] * 11),
    (127, [1] * 11),
    (16, [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]),
    (15, [0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1]),
    (np.int64(97), [1, 1, 1, 1, 1, 1, 0, 1, 0, 0, 0]),
])
def test_code_lines(code, levels):
    assert code_lines(code) == levels


@pytest.mark.parametrize("code", [-1, 128, 85.0, 1.5, "85", None, True])
def test_code_lines_rejects_bad_code(code):
    with pytest.raises(ValueError):
        code_lines(code)


# ---------------------------------------------------------------------
# Static linearity
# ---------------------------------------------------------------------

def test_ideal_dac_is_linear():
    # 0.1..0.5 V holds codes 10..49
    result = linearity(CODES, ideal(), 0.1, 0.5)
    assert result["lsb"] == pytest.approx(LSB, rel=1e-12)
    assert list(result["codes"]) == list(range(10, 50))
    assert len(result["dnl"]) == 39 and len(result["inl"]) == 40
    assert np.max(np.abs(result["dnl"])) < 1e-9
    assert np.max(np.abs(result["inl"])) < 1e-9


def test_lsb_follows_the_slope():
    result = linearity(CODES, ideal(lsb=0.0102, offset=-0.03), 0.1, 0.9)
    assert result["lsb"] == pytest.approx(0.0102, rel=1e-12)


def test_errors_outside_the_window_are_ignored():
    vctrl = ideal()
    vctrl[5] += 0.4 * LSB
    vctrl[80] -= 0.4 * LSB
    result = linearity(CODES, vctrl, 0.1, 0.5)
    assert np.max(np.abs(result["dnl"])) < 1e-9


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_shifted_code_gives_a_dnl_pair(shift):
    # A shift of the window's middle code leaves the least-squares slope
    # alone and moves the line up by shift / 41.
    vctrl = ideal()
    vctrl[30] += shift * LSB
    result = linearity(CODES, vctrl, 0.1, 0.51)
    assert list(result["codes"]) == list(range(10, 51))
    assert result["lsb"] == pytest.approx(LSB, rel=1e-12)

    dnl = np.zeros(40)
    dnl[19], dnl[20] = shift, -shift
    assert result["dnl"] == pytest.approx(dnl, abs=1e-9)

    inl = np.full(41, -shift / 41)
    inl[20] += shift
    assert result["inl"] == pytest.approx(inl, abs=1e-9)


def test_shifted_code_off_centre():
    vctrl = ideal()
    vctrl[15] += 0.3 * LSB
    result = linearity(CODES, vctrl, 0.1, 0.5)
    window = np.arange(10, 50)
    volts = vctrl[10:50]
    slope, offset = np.polyfit(window, volts, 1)
    assert result["lsb"] == pytest.approx(slope, rel=1e-12)
    assert result["dnl"][4] == pytest.approx(LSB / slope * 1.3 - 1.0, abs=1e-9)
    assert result["dnl"][5] == pytest.approx(LSB / slope * 0.7 - 1.0, abs=1e-9)
    assert result["inl"] == pytest.approx((volts - offset - slope * window) / slope, abs=1e-9)


def test_linearity_rejects_bad_input():
    vctrl = ideal()
    gap = np.delete(CODES, 30), np.delete(vctrl, 30)
    swapped = CODES.copy()
    swapped[[20, 21]] = swapped[[21, 20]]
    half = CODES + 0.5
    falling = vctrl[::-1].copy()
    for codes, volts, lo, hi in [
        (None, vctrl, 0.1, 0.5),
        (CODES, None, 0.1, 0.5),
        ([], [], 0.1, 0.5),
        (CODES, vctrl[:-1], 0.1, 0.5),
        (CODES, np.where(CODES == 20, np.nan, vctrl), 0.1, 0.5),
        (CODES, vctrl, np.nan, 0.5),
        (swapped, vctrl, 0.1, 0.5),
        (half, vctrl, 0.1, 0.5),
        (*gap, 0.1, 0.5),
        (CODES, vctrl, 0.1, 0.12),
        (CODES, vctrl, 2.0, 3.0),
        (CODES, falling, 0.1, 0.5),
    ]:
        with pytest.raises(ValueError):
            linearity(codes, volts, lo, hi)


def test_full_scale_error():
    assert full_scale_error_pct(1.14 / 112, 1.14) == pytest.approx(0.0, abs=1e-12)
    assert full_scale_error_pct(1.01 * 1.14 / 112, 1.14) == pytest.approx(1.0, abs=1e-9)
    assert full_scale_error_pct(0.98 * 1.14 / 112, 1.14) == pytest.approx(-2.0, abs=1e-9)
    assert full_scale_error_pct(1.14 / 112, 1.14 / 1.01) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("lsb, vp", [(0.0, 1.14), (-0.01, 1.14), (0.01, 0.0), (np.nan, 1.14),
                                     (None, 1.14), (0.01, [1.14, 1.14])])
def test_full_scale_error_rejects_bad_input(lsb, vp):
    with pytest.raises(ValueError):
        full_scale_error_pct(lsb, vp)


# ---------------------------------------------------------------------
# Clamp code
# ---------------------------------------------------------------------

IMAX = 100e-6
FROM_20 = np.arange(20, 128)


def saturating(knee=110):
    return IMAX * np.minimum(FROM_20, knee) / knee


# ---------------------------------------------------------------------
# Gain slope and steps
# ---------------------------------------------------------------------

GRID = np.array([0.0, 0.1, 0.3, 0.6, 1.0])


def test_straight_gain_has_one_slope():
    vctrl = np.linspace(0.0, 1.2, 31)
    at = [-0.1, 0.0, 0.33, 1.2, 1.5]
    assert gain_slope_db_per_v(vctrl, 20.0 * vctrl - 7.0, at) == pytest.approx([20.0] * 5)


def test_parabola_gives_chord_slopes():
    # chords of 10 V^2 are 20 times their midpoints 0.05, 0.2, 0.45, 0.8
    gain = 10.0 * GRID ** 2
    at = [0.0, 0.05, 0.2, 0.3, 0.45, 0.7, 0.8, 1.0]
    slope = gain_slope_db_per_v(GRID, gain, at)
    assert slope == pytest.approx([1.0, 1.0, 4.0, 6.0, 9.0, 14.0, 16.0, 16.0], abs=1e-9)
    assert gain_slope_db_per_v(GRID, -gain, 0.3) == pytest.approx(-6.0, abs=1e-9)


@pytest.mark.parametrize("vctrl, gain, at", [
    (GRID, 10.0 * GRID ** 2, np.nan),
    (GRID, 10.0 * GRID ** 2, []),
    (GRID, 10.0 * GRID ** 2, None),
    (GRID[::-1], 10.0 * GRID ** 2, 0.3),
    (np.array([0.0, 0.1, 0.1, 0.6, 1.0]), 10.0 * GRID ** 2, 0.3),
    (GRID, (10.0 * GRID ** 2)[:-1], 0.3),
    (GRID[:1], GRID[:1], 0.3),
    (None, GRID, 0.3),
    (GRID, np.where(GRID == 0.3, np.nan, GRID), 0.3),
])
def test_gain_slope_rejects_bad_input(vctrl, gain, at):
    with pytest.raises(ValueError):
        gain_slope_db_per_v(vctrl, gain, at)


def test_gain_steps_of_a_straight_law():
    # the step from code 20 to 21 is two LSB
    vctrl = CODES * LSB + np.where(CODES > 20, LSB, 0.0)
    law = np.linspace(0.0, 1.4, 36)
    codes, steps = gain_steps_db(CODES, vctrl, law, 20.0 * law, 40)
    assert list(codes) == list(range(40))
    expected = np.full(40, 0.2)
    expected[20] = 0.4
    assert steps == pytest.approx(expected, abs=1e-9)


def test_gain_steps_use_the_slope_at_the_lower_code():
    # 10 V^2 has the slope 20 V between the law's first and last midpoints
    vctrl = CODES * LSB
    law = np.linspace(0.0, 1.4, 36)
    codes, steps = gain_steps_db(CODES[10:], vctrl[10:], law, 10.0 * law ** 2, 60.5)
    assert list(codes) == list(range(10, 61))
    assert steps == pytest.approx(20.0 * vctrl[10:61] * LSB, abs=1e-9)


@pytest.mark.parametrize("codes, vctrl, law, below", [
    (CODES, CODES * LSB, GRID, 0),
    (CODES, CODES * LSB, GRID, np.nan),
    (CODES, CODES * LSB, GRID, None),
    (CODES, CODES[:-1] * LSB, GRID, 40),
    (CODES[::-1], CODES * LSB, GRID, 40),
    (CODES + 0.5, CODES * LSB, GRID, 40),
    (None, CODES * LSB, GRID, 40),
    (CODES, CODES * LSB, GRID[::-1], 40),
    (CODES[:1], CODES[:1] * LSB, GRID, 40),
])
def test_gain_steps_reject_bad_input(codes, vctrl, law, below):
    with pytest.raises(ValueError):
        gain_steps_db(codes, vctrl, law, 10.0 * law ** 2, below)


# ---------------------------------------------------------------------
# DC part of a cell
# ---------------------------------------------------------------------

@pytest.fixture
def divider():
    return flatten(read_subckts(CASES / "dac_divider.spice"), "divider")


def names(subckt):
    return sorted(element.name for element in subckt.elements)


def test_dc_part_keeps_the_divider_and_its_switch_driver(divider):
    part = dc_part(divider, ["VCTRL"], ["VDD", "VSS"], "Divider_DC")
    assert part.name == "divider_dc"
    assert part.ports == ["vctrl", "vdd", "vss"]
    assert names(part) == ["r1", "xmin", "xmip", "xms", "xr2"]


def test_dc_part_takes_roots_in_order(divider):
    part = dc_part(divider, ["out", "vctrl"], ["vss", "vdd"], "both")
    assert part.ports == ["out", "vctrl", "vdd", "vss"]
    assert names(part) == ["r1", "rl", "xma", "xmin", "xmip", "xms", "xr2"]


def test_dc_part_crosses_a_net_left_out_of_stops(divider):
    part = dc_part(divider, ["vctrl"], ["vss"], "open")
    assert "rl" in names(part) and "xma" in names(part)
    assert not any(name.startswith("c") or name == "xc" for name in names(part))


@pytest.mark.parametrize("roots, stops", [
    (["pd"], ["vdd", "vss"]),
    (["vdd"], ["vdd", "vss"]),
    (["nowhere"], ["vdd", "vss"]),
    (["vctrl", "pd"], ["vdd", "vss"]),
])
def test_dc_part_refuses_a_dead_root(divider, roots, stops):
    with pytest.raises(ValueError):
        dc_part(divider, roots, stops, "dead")


# ---------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------

def cells_file(folder, names):
    path = folder / "cells.spice"
    path.write_text("".join(f".subckt {name} A\n.ends {name}\n" for name in names))
    return path


def test_digital_top_level_holds_the_analog_one(tmp_path):
    cells = cells_file(tmp_path, ("ref", "bias_core", "rf_stage", "dac"))
    lines = top_level(cells, "schivo_tx").splitlines()
    subckts = [line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")]
    assert sorted(subckts) == ["schivo", "schivo_tx"]
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert len(includes) == 1 and includes[0].endswith("ip/coil.spice")
    assert Path(includes[0].split()[1]).is_absolute()


def test_digital_top_level_keeps_a_dac_it_is_not_given(tmp_path):
    cells = cells_file(tmp_path, ("ref", "bias_core", "rf_stage"))
    includes = [line for line in top_level(cells, "schivo_tx").splitlines()
                if line.lower().startswith(".include")]
    assert sorted(Path(line.split()[1]).name for line in includes) == ["coil.spice", "dac.spice"]


def test_source_nets_follow_a_relative_include(tmp_path):
    (tmp_path / "supplies.inc").write_text(
        "VDD VDD 0 1.8\n.include bias.inc\n.subckt cell A B\nV9 A INNER 0\n.ends cell\n")
    (tmp_path / "bias.inc").write_text("IREF 0 IREF 10u\n")
    (tmp_path / "other.inc").write_text("V8 FAR 0 1\n")
    text = ("title\n.include 'supplies.inc'\n"
            f".include {tmp_path / 'other.inc'}\n.include missing.inc\n"
            "E1 OUT 0 IN 0 2\n.subckt load X Y\nV7 X HIDDEN 0\n.ends load\n.end\n")
    assert _source_nets(text, tmp_path) == {"vdd", "0", "iref", "out"}
    assert _source_nets(text) == {"out", "0"}
