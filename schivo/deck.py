# ---------------------------------------------------------------------
# deck.py  decks and ngspice runs of the command benches
# ---------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from schivo.netlist import Subckt, expose_nets, flatten, read_subckts, write_subckt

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


def cut_cell(path, cell, ports, away, name):
    """A flat copy of a cell with every part joined to the nets away removed.

    A net belongs with away when it reaches one of them through anything
    but a capacitor without passing through ports. Every element with a
    node on such a net is dropped. The copy, named name, has the cell's
    ports that are in ports, then the rest of ports as inner nets
    brought out. A port that is not in what is left, or a cut that
    leaves no transistor or drops nothing, raises.
    """
    flat = flatten(read_subckts(path), cell)
    ports = [port.lower() for port in ports]
    stop = set(ports) | {"0"}

    def capacitor(element):
        return element.letter == "c" or "cap" in element.model.lower()

    reached = {net.lower() for net in away}
    grown = True
    while grown:
        grown = False
        for element in flat.elements:
            if capacitor(element) or not reached.intersection(element.nodes):
                continue
            for node in set(element.nodes) - reached - stop:
                reached.add(node)
                grown = True

    kept = [element for element in flat.elements if not reached.intersection(element.nodes)]
    if len(kept) == len(flat.elements):
        raise ValueError(f"{path}: nothing of {cell} is joined to {', '.join(away)}")
    if not any(element.letter == "x" and "fet" in element.model.lower() for element in kept):
        raise ValueError(f"{path}: no transistor of {cell} is left apart from {', '.join(away)}")
    present = {node for element in kept for node in element.nodes}
    for port in ports:
        if port not in present:
            raise ValueError(f"{path}: net {port} is not in what is left of {cell}")
    order = [port for port in flat.ports if port in ports]
    order += [port for port in ports if port not in order]
    return write_subckt(Subckt(name.lower(), order, kept),
                        f"{cell} without the parts on {', '.join(away)}")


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
