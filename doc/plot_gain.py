# ---------------------------------------------------------------------
# plot_gain.py  gain against VCTRL plot for the datasheet
# ---------------------------------------------------------------------

"""Writes doc/gain.png from the gain and model benches of a signoff run.

Usage: python3 doc/plot_gain.py RUN_FOLDER [OUTPUT]

RUN_FOLDER is a signoff output folder such as build/signoff/schivo; every
corner found under RUN_FOLDER/spec/gain/ is drawn, and the model at tt.
"""

import sheet
from schivo.model import HIGH, RANGES
from schivo.sweep import FIT_HI, FIT_LO, gain_figures, read_points, read_rows

SCRIPT = "doc/plot_gain.py"


def draw(run, output, shown):
    plot, axis = sheet.figure()

    # transistors
    corners = sheet.corner_folders(run, "gain", SCRIPT)
    for corner, folder in corners:
        curves = gain_figures(read_points(folder / "points.txt"))["curves"]
        for rng, (vctrl, gain) in curves.items():
            axis.plot(vctrl, gain, color=sheet.colour(corner),
                      linewidth=1.4 if corner == "tt" else 0.9,
                      label=corner if rng == HIGH else None)

    # model at tt
    path = run / "spec" / "model" / "tt" / "curves.txt"
    rows = read_rows(path, "curve", 4)
    for rng in RANGES:
        chosen = rows[rows[:, 0] == rng]
        if len(chosen) < 2:
            raise ValueError(f"{path}: range {rng} has {len(chosen)} points")
        axis.plot(chosen[:, 1], chosen[:, 2], "--", color="k", linewidth=0.7,
                  label="model, tt" if rng == HIGH else None)

    axis.axvspan(FIT_LO, FIT_HI, color="0.93", zorder=0)
    axis.text(0.03, 0.95, "high range", transform=axis.transAxes, fontsize=8, va="top")
    axis.text(0.97, 0.05, "low range", transform=axis.transAxes, fontsize=8, ha="right")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("transducer gain (dB)")
    axis.set_title("Gain at 2.44 GHz, fit window shaded", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="center left", ncol=2)
    sheet.save(plot, output, SCRIPT, shown, [corner for corner, _ in corners],
               f"{sheet.EXTRACTED}, dashed line {sheet.MODEL} at tt")


if __name__ == "__main__":
    sheet.main(draw, SCRIPT, "doc/gain.png")
