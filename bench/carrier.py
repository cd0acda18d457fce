# ---------------------------------------------------------------------
# carrier.py  transducer gain of the transient carrier
# ---------------------------------------------------------------------

import os

from schivo.measure import carrier_gain_db
from schivo.post import run, run_folder
from schivo.wrdata import read_wrdata

FREQ = 2.44e9
PERIOD = 1.0 / FREQ

# last 20 whole periods of the run, after the first 8.8 ns of carrier
STOP = 17e-9
START = STOP - 20 * PERIOD


def main():
    data = read_wrdata(os.path.join(run_folder(), "carrier.txt"),
                       ["time", "v(rfsrc)", "v(rfout)"])
    gain = carrier_gain_db(data["time"], data["v(rfout)"], data["v(rfsrc)"], START, STOP, FREQ)
    print(f"gain_db = {gain:.4f}")


if __name__ == "__main__":
    run(main, "carrier.py")
