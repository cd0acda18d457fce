# ---------------------------------------------------------------------
# stability.py  least mu of the driver from its S-parameters
# ---------------------------------------------------------------------

import os

import numpy as np

from schivo.deck import ROOT, run_seeded
from schivo.measure import s_parameters, stability_mu, worst
from schivo.post import run, run_folder
from schivo.wrdata import read_wrdata

DECK = ROOT / "bench" / "stability.sp"

SETTINGS = [(rng, vctrl) for rng in ("1", "0") for vctrl in ("0.0", "0.6", "1.2")]
COLUMNS = ["frequency", "v(rfin)", "v(rfout)"]
CARRIER = 2.44e9

# band around the carrier where the driver without gate loss fell below 1
BAND = (1e9, 3e9)


def main():
    folder = run_folder()
    print("\n".join(run_seeded(DECK, folder)))
    least = []
    least_band = []
    for rng, vctrl in SETTINGS:
        runs = [read_wrdata(os.path.join(folder, f"s_{rng}_{vctrl}_{port}.txt"), COLUMNS)
                for port in (1, 2)]
        freq = runs[0]["frequency"].real
        if not np.array_equal(freq, runs[1]["frequency"].real):
            raise ValueError(f"the two runs at range {rng}, VCTRL {vctrl} V differ in frequency")
        s11, s21, s12, s22 = s_parameters(runs[0]["v(rfin)"], runs[0]["v(rfout)"],
                                          runs[1]["v(rfin)"], runs[1]["v(rfout)"])
        mu = stability_mu(s11, s21, s12, s22)
        k = int(np.argmin(mu))
        carrier = int(np.argmin(np.abs(freq - CARRIER)))
        tag = f"{'high' if rng == '1' else 'low'}_{vctrl.replace('.', 'p')}"
        print(f"mu_{tag} = {mu[k]:.4f}")
        print(f"mu_{tag}_freq_ghz = {freq[k] / 1e9:.3f}")
        print(f"s11_{tag}_db = {20 * np.log10(abs(s11[carrier])):.3f}")
        band = (freq >= BAND[0]) & (freq <= BAND[1])
        if not np.any(band):
            raise ValueError(f"no frequency of the sweep lies in {BAND[0]:g} to {BAND[1]:g} Hz")
        print(f"mu_{tag}_band = {mu[band].min():.4f}")
        least.append(mu[k])
        least_band.append(mu[band].min())
    print(f"mu_band_min = {worst(least_band, 'min'):.4f}")
    print(f"mu_min = {worst(least, 'min'):.4f}")


if __name__ == "__main__":
    run(main, "stability.py")
