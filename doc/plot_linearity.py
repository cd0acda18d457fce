# ---------------------------------------------------------------------
# plot_linearity.py  dB-linearity error against VCTRL
# ---------------------------------------------------------------------

"""Writes doc/linearity.png from the gain bench of a signoff run.

Usage: python3 doc/plot_linearity.py RUN_FOLDER [OUTPUT]
"""

from matplotlib.lines import Line2D

import sheet
from schivo.measure import linearity_residuals_db
from schivo.model import HIGH
from schivo.sweep import FIT_HI, FIT_LO, gain_figures, read_points

SCRIPT = "doc/plot_linearity.py"
STYLES = {HIGH: "-", 1 - HIGH: "--"}


def draw(run, output, shown):
    limit = sheet.spec_of("gain.lin_err_db")["max"]
    plot, axis = sheet.figure()

    corners = sheet.corner_folders(run, "gain", SCRIPT)
    for corner, folder in corners:
        curves = gain_figures(read_points(folder / "points.txt"))["curves"]
        for rng, (vctrl, gain) in curves.items():
            x, residual = linearity_residuals_db(vctrl, gain, FIT_LO, FIT_HI)
            axis.plot(x, residual, STYLES[rng], color=sheet.colour(corner),
                      linewidth=1.4 if corner == "tt" else 0.9,
                      label=corner if rng == HIGH else None)

    # limit and legend
    for sign in (1.0, -1.0):
        axis.axhline(sign * limit, color="0.3", linewidth=0.8, linestyle=":")
    handles, labels = axis.get_legend_handles_labels()
    handles += [Line2D([], [], color="0.4", linestyle=STYLES[HIGH]),
                Line2D([], [], color="0.4", linestyle=STYLES[1 - HIGH]),
                Line2D([], [], color="0.3", linestyle=":")]
    labels += ["high range", "low range", f"limit ±{limit:g} dB"]
    axis.legend(handles, labels, fontsize=7, loc="lower center", ncol=4)

    axis.set_xlim(FIT_LO - 0.02, FIT_HI + 0.02)
    axis.set_ylim(-1.35 * limit, 1.35 * limit)
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("gain less its fitted line (dB)")
    axis.set_title(f"dB-linearity error, least-squares line over VCTRL {FIT_LO:g} to {FIT_HI:g} V",
                   fontsize=10)
    axis.grid(True, linewidth=0.3)
    sheet.save(plot, output, SCRIPT, shown, [corner for corner, _ in corners], sheet.EXTRACTED)


if __name__ == "__main__":
    sheet.main(draw, SCRIPT, "doc/linearity.png")
