# ---------------------------------------------------------------------
# plot_amam.py  AM-AM and AM-PM of the RF stage
# ---------------------------------------------------------------------

"""Writes doc/amam.png from the model bench of a signoff run at tt.

Usage: python3 doc/plot_amam.py RUN_FOLDER [OUTPUT]

The curves are the power sweeps behind the model's tables, one for each
table current, each taken against its own gain at the lowest level.
"""

import matplotlib.pyplot as plt
import numpy as np

import sheet
from schivo.sweep import read_rows

SCRIPT = "doc/plot_amam.py"
CORNER = "tt"


def draw(run, output, shown):
    folder = run / "spec" / "model" / CORNER
    rows = read_rows(folder / "amam.txt", "amam", 4)
    (pin_acp,) = sheet.printed(folder / "command.log", "acp_pin_dbm")

    currents = sorted(set(rows[:, 0]), reverse=True)
    shades = plt.get_cmap("viridis")(np.linspace(0.0, 0.9, len(currents)))
    plot, (gain_axis, phase_axis) = sheet.figure(2, sharex=True)
    for current, shade in zip(currents, shades):
        sweep = rows[rows[:, 0] == current]
        if len(sweep) < 3 or np.any(np.diff(sweep[:, 1]) <= 0.0):
            raise ValueError(f"{folder / 'amam.txt'}: the sweep at {current:g} mA "
                             "is not three or more rising input levels")
        phase = np.degrees(np.unwrap(np.radians(sweep[:, 3])))
        gain_axis.plot(sweep[:, 1], sweep[:, 2] - sweep[0, 2], color=shade, linewidth=1.0,
                       label=f"{current:.2f} mA")
        phase_axis.plot(sweep[:, 1], phase - phase[0], color=shade, linewidth=1.0)

    # input level of the ACP test
    for axis in (gain_axis, phase_axis):
        axis.axvline(pin_acp, color="0.3", linewidth=0.8, linestyle=":")
        axis.grid(True, linewidth=0.3)
    gain_axis.text(pin_acp, 0.9, f" ACP test at {currents[0]:.2f} mA, {pin_acp:.1f} dBm",
                   transform=gain_axis.get_xaxis_transform(), fontsize=7, va="top")

    gain_axis.set_ylabel("gain change (dB)")
    phase_axis.set_ylabel("phase change (deg)")
    phase_axis.set_xlabel("available input power (dBm)")
    gain_axis.set_title(f"RF stage AM-AM and AM-PM at 2.44 GHz, {CORNER}", fontsize=10)
    gain_axis.legend(fontsize=6.5, loc="upper left", ncol=2, title="bias current",
                     title_fontsize=6.5)
    sheet.save(plot, output, SCRIPT, shown, [CORNER],
               "extracted RF stage alone with an ideal cascode gate, the block runs behind the model's "
               "tables; ACP input level from the model")


if __name__ == "__main__":
    sheet.main(draw, SCRIPT, "doc/amam.png")
