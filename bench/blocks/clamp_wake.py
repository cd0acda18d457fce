# ---------------------------------------------------------------------
# clamp_wake.py  settling times of the shortened wake runs
# ---------------------------------------------------------------------

import os

from schivo.measure import settling_time, window_mean, worst
from schivo.post import run, run_folder
from schivo.wrdata import read_wrdata

RELEASE = 0.5e-6
END = RELEASE + 4e-6
FINAL_FROM = END - 0.5e-6
BAND = 5.0

SETTINGS = {1: "high_1p2", 2: "low_0p0", 3: "high_0p6", 4: "high_1p08"}


def main():
    folder = run_folder()
    settles = []
    for number, setting in SETTINGS.items():
        data = read_wrdata(os.path.join(folder, f"bias_{number}.txt"), ["time", "irf", "v(vp)"])
        time, current = data["time"], data["irf"]
        final = window_mean(time, current, FINAL_FROM, END)
        settle = settling_time(time, current, final, BAND, RELEASE)
        settles.append(settle)
        print(f"settle_{setting}_us = {settle * 1e6:.3f}")
        print(f"ibias_final_{setting}_ma = {final * 1e3:.4f}")
    print(f"settle_us = {worst(settles, 'max') * 1e6:.3f}")


if __name__ == "__main__":
    run(main, "clamp_wake.py")
