# ---------------------------------------------------------------------
# toggle.py  settling after RANGE steps and a PD pulse
# ---------------------------------------------------------------------

import os

from schivo.measure import settling_time, window_mean, worst
from schivo.post import run, run_folder
from schivo.wrdata import read_wrdata

TOLERANCE_PCT = 5.0
WINDOW = 0.5e-6

# run numbers of the deck and their VCTRL
SETTINGS = {1: "1p2", 2: "0p0"}

# event, its time, and the end of the span it settles in
EVENTS = [
    ("range_low", 10e-6, 20e-6),
    ("range_high", 20e-6, 30e-6),
    ("pd_release", 30.5e-6, 40e-6),
]
BEFORE = 10e-6


def settled(time, values, end):
    return window_mean(time, values, end - WINDOW, end)


def main():
    folder = run_folder()
    settles = []
    sticks = []
    for run_number, setting in SETTINGS.items():
        data = read_wrdata(os.path.join(folder, f"toggle_{run_number}.txt"), ["time", "irf", "v(vp)"])
        time, current = data["time"], data["irf"]
        start = settled(time, current, BEFORE)

        for event, begin, end in EVENTS:
            span = (time >= begin) & (time <= end)
            final = settled(time, current, end)
            settle = settling_time(time[span], current[span], final, TOLERANCE_PCT, begin)
            settles.append(settle * 1e6)
            print(f"settle_{event}_{setting}_us = {settle * 1e6:.3f}")
            print(f"ibias_{event}_{setting}_ma = {final * 1e3:.4f}")
            if event != "range_low":
                stick = abs(final - start) / abs(start) * 100.0
                sticks.append(stick)
                print(f"stick_{event}_{setting}_pct = {stick:.3f}")

        print(f"vp_v = {settled(time, data['v(vp)'], EVENTS[-1][2]):.4f}")

    print(f"settle_us = {worst(settles, 'max'):.3f}")
    print(f"stick_pct = {worst(sticks, 'max'):.3f}")


if __name__ == "__main__":
    run(main, "toggle.py")
