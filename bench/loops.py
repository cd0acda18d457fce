# ---------------------------------------------------------------------
# loops.py  loops bench: every loop opened in the simulated netlist
# ---------------------------------------------------------------------

import os
from pathlib import Path

from schivo.deck import ROOT, TOPS, ngspice, seed, write_deck
from schivo.measure import gain_margin_db, loop_gain_tian, phase_margin_deg
from schivo.netlist import (flatten, open_loop, read_subckts, replace_subckt,
                            same_devices, write_subckt)
from schivo.post import run, run_folder
from schivo.sweep import read_rows
from schivo.wrdata import read_wrdata

DECK = ROOT / "bench" / "loops.sp"
DUT = "xdut"
SWEEP = "ac dec 20 1k 10g"

# VCTRL of each setting, high range
SETTINGS = {"0p0": 0.0, "1p2": 1.2}

# Each loop is broken at the gates on one net whose channel touches a
# second net, so the driving side keeps the net and its wiring:
#   ref  reference amplifier output PG, at the core, output and follower mirrors
#   fol  V_OFF follower's NG, at the sink on VOFF
#   vim  V-I amplifier output, main cell, at the follower
#   vir  V-I amplifier output, replica cell, at the follower
#   exp  I_P loop node, at the pair's tail
#   clp  clamp amplifier output VB, at the bypass
LOOPS = [
    ("ref", "ref",       "pg",        "vdd",           ["0p0"]),
    ("fol", "ref",       "ng",        "voff",          ["0p0", "1p2"]),
    ("vim", "bias_core", "xvi_gatem", "xvi_xm",        ["0p0", "1p2"]),
    ("vir", "bias_core", "xvi_gater", "xvi_xr",        ["0p0", "1p2"]),
    ("exp", "bias_core", "ip",        "xexp_s",        ["0p0", "1p2"]),
    ("clp", "bias_core", "xclmp_vb",  "xclmp_xcore_n", ["1p2"]),
]

# loops whose margin also has a row of its own
OWN_FIGURES = {"clp": ["pm_clamp_deg"], "vim": ["pm_vi_deg"], "vir": ["pm_vi_deg"],
               "fol": ["pm_voff_deg"]}

# gate widths at a break may differ from the schematic by LVS's tolerance
WIDTH_TOLERANCE = 0.01


# =========================== opening =================================

def instances(schematic, top="schivo"):
    """Instance path of each leaf cell under a top level, through any top level it holds."""
    found = {}
    for element in schematic[top].elements:
        if element.letter != "x":
            continue
        if element.model in TOPS:
            for cell, paths in instances(schematic, element.model).items():
                found.setdefault(cell, []).extend(f"{element.name}.{path}" for path in paths)
        else:
            found.setdefault(element.model, []).append(element.name)
    return found


def open_cells(netlist, schematic, loops=LOOPS, top="schivo"):
    """Open every loop in a flat copy of its cell; the probes' paths and breaks."""
    used = read_subckts(netlist)
    text = Path(netlist).read_text()
    paths = instances(schematic, top)
    breaks = {}
    for cell in dict.fromkeys(loop[1] for loop in loops):
        if cell not in used:
            raise ValueError(f"{netlist} holds no cell {cell}")
        if len(paths.get(cell, [])) != 1:
            raise ValueError(f"the top level holds {len(paths.get(cell, []))} instances of {cell}")
        path = f"{DUT}.{paths[cell][0]}"

        opened = flatten(used, cell)
        intended = flatten(schematic, cell)
        view = "schematic" if same_devices(opened, intended) else "extracted"
        for probe, owner, net, channel, _ in loops:
            if owner != cell:
                continue
            opened, cut = open_loop(opened, probe, net, channel)
            intended, expected = open_loop(intended, probe, net, channel)
            if abs(cut.width_um - expected.width_um) > WIDTH_TOLERANCE * expected.width_um:
                raise ValueError(f"loop {probe}: {cut.width_um:.3f} um of gate on {net} in the "
                                 f"{view} {cell}, {expected.width_um:.3f} um in the schematic")
            breaks[probe] = (path, cut)
            gates = f"{len(cut.gates)} gate" + ("s" if len(cut.gates) > 1 else "")
            print(f"loop {probe}: opened in the {view} netlist of {cell} at {net}, "
                  f"{gates} of {cut.width_um:.2f} um moved to {cut.probe_node}")
        text = replace_subckt(text, cell, write_subckt(opened, f"{cell}, {view}, loops opened"))
    return text, breaks


def setting_lines(breaks, loops, setting, vp_lines):
    """Control lines that sweep every loop of one setting, one probe at a time.

    The first sweep's own operating point (keepopinfo) is where vp_lines
    read V_P.
    """
    lines, first = [], True
    for probe, _, _, _, settings in loops:
        if setting not in settings:
            continue
        path, cut = breaks[probe]
        vectors = " ".join(vectors_of(path, cut, probe))
        for kind, source in (("v", f"@v.{path}.vpr_{probe}[acmag]"),
                             ("i", f"@i.{path}.ipr_{probe}[acmag]")):
            lines += [f"alter {source} = 1", SWEEP,
                      f"wrdata {probe}_{setting}_{kind}.txt {vectors}"]
            if first:
                lines += ["setplot previous"] + vp_lines
                first = False
            lines += [f"alter {source} = 0", "destroy all"]
    return lines


def control(breaks):
    # keepopinfo keeps each ac analysis's own operating point as a plot,
    # where the first sweep of a setting reads V_P
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option keepopinfo"]
    for setting, vctrl in SETTINGS.items():
        lines.append(f"alter vctrl dc = {vctrl}")
        lines += setting_lines(breaks, LOOPS, setting,
                               ["let vp = v(vp)", f'echo "vp {vctrl} $&vp" >> vp.txt'])
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def vectors_of(path, cut, probe):
    return [f"v({path}.{cut.net})", f"v({path}.{cut.probe_node})", f"i(v.{path}.vpr_{probe})"]


# =========================== margins =================================

def margins(folder, path, cut, probe, setting):
    names = vectors_of(path, cut, probe)
    runs = [read_wrdata(folder / f"{probe}_{setting}_{kind}.txt", ["frequency"] + names)
            for kind in ("v", "i")]
    freq = runs[0]["frequency"].real
    loop = loop_gain_tian(*(runs[0][name] for name in names), *(runs[1][name] for name in names))
    gain_margin = gain_margin_db(freq, loop)
    if gain_margin == float("inf"):
        raise ValueError(f"loop {probe} at {setting}: the phase never reaches -180 deg "
                         f"below {freq[-1]:.3g} Hz, so the gain margin is not measured")
    return phase_margin_deg(freq, loop), gain_margin


def print_margins(folder_of, breaks, loops, own_figures):
    """Each loop's margins at each setting, from the sweeps in folder_of(setting)."""
    for probe, _, _, _, settings in loops:
        path, cut = breaks[probe]
        for setting in settings:
            pm, gm = margins(folder_of(setting), path, cut, probe, setting)
            print(f"pm_{probe}_{setting}_deg = {pm:.2f}")
            print(f"gm_{probe}_{setting}_db = {gm:.2f}")
            print(f"pm_deg = {pm:.2f}")
            print(f"gm_db = {gm:.2f}")
            for name in own_figures.get(probe, []):
                print(f"{name} = {pm:.2f}")


def main():
    folder = Path(run_folder())
    schematic = read_subckts(ROOT / "ip" / "schivo.spice")

    print("loops opened in a copy of the cells' netlist")
    text, breaks = open_cells(os.environ["SIGNOFF_NETLIST"], schematic)
    netlist = folder / "cells_open.spice"
    netlist.write_text(text)
    deck = write_deck(DECK, folder / "loops", netlist=netlist, control=control(breaks))
    seed(deck)
    ngspice(deck)

    for _, vp in read_rows(folder / "loops" / "vp.txt", "vp", 2):
        print(f"vp_v = {vp:.4f}")
    print_margins(lambda setting: folder / "loops", breaks, LOOPS, OWN_FIGURES)


if __name__ == "__main__":
    run(main, "loops.py")
