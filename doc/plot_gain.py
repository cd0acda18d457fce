# ---------------------------------------------------------------------
# plot_gain.py  gain against VCTRL plot for the datasheet
# ---------------------------------------------------------------------

"""Writes doc/gain.png from the gain and model benches of a signoff run.

Usage: python3 doc/plot_gain.py RUN_FOLDER [OUTPUT]

RUN_FOLDER is a signoff output folder such as build/signoff/schivo; every
corner found under RUN_FOLDER/spec/gain/ is drawn, and the model at tt.
"""

import sheet
from schivo.model import HIGH, LOW, RANGES
from schivo.sweep import gain_figures, read_points, read_rows

SCRIPT = "doc/plot_gain.py"


def draw(run, output, shown):
    plot, axis = sheet.figure()

    # transistors
    corners = sheet.corner_folders(run, "gain", SCRIPT)
    overlaps = []
    for corner, folder in corners:
        figures = gain_figures(read_points(folder / "points.txt"))
        for rng, (vctrl, gain) in figures["curves"].items():
            axis.plot(vctrl, gain, color=sheet.colour(corner),
                      linewidth=1.4 if corner == "tt" else 0.9,
                      label=corner if rng == HIGH else None)
        overlaps.append((figures["overlap_db"], corner, figures["curves"]))

    # the least overlap, between the high range's bottom and the low range's top
    least, corner, curves = min(overlaps, key=lambda item: item[0])
    bottom, top = curves[HIGH][1][0], curves[LOW][1][-1]
    axis.axhspan(bottom, top, color=sheet.colour(corner), alpha=0.2, zorder=0.5)
    axis.text(0.6, (bottom + top) / 2, f"least overlap {least:.2f} dB ({corner})",
              fontsize=7, va="center")

    # model at tt
    path = run / "spec" / "model" / "tt" / "curves.txt"
    rows = read_rows(path, "curve", 4)
    for rng in RANGES:
        chosen = rows[rows[:, 0] == rng]
        if len(chosen) < 2:
            raise ValueError(f"{path}: range {rng} has {len(chosen)} points")
        axis.plot(chosen[:, 1], chosen[:, 2], "--", color="k", linewidth=0.7,
                  label="model, tt" if rng == HIGH else None)

    sheet.vctrl_axes(axis, "transducer gain (dB)",
                     "Gain at 2.44 GHz, fit window and least range overlap shaded")
    sheet.save(plot, output, SCRIPT, shown, [corner for corner, _ in corners],
               f"{sheet.EXTRACTED}, dashed line {sheet.MODEL} at tt")


if __name__ == "__main__":
    sheet.main(draw, SCRIPT, "doc/gain.png")
