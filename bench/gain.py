# ---------------------------------------------------------------------
# gain.py  peak gain, span and dB-linearity from the gain sweep
# ---------------------------------------------------------------------

import os

from schivo.deck import ROOT, run_seeded
from schivo.post import run, run_folder
from schivo.sweep import gain_figures, read_points

DECK = ROOT / "bench" / "gain.sp"


def main():
    # the deck prints V_P and the RF current at every point
    folder = run_folder()
    printed = run_seeded(DECK, folder)
    if not printed:
        raise ValueError(f"{DECK.name}: printed no V_P or RF current")
    print("\n".join(printed))

    rows = read_points(os.path.join(folder, "points.txt"))
    figures = gain_figures(rows)

    for rng, (vctrl, gain) in figures.pop("curves").items():
        for v, g in zip(vctrl, gain):
            print(f"curve {rng} {v:.2f} {g:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    run(main, "gain.py")
