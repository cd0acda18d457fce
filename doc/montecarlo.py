# ---------------------------------------------------------------------
# montecarlo.py  statistics of the clamp bench's mismatch samples
# ---------------------------------------------------------------------

"""Prints the mean, sigma and worst samples of IMAX and V_P.

Usage: python3 doc/montecarlo.py RUN_FOLDER

RUN_FOLDER is the --out folder of `signoff sim ... clamp --samples N`.
Its spec/values.csv holds one line for each row and sample.
"""

import csv
import sys
from pathlib import Path

import numpy as np

# row of each figure in the mismatch samples, with its centre for the worst
FIGURES = {
    "imax_ma": ("imax_clamp_mismatch", 10.0),
    "vp_v":    ("pivot_clamp_mismatch", 1.14),
}


def samples(values, row):
    found = {}
    with open(values, newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] != row or " sample " not in line["where"]:
                continue
            number = int(line["where"].split(" sample ")[1])
            found[number] = float(line["value"])
    if len(found) < 2:
        raise ValueError(f"{values}: fewer than two samples of {row}")
    return found


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    run = Path(sys.argv[1])
    values = run / "spec" / "values.csv"
    for figure, (row, centre) in FIGURES.items():
        found = samples(values, row)
        data = np.array(list(found.values()))
        worst = max(found, key=lambda number: abs(found[number] - centre))
        low = min(found, key=found.get)
        high = max(found, key=found.get)
        print(f"{figure}: {data.size} samples, mean {data.mean():.4f}, "
              f"sigma {data.std(ddof=1):.4f} ({100 * data.std(ddof=1) / data.mean():.2f}%), "
              f"least {found[low]:.4f} (sample {low}), most {found[high]:.4f} (sample {high}), "
              f"farthest from {centre} in sample {worst}")


if __name__ == "__main__":
    main()
