# ---------------------------------------------------------------------
# gain.py  peak gain, span and dB-linearity from the gain sweep
# ---------------------------------------------------------------------

# As the gain bench's command (--run) it writes bench/gain.sp with the
# simulated cells, seeds its operating points from one solved at VCTRL
# 0.6 V (schivo.deck.seed) and runs it. Without --run it reads the
# points.txt that a run of the deck left, as the crossings' post script.

import os
import sys
from pathlib import Path

from schivo.deck import ROOT, run_seeded
from schivo.post import run, run_folder
from schivo.sweep import gain_figures, read_points

DECK = ROOT / "bench" / "gain.sp"
SEED_POINT = ["alter vctrl dc = 0.6"]


def simulate(folder):
    """Run the seeded deck and pass on the V_P and RF current it printed."""
    (Path(folder) / "points.txt").unlink(missing_ok=True)
    printed = run_seeded(DECK, folder, SEED_POINT)
    if not printed:
        raise ValueError(f"{DECK.name}: printed no V_P or RF current")
    print("\n".join(printed))


def main():
    folder = run_folder()
    if "--run" in sys.argv[1:]:
        simulate(folder)
    rows = read_points(os.path.join(folder, "points.txt"))
    figures = gain_figures(rows)

    for rng, (vctrl, gain) in figures.pop("curves").items():
        for v, g in zip(vctrl, gain):
            print(f"curve {rng} {v:.2f} {g:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    run(main, "gain.py")
