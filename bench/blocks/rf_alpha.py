# ---------------------------------------------------------------------
# rf_alpha.py  slope of the RF gain law and its bend per window
# ---------------------------------------------------------------------

import os

import numpy as np

from schivo.measure import linearity_error_db, transducer_gain_db
from schivo.post import run, run_folder

# RF current in mA at VCTRL 0.12 and 1.08 V in each range, from the gain
# bench on the schematic with K at 1.70 /V (k_high_cold: make crossings,
# R2 scaled by 1.222).
# They are set by the bias core alone, so they hold for any RF device
# that keeps the rf_mirror ratio.
WINDOWS = {
    "tt":          {1: (1.847, 9.104), 0: (0.2481, 1.173)},
    "ss_hot":      {1: (2.405, 9.075), 0: (0.3098, 1.158)},
    "ss_cold":     {1: (1.493, 8.652), 0: (0.1919, 1.108)},
    "ff_hot":      {1: (2.181, 9.554), 0: (0.3245, 1.332)},
    "ff_cold":     {1: (1.249, 9.245), 0: (0.1792, 1.225)},
    "k_high_cold": {1: (0.7978, 8.993), 0: (0.1155, 1.193)},
}
NAMES = {1: "high", 0: "low"}


def read_sweep(path):
    """Return {range: (irf_ma, gain_db, vx_v, gm1_ms, gm2_ms)} by current."""
    rows = {1: [], 0: []}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0] != "alpha_point" or len(fields) != 9:
                raise ValueError(f"unparsed line {line.strip()!r}")
            rng = int(fields[1])
            irf, real, imag, vx, gm1, gm2 = (float(field) for field in fields[3:])
            rows[rng].append((irf, complex(real, imag), vx, gm1, gm2))
    sweeps = {}
    for rng, points in rows.items():
        if len(points) < 5:
            raise ValueError(f"range {rng} has {len(points)} points")
        points.sort(key=lambda point: point[0])
        current = np.array([p[0] for p in points])
        gain = transducer_gain_db(np.array([p[1] for p in points]), 1.0)
        extra = [np.array([p[n] for p in points]) for n in (2, 3, 4)]
        sweeps[rng] = (current, gain, *extra)
    return sweeps


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    sweeps = read_sweep(os.path.join(run_folder(), "alpha_points.txt"))

    # slope in dB of gain per dB of current, from neighbouring points
    slopes = {}
    # columns: range, RF current (mA), gain (dB), alpha, alpha of gm
    # alone, V(X) (V), gm of the common source and cascode (mS)
    for rng, (current, gain, vx, gm1, gm2) in sweeps.items():
        level = 20 * np.log10(current)
        alpha = np.gradient(gain, level)
        alpha_gm = np.gradient(20 * np.log10(gm1), level)
        slopes[rng] = (level, gain, alpha)
        for row in zip(current, gain, alpha, alpha_gm, vx, gm1, gm2):
            print("curve {} {:.4f} {:.3f} {:.3f} {:.3f} {:.3f} {:.2f} {:.2f}".format(rng, *row))

    level, gain, alpha = slopes[1]
    print(f"gain_10ma_db = {float(np.interp(20.0, level, gain)):.3f}")

    # alpha at the window ends, and the bend that this law alone gives
    # on an exact exponential across the window
    for rng, (low, high) in WINDOWS[corner].items():
        level, gain, alpha = slopes[rng]
        if not (level[0] <= 20 * np.log10(low) and 20 * np.log10(high) <= level[-1]):
            raise ValueError(f"range {rng}: window {low}..{high} mA is outside the sweep")
        ends = 20 * np.log10([low, high])
        alpha_ends = np.interp(ends, level, alpha)
        vctrl = np.linspace(0.12, 1.08, 25)
        window = np.linspace(ends[0], ends[1], 25)
        bend = linearity_error_db(vctrl, np.interp(window, level, gain), 0.12, 1.08)
        name = NAMES[rng]
        print(f"alpha_{name}_bottom = {alpha_ends[0]:.4f}")
        print(f"alpha_{name}_top = {alpha_ends[1]:.4f}")
        print(f"window_{name}_db = {ends[1] - ends[0]:.3f}")
        print(f"bend_{name}_db = {bend:.4f}")
        print(f"gain_{name}_top_db = {float(np.interp(ends[1], level, gain)):.3f}")


if __name__ == "__main__":
    run(main, "rf_alpha.py")
