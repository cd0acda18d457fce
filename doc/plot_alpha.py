# ---------------------------------------------------------------------
# plot_alpha.py  RF stage alpha against bias current
# ---------------------------------------------------------------------

"""Writes doc/alpha.png from the model bench of a signoff run.

Usage: python3 doc/plot_alpha.py RUN_FOLDER [OUTPUT]

Alpha is the slope of the RF stage's gain in dB per dB of bias current,
taken from the model's gain law at each corner the model bench ran at.
"""

from matplotlib.ticker import FormatStrFormatter, NullFormatter

import sheet
from schivo.sweep import read_rows

SCRIPT = "doc/plot_alpha.py"


def draw(run, output, shown):
    plot, axis = sheet.figure()

    corners = sheet.corner_folders(run, "model", SCRIPT)
    for corner, folder in corners:
        rows = read_rows(folder / "alpha.txt", "alpha", 2)
        if len(rows) < 2 or (rows[:, 0] <= 0.0).any():
            raise ValueError(f"{folder / 'alpha.txt'}: needs two or more positive currents")
        axis.semilogx(rows[:, 0], rows[:, 1], color=sheet.colour(corner),
                      linewidth=1.4 if corner == "tt" else 0.9, label=corner)

    axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xticks([0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0])
    axis.set_xlim(0.9 * min(line.get_xdata().min() for line in axis.lines),
                  1.1 * max(line.get_xdata().max() for line in axis.lines))
    axis.set_xlabel("RF bias current (mA)")
    axis.set_ylabel("alpha (dB per dB of current)")
    axis.set_title("RF stage gain slope against bias current", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    sheet.save(plot, output, SCRIPT, shown, [corner for corner, _ in corners],
               f"{sheet.MODEL} (gain law fitted to block runs of the RF stage)")


if __name__ == "__main__":
    sheet.main(draw, SCRIPT, "doc/alpha.png")
