# ---------------------------------------------------------------------
# plot_spectrum.py  output spectrum of the model at the ACP test
# ---------------------------------------------------------------------

"""Writes doc/spectrum.png from the model bench of a signoff run at tt.

Usage: python3 doc/plot_spectrum.py RUN_FOLDER [OUTPUT]

Both spectra are drawn against their own peak, because the ideal signal
is scaled to the driver's input and not to its output.
"""

import numpy as np

import sheet
from bench.model import ACP_OUTPUT_DBM
from schivo.acp import BANDWIDTH, OFFSET
from schivo.sweep import read_rows

SCRIPT = "doc/plot_spectrum.py"
CORNER = "tt"

FLOOR_DB = -90.0


def relative_db(psd, path):
    if np.any(psd < 0.0) or psd.max() <= 0.0:
        raise ValueError(f"{path}: a PSD is negative or zero throughout")
    return 10.0 * np.log10(np.maximum(psd / psd.max(), 10.0 ** (FLOOR_DB / 10.0)))


def draw(run, output, shown):
    folder = run / "spec" / "model" / CORNER
    path = folder / "spectrum.txt"
    rows = read_rows(path, "spectrum", 3)
    if np.any(np.diff(rows[:, 0]) <= 0.0):
        raise ValueError(f"{path}: frequencies are not rising")
    acp, acp_ideal, pin = sheet.printed(folder / "command.log",
                                        "acp_dbc", "acp_ideal_dbc", "acp_pin_dbm")

    plot, axis = sheet.figure()
    freq = rows[:, 0] / 1e6
    axis.plot(freq, relative_db(rows[:, 1], path), color="C0", linewidth=1.2,
              label=f"model output, ACP {acp:.1f} dBc")
    axis.plot(freq, relative_db(rows[:, 2], path), "--", color="k", linewidth=0.7,
              label=f"ideal O-QPSK, ACP {acp_ideal:.1f} dBc")

    # channels
    axis.axvspan(-BANDWIDTH / 2e6, BANDWIDTH / 2e6, color="0.85", zorder=0, label="main channel")
    for centre in (-OFFSET, OFFSET):
        axis.axvspan((centre - BANDWIDTH / 2) / 1e6, (centre + BANDWIDTH / 2) / 1e6,
                     color="C1", alpha=0.15, zorder=0,
                     label=f"channels ±{OFFSET / 1e6:g} MHz" if centre > 0 else None)

    axis.set_xlim(freq[0], freq[-1])
    axis.set_ylim(FLOOR_DB, 5.0)
    axis.set_xlabel("offset from carrier (MHz)")
    axis.set_ylabel("PSD relative to peak (dB)")
    axis.set_title(f"Output spectrum at {ACP_OUTPUT_DBM:g} dBm out ({pin:.1f} dBm in), "
                   f"peak gain, {CORNER}", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right", framealpha=0.95)
    sheet.save(plot, output, SCRIPT, shown, [CORNER],
               f"{sheet.MODEL}, half-sine O-QPSK at 2 Mchip/s, Welch PSD")


if __name__ == "__main__":
    sheet.main(draw, SCRIPT, "doc/spectrum.png")
