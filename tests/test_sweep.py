# ---------------------------------------------------------------------
# test_sweep.py  gain-sweep reader and figures
# ---------------------------------------------------------------------

import numpy as np
import pytest

from schivo.sweep import gain_figures, read_points

GRID = [round(0.04 * k, 2) for k in range(31)]


def write_points(path, high_db, low_db, current_high=None, current_low=None):
    """Points whose gain in dB is given per VCTRL; v(rfout) is real."""
    lines = []
    for rng, gains, current in ((1, high_db, current_high), (0, low_db, current_low)):
        if current is None:
            current = [0.1 * (k + 1) for k in range(len(GRID))]
        for vctrl, gain, irf in zip(GRID, gains, current):
            v_out = 10 ** (gain / 20) / 2
            lines.append(f"point {rng} {vctrl:.2f} {v_out:.12e} 0 {irf:.6f} 1.14")
    path.write_text("\n".join(lines) + "\n")
    return path


def line(slope, offset):
    return [offset + slope * v for v in GRID]


# ============================ read_points ============================

def test_reads_both_ranges(tmp_path):
    rows = read_points(write_points(tmp_path / "p.txt", line(10, 4), line(10, -6)))
    assert len(rows[1]) == 31 and len(rows[0]) == 31
    vctrl, v_out, irf, vp = rows[1][-1]
    assert vctrl == pytest.approx(1.2)
    assert abs(v_out) == pytest.approx(10 ** (16 / 20) / 2)
    assert vp == pytest.approx(1.14)


def test_garbled_line_fails(tmp_path):
    path = write_points(tmp_path / "p.txt", line(10, 4), line(10, -6))
    path.write_text(path.read_text() + "point 1 0.40 nonsense 0 1 1.14\n")
    with pytest.raises(ValueError):
        read_points(path)


def test_other_line_fails(tmp_path):
    path = write_points(tmp_path / "p.txt", line(10, 4), line(10, -6))
    path.write_text("Error: vector not found\n" + path.read_text())
    with pytest.raises(ValueError):
        read_points(path)


def test_missing_point_fails(tmp_path):
    path = write_points(tmp_path / "p.txt", line(10, 4), line(10, -6))
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(ValueError):
        read_points(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_points(tmp_path / "absent.txt")


def test_nan_fails(tmp_path):
    path = write_points(tmp_path / "p.txt", line(10, 4), line(10, -6))
    path.write_text(path.read_text().replace(" 1.14\n", " nan\n", 1))
    with pytest.raises(ValueError):
        read_points(path)


# ============================ gain_figures ===========================

def test_straight_lines(tmp_path):
    figures = gain_figures(read_points(write_points(tmp_path / "p.txt", line(10, 4), line(10, -6))))
    assert figures["peak_db"] == pytest.approx(16.0, abs=1e-9)
    # peak 16 dB at 1.2 V high, -6 dB at 0 V low
    assert figures["span_db"] == pytest.approx(22.0, abs=1e-9)
    assert figures["lin_err_db"] == pytest.approx(0.0, abs=1e-9)


def test_span_sign(tmp_path):
    """A low range above the high range gives a negative span, not its size."""
    figures = gain_figures(read_points(write_points(tmp_path / "p.txt", line(10, -20), line(10, 5))))
    assert figures["span_db"] == pytest.approx(-20 + 12 - 5, abs=1e-9)


def test_overlap(tmp_path):
    """Low range at 1.2 V against high range at 0 V, a hole reading negative."""
    figures = gain_figures(read_points(write_points(tmp_path / "a.txt", line(10, 4), line(10, -6))))
    assert figures["overlap_db"] == pytest.approx(-6 + 12 - 4, abs=1e-9)
    figures = gain_figures(read_points(write_points(tmp_path / "b.txt", line(10, 4), line(10, -12))))
    assert figures["overlap_db"] == pytest.approx(-12 + 12 - 4, abs=1e-9)


def test_worse_range_in_both_orders(tmp_path):
    bent = line(10, 4)
    bent[GRID.index(0.6)] += 0.5
    first = gain_figures(read_points(write_points(tmp_path / "a.txt", bent, line(10, -6))))
    second = gain_figures(read_points(write_points(tmp_path / "b.txt", line(10, 4), bent)))
    assert first["lin_err_high_db"] > 0.3 and first["lin_err_low_db"] == pytest.approx(0, abs=1e-9)
    assert second["lin_err_low_db"] > 0.3 and second["lin_err_high_db"] == pytest.approx(0, abs=1e-9)
    assert first["lin_err_db"] == pytest.approx(second["lin_err_db"])
    assert first["lin_err_db"] == pytest.approx(first["lin_err_high_db"])


def test_clamp_outside_window_ignored(tmp_path):
    """Gain flat above 1.08 V (the clamp) does not count against linearity."""
    clamped = [min(g, 4 + 10 * 1.08) for g in line(10, 4)]
    figures = gain_figures(read_points(write_points(tmp_path / "p.txt", clamped, line(10, -6))))
    assert figures["lin_err_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["peak_db"] == pytest.approx(4 + 10.8)


def test_falling_current_fails(tmp_path):
    current = [0.1 * (k + 1) for k in range(31)]
    current[10] = current[9] * 0.5
    path = write_points(tmp_path / "p.txt", line(10, 4), line(10, -6), current_high=current)
    with pytest.raises(ValueError):
        gain_figures(read_points(path))
