# ---------------------------------------------------------------------
# loops.py  phase margin of every loop from the Tian probes
# ---------------------------------------------------------------------

import os

from schivo.measure import loop_gain_tian, phase_margin_deg
from schivo.post import run, run_folder
from schivo.wrdata import read_wrdata

# probe, its x and y nodes, and the VCTRL settings it runs at
LOOPS = [
    ("ref", "rpgx", "rpg", ["0p0"]),
    ("fol", "fngx", "fng", ["0p0", "1p2"]),
    ("vim", "gatemx", "gatem", ["0p0", "1p2"]),
    ("vir", "gaterx", "gater", ["0p0", "1p2"]),
    ("exp", "sx", "s", ["0p0", "1p2"]),
    ("clp", "vbx", "vb", ["1p2"]),
]

# loops whose margin also has a row of its own
OWN_FIGURES = {"clp": "pm_clamp_deg"}


def margin(folder, probe, x, y, setting):
    names = [f"v({x})", f"v({y})", f"i(vpr_{probe})"]
    columns = ["frequency"] + names
    runs = []
    for kind in ("v", "i"):
        data = read_wrdata(os.path.join(folder, f"{probe}_{setting}_{kind}.txt"), columns)
        runs.append(data)
    freq = runs[0]["frequency"].real
    loop = loop_gain_tian(*(runs[0][n] for n in names), *(runs[1][n] for n in names))
    return phase_margin_deg(freq, loop)


def main():
    folder = run_folder()
    for probe, x, y, settings in LOOPS:
        for setting in settings:
            pm = margin(folder, probe, x, y, setting)
            print(f"pm_{probe}_{setting}_deg = {pm:.2f}")
            print(f"pm_deg = {pm:.2f}")
            if probe in OWN_FIGURES:
                print(f"{OWN_FIGURES[probe]} = {pm:.2f}")


if __name__ == "__main__":
    run(main, "loops.py")
