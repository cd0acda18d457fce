# ---------------------------------------------------------------------
# startup.py  RF bias after each supply ramp against the forced run
# ---------------------------------------------------------------------

import os

from schivo.measure import window_mean, worst
from schivo.post import run, run_folder
from schivo.wrdata import read_wrdata

# run name, end of run (s)
RAMPS = {"fast": 20e-6, "slow": 120e-6}
SETTINGS = {1: "high_0p0", 2: "low_0p0", 3: "high_1p08"}
AVERAGE = 1e-6


def final(time, values, end):
    return window_mean(time, values, end - AVERAGE, end)


def main():
    folder = run_folder()
    deviations = []
    for ramp, end in RAMPS.items():
        for run, setting in SETTINGS.items():
            data = read_wrdata(os.path.join(folder, f"{ramp}_{run}.txt"),
                               ["time", "iramp", "igood", "v(vpr)", "v(vpg)"])
            time = data["time"]
            ramped = final(time, data["iramp"], end)
            forced = final(time, data["igood"], end)
            if forced <= 0:
                raise ValueError(f"{ramp}_{run}: forced run carries no RF current")
            deviation = abs(ramped - forced) / forced * 100
            deviations.append(deviation)
            print(f"ibias_dev_{ramp}_{setting}_pct = {deviation:.3f}")
            print(f"vp_v = {final(time, data['v(vpr)'], end):.4f}")
            print(f"vp_forced_v = {final(time, data['v(vpg)'], end):.4f}")
    print(f"ibias_dev_pct = {worst(deviations, 'max'):.3f}")


if __name__ == "__main__":
    run(main, "startup.py")
