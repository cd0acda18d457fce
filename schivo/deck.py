# ---------------------------------------------------------------------
# deck.py  decks and ngspice runs of the command benches
# ---------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from schivo.netlist import expose_nets, read_subckts

ROOT = Path(__file__).resolve().parent.parent


def top_level(netlist):
    """The top level of ip/schivo.spice for a deck that includes netlist.

    An include of a file that defines a cell of netlist is dropped, since
    netlist replaces it. Any other (the coil) points at ip/.
    """
    cells = set(read_subckts(netlist))
    lines = []
    for line in (ROOT / "ip" / "schivo.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() != ".include":
            lines.append(line)
            continue
        target = (ROOT / "ip" / words[1].strip("'\"")).resolve()
        if not cells.intersection(read_subckts(target, follow=False)):
            lines.append(f".include {target}")
    return "\n".join(lines) + "\n"


def write_deck(source, folder, params=None, netlist=None, control=None, expose=None):
    """Copy a deck into folder with signoff's models and cells in place of its own.

    The deck's one include of the top level or of a cell of netlist (by
    default $SIGNOFF_NETLIST) becomes the corner's header, the cells and,
    for the whole chain, the top level. Any other include of ip/ (the
    coil) points at ip/. Each entry of params replaces the deck's one
    .param of that name. control, if given, is placed ahead of the deck's
    .end. expose, a tuple of cell, nets and name, adds a copy of that
    cell named name with those inner nets brought out as ports.
    """
    text = Path(source).read_text()
    include = re.compile(r"^\.include\s+\S*ip/(\w+)\.spice\s*$", re.MULTILINE | re.IGNORECASE)
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    cells = set(read_subckts(netlist))
    found = [name for name in include.findall(text) if name == "schivo" or name.lower() in cells]
    if len(found) != 1:
        raise ValueError(f"{source}: expected one include of the top level or a cell, found {len(found)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
    if found[0] == "schivo":
        (folder / "top.spice").write_text(top_level(netlist))
        lines.append(".include top.spice")
    if expose:
        cell, nets, name = expose
        (folder / f"{name}.spice").write_text(expose_nets(netlist, cell, nets, name))
        lines.append(f".include {name}.spice")
    text = include.sub(lambda match: "\n".join(lines) if match.group(1) == found[0]
                       else f".include {ROOT / 'ip' / match.group(1)}.spice", text)

    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise ValueError(f"{source}: no single .param {name} to set")
        text = pattern.sub(f".param {name} = {value:.6g}", text)

    if control is not None:
        end = re.compile(r"^\.end\s*$", re.MULTILINE | re.IGNORECASE)
        if len(end.findall(text)) != 1:
            raise ValueError(f"{source}: no single .end to place the control section before")
        text = end.sub(lambda match: control.rstrip("\n") + "\n\n.end", text)

    deck = folder / Path(source).name
    deck.write_text(text)
    return deck


def ngspice(deck):
    """Run one deck in its own folder; any simulator error ends the bench.

    Returns the log's text.
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        detail = bad[0].strip() if bad else f"exit {result.returncode}"
        raise ValueError(f"{deck}: ngspice failed ({detail}), see {log}")
    return text
