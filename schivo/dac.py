# ---------------------------------------------------------------------
# dac.py  code lines and figures of the gain DAC
# ---------------------------------------------------------------------

import numpy as np

from schivo.measure import _positive, _same_length, _scalar, _values

CODES = 128
THERMOMETER = 7
BINARY = 4

# VCTRL reaches V_P at this code, one code being V_P / PIVOT_CODE
PIVOT_CODE = 112

LINES = [f"t{j}" for j in range(THERMOMETER)] + [f"b{j}" for j in range(BINARY)]

# A sky130_fd_sc_hd__dfrtp_1 output drives each line: its Liberty tables
# at tt give about 30 ps of transition into a few fF, rising 7.8 ns/pF
# (5.6 kohm) and falling 4.4 ns/pF (3.2 kohm).
LINE_EDGE = 30e-12
LINE_OHMS = "4.4k"


def code_lines(code):
    """Levels (0 or 1) of T0..T6 and B0..B3 for a code.

    The upper three bits become seven thermometer lines, T_j high while
    they exceed j, and the lower four bits drive B3..B0 as they are.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"code {code!r} is not a whole number")
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0..{CODES - 1}")
    upper, lower = divmod(int(code), 2 ** BINARY)
    return ([int(upper > j) for j in range(THERMOMETER)]
            + [(lower >> j) & 1 for j in range(BINARY)])


def _codes(codes, values, name):
    codes = np.atleast_1d(_values("codes", codes, minimum=2))
    values = np.atleast_1d(_values(name, values, minimum=2))
    _same_length(codes=codes, **{name: values})
    if np.any(np.diff(codes) <= 0) or np.any(codes != np.round(codes)):
        raise ValueError("codes are not whole numbers in rising order")
    return codes, values


# =========================== static linearity ========================

def linearity(codes, vctrl, lo, hi):
    """Least-squares line of VCTRL against code over lo <= VCTRL <= hi.

    Returns the LSB (the line's slope), the codes of the window, the DNL
    of each step between them and the INL of each code, both in LSB. The
    window must hold consecutive codes, at least three.
    """
    codes, vctrl = _codes(codes, vctrl, "vctrl")
    lo, hi = _scalar("lo", lo), _scalar("hi", hi)
    inside = (vctrl >= lo) & (vctrl <= hi)
    window = codes[inside]
    if window.size < 3:
        raise ValueError(f"{window.size} codes lie in {lo}..{hi} V, at least 3 are needed")
    if np.any(np.diff(window) != 1):
        raise ValueError(f"the codes in {lo}..{hi} V are not consecutive")
    volts = vctrl[inside]
    slope, offset = np.polyfit(window, volts, 1)
    if slope <= 0.0:
        raise ValueError(f"VCTRL falls with code over {lo}..{hi} V")
    dnl = np.diff(volts) / slope - 1.0
    inl = (volts - (offset + slope * window)) / slope
    return {"lsb": float(slope), "codes": window, "dnl": dnl, "inl": inl}


def full_scale_error_pct(lsb, vp):
    """Scale error of one code against V_P / PIVOT_CODE, in percent."""
    return (_positive("lsb", lsb) * PIVOT_CODE / _positive("vp", vp) - 1.0) * 100.0


# =========================== gain step ===============================

def gain_slope_db_per_v(vctrl, gain_db, at):
    """Slope of the gain at each VCTRL of at, from gain points of one range.

    Each chord between neighbouring points stands at its midpoint, and
    the chords are joined by straight lines (held flat past the ends).
    """
    vctrl = np.atleast_1d(_values("vctrl", vctrl, minimum=2))
    gain_db = np.atleast_1d(_values("gain_db", gain_db, minimum=2))
    _same_length(vctrl=vctrl, gain_db=gain_db)
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("the gain points' VCTRL does not rise")
    at = _values("at", at)
    chords = np.diff(gain_db) / np.diff(vctrl)
    middles = (vctrl[1:] + vctrl[:-1]) / 2.0
    return np.interp(at, middles, chords)


def gain_steps_db(codes, vctrl, gain_vctrl, gain_db, below):
    """Gain step of each code below `below` to the next code, in dB.

    Each step is the local slope of the gain law at the code's VCTRL
    times the code's own VCTRL step. Returns the codes and their steps.
    """
    codes, vctrl = _codes(codes, vctrl, "vctrl")
    below = _scalar("below", below)
    chosen = codes[:-1] < below
    if not np.any(chosen):
        raise ValueError(f"no code lies below {below:g}")
    slope = gain_slope_db_per_v(gain_vctrl, gain_db, vctrl[:-1][chosen])
    return codes[:-1][chosen], slope * np.diff(vctrl)[chosen]
