# ---------------------------------------------------------------------
# sheet.py  shared parts of the datasheet scripts
# ---------------------------------------------------------------------

import argparse
import functools
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from schivo.post import run  # noqa: E402
from schivo.sweep import FIT_HI, FIT_LO  # noqa: E402
from schivo.wrdata import read_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "schivo.toml"

EXTRACTED = "transistors, every block extracted"
MODEL = "model"

SIZE = (6.4, 4.0)
DPI = 100
LARGEST_PNG = 120_000


# =========================== configuration ===========================

@functools.cache
def read_config(path=CONFIG):
    """Corners and [[spec]] rows of a sign-off configuration and its include.

    The included rows come first, as in the sign-off tool's own table.
    """
    path = Path(path)
    config = tomllib.loads(path.read_text())
    corners = list(config.get("corner", []))
    specs = []
    if "include" in config:
        included = tomllib.loads((ROOT / config["include"]).read_text())
        corners += included.get("corner", [])
        specs += included.get("spec", [])
    specs += config.get("spec", [])
    if not corners:
        raise ValueError(f"{path}: no [[corner]] in the configuration or its include")
    return [corner["name"] for corner in corners], specs


def corners():
    return read_config()[0]


def colour(corner):
    return f"C{corners().index(corner)}"


def spec_of(figure):
    """The one [[spec]] row over all corners that judges figure."""
    rows = [spec for spec in read_config()[1] if spec["figure"] == figure
            and "corners" not in spec and "samples" not in spec]
    if len(rows) != 1:
        raise ValueError(f"{CONFIG}: {len(rows)} rows over all corners judge {figure}, not one")
    return rows[0]


# =========================== run folder ==============================

def corner_folders(run_folder, bench, script):
    """(corner, folder) of every corner the bench ran at, in corner order.

    A bench with no corner at all is an error. Corners that are missing
    are noted on stderr, because a sign-off run only simulates a bench at
    the corners its rows ask for.
    """
    base = Path(run_folder) / "spec" / bench
    found = [(corner, base / corner) for corner in corners() if (base / corner).is_dir()]
    if not found:
        raise ValueError(f"{base}: no corner folder of the {bench} bench")
    missing = [corner for corner in corners() if not (base / corner).is_dir()]
    if missing:
        print(f"{script}: note: the {bench} bench has no {', '.join(missing)} in {run_folder}",
              file=sys.stderr)
    return found


def printed(path, *names):
    """Single 'name = value' figures from a log, in the order asked."""
    try:
        figures = read_figures(Path(path).read_text())
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    values = []
    for name in names:
        found = figures.get(name, [])
        if len(found) != 1:
            raise ValueError(f"{path}: {name} is printed {len(found)} times, not once")
        values.append(found[0])
    return values


# =========================== figures =================================

def figure(rows=1, **options):
    return plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, **options)


def vctrl_axes(axis, ylabel, title):
    """Fit window shaded, range labels, grid and legend of a gain law plot."""
    axis.axvspan(FIT_LO, FIT_HI, color="0.93", zorder=0)
    axis.text(0.03, 0.95, "high range", transform=axis.transAxes, fontsize=8, va="top")
    axis.text(0.97, 0.05, "low range", transform=axis.transAxes, fontsize=8, ha="right")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="center left", ncol=2)


def save(plot, output, script, run_folder, corners, source):
    """Footer naming the script, run, corners and source, then the PNG."""
    footer = (f"Made by {script} from {run_folder}, corners {', '.join(corners)}.\n"
              f"Data: {source}.")
    plot.text(0.01, 0.01, footer, fontsize=6.5, color="0.35", linespacing=1.3)
    plot.tight_layout(rect=(0.0, 0.045, 1.0, 1.0))
    output = Path(output)
    plot.savefig(output, dpi=DPI)
    plt.close(plot)
    size = output.stat().st_size
    if size > LARGEST_PNG:
        raise ValueError(f"{output} is {size} bytes, more than {LARGEST_PNG}")
    print(f"wrote {output} ({size // 1000} kB)")


# =========================== entry point =============================

def main(draw, script, output):
    """Parse RUN [OUTPUT] and draw; bad input ends with exit 1."""
    parser = argparse.ArgumentParser(prog=script)
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/schivo")
    parser.add_argument("output", nargs="?", default=output)
    arguments = parser.parse_args()

    def body():
        folder = Path(arguments.run)
        if not (folder / "spec").is_dir():
            raise ValueError(f"{folder}: not a sign-off run folder (no spec/)")
        draw(folder, Path(arguments.output), arguments.run)

    run(body, script)
