# ---------------------------------------------------------------------
# steps.py  overshoot and ringing of the bias core's loops
# ---------------------------------------------------------------------

import os

from schivo.measure import ring_count, step_overshoot_pct, window_mean, worst
from schivo.post import run, run_folder
from schivo.wrdata import read_wrdata

WINDOW = 0.5e-6

# Crossings are counted outside a band of 2% of the step, so the slow
# tail of a settled response is not taken for ringing.
BAND = 0.02

# run numbers of the deck and their names
SETTINGS = {1: "free", 2: "engaged"}

# step, its time and the end of its span; the VCTRL step is left out
# where the clamp holds the current, because the output hardly moves
STEPS = [("vctrl", 6e-6, 10e-6), ("iref", 10e-6, 14e-6)]
SKIP = {("engaged", "vctrl")}


def settled(time, values, end):
    return window_mean(time, values, end - WINDOW, end)


def main():
    folder = run_folder()
    overshoots = []
    rings = []
    for run_number, setting in SETTINGS.items():
        data = read_wrdata(os.path.join(folder, f"steps_{run_number}.txt"), ["time", "irf", "v(vp)"])
        time, current = data["time"], data["irf"]
        for step, begin, end in STEPS:
            if (setting, step) in SKIP:
                continue
            span = (time >= begin) & (time <= end)
            initial = settled(time, current, begin)
            final = settled(time, current, end)
            overshoot = step_overshoot_pct(time[span], current[span], begin, initial, final)
            ring = ring_count(time[span], current[span], begin, final, BAND * abs(final - initial))
            overshoots.append(overshoot)
            rings.append(ring)
            print(f"step_{setting}_{step}_pct = {100.0 * (final - initial) / initial:.3f}")
            print(f"overshoot_{setting}_{step}_pct = {overshoot:.2f}")
            print(f"ring_{setting}_{step} = {ring}")
        print(f"vp_v = {settled(time, data['v(vp)'], STEPS[-1][2]):.4f}")

    print(f"overshoot_pct = {worst(overshoots, 'max'):.2f}")
    print(f"ring = {int(worst(rings, 'max'))}")


if __name__ == "__main__":
    run(main, "steps.py")
