# ---------------------------------------------------------------------
# plot_gain.py  gain against VCTRL plot for the README
# ---------------------------------------------------------------------

"""Writes doc/gain.png from the gain bench's points.txt of a signoff run.

Usage: python3 doc/plot_gain.py RUN_FOLDER [OUTPUT]

RUN_FOLDER is a signoff output folder such as build/signoff/schivo; every
corner found under RUN_FOLDER/spec/gain/ is drawn.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from schivo.sweep import gain_figures, read_points  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


def main():
    run = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/gain.png")
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    drawn = 0
    for corner in CORNERS:
        path = run / "spec" / "gain" / corner / "points.txt"
        if not path.exists():
            continue
        curves = gain_figures(read_points(path))["curves"]
        style = "-" if corner == "tt" else "--"
        for rng, (vctrl, gain) in curves.items():
            label = corner if rng == 1 else None
            axis.plot(vctrl, gain, style, linewidth=1.2 if corner == "tt" else 0.8,
                      color=f"C{CORNERS.index(corner)}", label=label)
        drawn += 1
    if not drawn:
        raise SystemExit(f"plot_gain.py: no gain points under {run}")
    axis.axvspan(0.12, 1.08, color="0.93", zorder=0)
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("transducer gain (dB)")
    axis.set_title("Gain at 2.44 GHz, high and low range, bias core extracted")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
