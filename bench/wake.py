# ---------------------------------------------------------------------
# wake.py  bias settling and burst gain after PD release
# ---------------------------------------------------------------------

import os

from schivo.measure import (carrier_gain_db, gain_error_db, settling_error_pct, settling_time,
                            window_mean, worst)
from schivo.post import run, run_folder
from schivo.wrdata import read_wrdata

FREQ = 2.44e9
PERIOD = 1.0 / FREQ
RELEASE = 0.5e-6
CHECK = RELEASE + 2e-6
END = RELEASE + 10e-6

# final values: the last 0.5 us of the run
FINAL_FROM = END - 0.5e-6

# settling band, percent of final
BAND = 5.0

# each burst is measured over its last 16 whole periods
WINDOW = 16 * PERIOD
BURST_ENDS = (CHECK, END)

# run numbers of the deck and their names
SPEC_SETTINGS = {1: "high_1p2", 2: "low_0p0"}
RELEASE_SETTINGS = {3: "high_0p6", 4: "high_1p08"}


def bias_error(folder, run, setting):
    data = read_wrdata(os.path.join(folder, f"bias_{run}.txt"), ["time", "irf", "v(vp)"])
    time, current = data["time"], data["irf"]
    final = window_mean(time, current, FINAL_FROM, END)
    vp = window_mean(time, data["v(vp)"], FINAL_FROM, END)
    error = settling_error_pct(time, current, final, CHECK)
    settle = settling_time(time, current, final, BAND, RELEASE)
    return error, settle, final, vp


def burst_error(folder, run):
    data = read_wrdata(os.path.join(folder, f"burst_{run}.txt"), ["time", "v(rfsrc)", "v(rfout)"])
    gains = [carrier_gain_db(data["time"], data["v(rfout)"], data["v(rfsrc)"],
                             stop - WINDOW, stop, FREQ) for stop in BURST_ENDS]
    return gain_error_db(gains[0], gains[1]), gains


def worst_bias_error(folder, settings, settles):
    errors = []
    for run, setting in settings.items():
        error, settle, final, vp = bias_error(folder, run, setting)
        errors.append(error)
        settles.append(settle)
        print(f"ibias_err_{setting}_pct = {error:.3f}")
        print(f"settle_{setting}_us = {settle * 1e6:.3f}")
        print(f"ibias_final_{setting}_ma = {final * 1e3:.4f}")
        print(f"vp_v = {vp:.4f}")
    return worst(errors, "max")


def main():
    folder = run_folder()

    settles = []
    print(f"ibias_err_pct = {worst_bias_error(folder, SPEC_SETTINGS, settles):.3f}")
    print(f"ibias_err_release_pct = {worst_bias_error(folder, RELEASE_SETTINGS, settles):.3f}")
    print(f"settle_us = {worst(settles, 'max') * 1e6:.3f}")

    gain_errors = []
    for run, setting in SPEC_SETTINGS.items():
        error, gains = burst_error(folder, run)
        gain_errors.append(error)
        print(f"gain_2us_{setting}_db = {gains[0]:.3f}")
        print(f"gain_final_{setting}_db = {gains[1]:.3f}")
    print(f"gain_err_db = {worst(gain_errors, 'max'):.3f}")


if __name__ == "__main__":
    run(main, "wake.py")
