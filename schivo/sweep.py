# ---------------------------------------------------------------------
# sweep.py  gain-sweep points written by the gain bench
# ---------------------------------------------------------------------

"""Reads the `point` lines that bench/gain.sp appends to points.txt.

Each line is ``point RANGE VCTRL RE IM IRF_MA VP_V``, where RE and IM are
v(rfout) for a 1 V source EMF.
"""

import math

import numpy as np

from schivo.measure import linearity_error_db, transducer_gain_db, worst

POINTS = 31
RANGES = (1, 0)

# dB-linearity fit window of VCTRL (V)
FIT_LO = 0.12
FIT_HI = 1.08


def read_rows(path, tag, fields):
    """Lines ``TAG F1 F2 ...`` that a deck appends with echo, as a float array.

    Raises ValueError on a line with another tag or another number of
    fields, a non-numeric or non-finite field, or a file with no such line.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if words[0] != tag or len(words) != fields + 1:
                raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}")
            try:
                row = [float(word) for word in words[1:]]
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in row):
                raise ValueError(f"{path}:{number}: non-finite value")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no '{tag}' lines")
    return np.array(rows)


def read_ranges(path, tag, fields, points=POINTS):
    """read_rows split by the range in the first field, {range: rows without it}.

    Raises ValueError on a range other than 0 or 1, or a range that does
    not hold exactly `points` rows.
    """
    rows = read_rows(path, tag, fields)
    unknown = set(rows[:, 0]) - set(RANGES)
    if unknown:
        raise ValueError(f"{path}: range {sorted(unknown)[0]:g} is neither 0 nor 1")
    ranges = {}
    for rng in RANGES:
        found = rows[rows[:, 0] == rng, 1:]
        if len(found) != points:
            raise ValueError(f"{path}: range {rng} has {len(found)} points, not {points}")
        ranges[rng] = found
    return ranges


def read_points(path, points=POINTS):
    """Return {range: [(vctrl, v_out, irf_ma, vp_v), ...]} in file order.

    Raises ValueError as read_ranges does.
    """
    ranges = read_ranges(path, "point", 6, points)
    return {rng: [(vctrl, complex(real, imag), irf, vp) for vctrl, real, imag, irf, vp in rows]
            for rng, rows in ranges.items()}


def gain_figures(rows, fit_lo=FIT_LO, fit_hi=FIT_HI):
    """Peak gain, span and dB-linearity of a two-range gain sweep.

    rows is what read_points returns. The peak is the high-range gain at
    VCTRL 1.2 V, the span that peak less the low-range gain at VCTRL 0 V,
    and the linearity error the worse range's largest distance from its
    least-squares line over fit_lo..fit_hi. The overlap is the low range's
    gain at VCTRL 1.2 V less the high range's at 0 V, negative where the
    two ranges leave a hole in the gain. Raises ValueError if the RF
    current does not rise with VCTRL up to fit_hi in either range, which
    marks an operating point that the reference or the loops missed.
    """
    curves = {}
    for rng, points in rows.items():
        vctrl = np.array([p[0] for p in points])
        current = np.array([p[2] for p in points])
        rising = current[vctrl <= fit_hi + 1e-9]
        if np.any(np.diff(rising) <= 0):
            raise ValueError(f"range {rng}: RF current is not rising with VCTRL")
        # source EMF is 1 V
        curves[rng] = (vctrl, transducer_gain_db(np.array([p[1] for p in points]), 1.0))

    return {**range_figures(curves, fit_lo, fit_hi), "curves": curves}


def range_figures(curves, fit_lo=FIT_LO, fit_hi=FIT_HI):
    """Peak, span, overlap and linearity of gain curves {range: (VCTRL, dB)}.

    Raises ValueError if a range has no point at VCTRL 0 or 1.2 V.
    """
    def at(rng, value):
        vctrl, gain = curves[rng]
        index = int(np.argmin(abs(vctrl - value)))
        if abs(vctrl[index] - value) > 1e-6:
            raise ValueError(f"range {rng} has no point at VCTRL {value} V")
        return float(gain[index])

    peak = at(1, 1.2)
    errors = {rng: linearity_error_db(*curves[rng], fit_lo, fit_hi) for rng in RANGES}
    return {
        "peak_db": peak,
        "span_db": peak - at(0, 0.0),
        "overlap_db": at(0, 1.2) - at(1, 0.0),
        "lin_err_high_db": errors[1],
        "lin_err_low_db": errors[0],
        "lin_err_db": worst([errors[1], errors[0]], "max"),
    }
