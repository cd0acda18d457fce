# ---------------------------------------------------------------------
# plot_drive.py  gain law at the radio's drive for the datasheet
# ---------------------------------------------------------------------

"""Writes doc/drive.png from the model bench of a signoff run.

Usage: python3 doc/plot_drive.py RUN_FOLDER [OUTPUT]

Every corner found under RUN_FOLDER/spec/model/ is drawn at the input
that gives -6 dBm at peak gain, with the small-signal law at tt dashed.
"""

import sheet
from schivo.model import HIGH, RANGES
from schivo.sweep import read_rows

SCRIPT = "doc/plot_drive.py"


def draw(run, output, shown):
    plot, axis = sheet.figure()

    corners = sheet.corner_folders(run, "model", SCRIPT)
    for corner, folder in corners:
        path = folder / "drive.txt"
        rows = read_rows(path, "drive", 4)
        for rng in RANGES:
            chosen = rows[rows[:, 0] == rng]
            if len(chosen) < 2:
                raise ValueError(f"{path}: range {rng} has {len(chosen)} points")
            axis.plot(chosen[:, 1], chosen[:, 3], color=sheet.colour(corner),
                      linewidth=1.4 if corner == "tt" else 0.9,
                      label=corner if rng == HIGH else None)
            if corner == "tt":
                axis.plot(chosen[:, 1], chosen[:, 2], "--", color="k", linewidth=0.7,
                          label="small signal, tt" if rng == HIGH else None)

    sheet.vctrl_axes(axis, "gain (dB)", "Gain at the input that gives -6 dBm at peak gain")
    sheet.save(plot, output, SCRIPT, shown, [corner for corner, _ in corners],
               f"{sheet.MODEL}, fitted to block runs of the extracted blocks")


if __name__ == "__main__":
    sheet.main(draw, SCRIPT, "doc/drive.png")
