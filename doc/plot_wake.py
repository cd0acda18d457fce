# ---------------------------------------------------------------------
# plot_wake.py  RF bias settling after PD release
# ---------------------------------------------------------------------

"""Writes doc/wake.png from the wake bench of a signoff run.

Usage: python3 doc/plot_wake.py RUN_FOLDER [OUTPUT]

The four settings are drawn at the corner whose slowest setting takes
longest to settle within the band.
"""

import sheet
from bench.wake import BAND, CHECK, RELEASE, RELEASE_SETTINGS, SPEC_SETTINGS, bias_error
from schivo.wrdata import read_wrdata

SCRIPT = "doc/plot_wake.py"

SETTINGS = {
    1: "high range, VCTRL 1.2 V",
    2: "low range, VCTRL 0 V",
    3: "high range, VCTRL 0.6 V",
    4: "high range, VCTRL 1.08 V",
}


def draw(run, output, shown):
    # slowest corner
    settles = {}
    for corner, folder in sheet.corner_folders(run, "wake", SCRIPT):
        names = {**SPEC_SETTINGS, **RELEASE_SETTINGS}
        settles[corner] = {setting: bias_error(folder, setting, names[setting])[1:3]
                           for setting in SETTINGS}
    corner = max(settles, key=lambda name: max(settle for settle, _ in settles[name].values()))
    folder = run / "spec" / "wake" / corner

    plot, axis = sheet.figure()
    for setting, label in SETTINGS.items():
        settle, final = settles[corner][setting]
        data = read_wrdata(folder / f"bias_{setting}.txt", ["time", "irf"])
        axis.plot((data["time"] - RELEASE) * 1e6, data["irf"] / final, linewidth=1.0,
                  label=f"{label}, {final * 1e3:.2f} mA, settled {settle * 1e6:.2f} us")

    # band and check time
    axis.axhspan(1.0 - BAND / 100.0, 1.0 + BAND / 100.0, color="0.9", zorder=0,
                 label=f"±{BAND:g}% band")
    axis.axvline((CHECK - RELEASE) * 1e6, color="0.3", linewidth=0.8, linestyle=":")
    axis.text((CHECK - RELEASE) * 1e6, 0.5, f" {(CHECK - RELEASE) * 1e6:g} us", fontsize=7)

    axis.set_xlim(-0.2, 3.0)
    axis.set_xlabel("time after PD release (us)")
    axis.set_ylabel("RF bias current / final value")
    slowest = max(settle for settle, _ in settles[corner].values())
    axis.set_title(f"Wake-up at {corner}, the slowest corner ({slowest * 1e6:.2f} us)",
                   fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    sheet.save(plot, output, SCRIPT, shown, [corner], sheet.EXTRACTED)


if __name__ == "__main__":
    sheet.main(draw, SCRIPT, "doc/wake.png")
