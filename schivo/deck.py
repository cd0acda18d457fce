# ---------------------------------------------------------------------
# deck.py  decks and ngspice runs of the command benches
# ---------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from schivo.netlist import Subckt, expose_nets, flatten, read_subckts, write_subckt

ROOT = Path(__file__).resolve().parent.parent


# the top levels under ip/: the analog mode, and the digital mode around it
TOPS = ("schivo", "schivo_tx")


def top_level(netlist, name="schivo"):
    """The top level ip/NAME.spice for a deck that includes netlist.

    An include of a file that defines a cell of netlist is dropped, since
    netlist replaces it. An include of another top level is replaced by
    that level's own text, made the same way. Any other (the coil)
    points at ip/.
    """
    cells = set(read_subckts(netlist))
    lines = []
    for line in (ROOT / "ip" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() != ".include":
            lines.append(line)
            continue
        target = (ROOT / "ip" / words[1].strip("'\"")).resolve()
        if target.stem in TOPS:
            lines.append(top_level(netlist, target.stem).rstrip("\n"))
        elif not cells.intersection(read_subckts(target, follow=False)):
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
    found = [name for name in include.findall(text) if name in TOPS or name.lower() in cells]
    if len(found) != 1:
        raise ValueError(f"{source}: expected one include of the top level or a cell, found {len(found)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
    if found[0] in TOPS:
        (folder / "top.spice").write_text(top_level(netlist, found[0]))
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


# The start-up file that signoff gives its deck benches. Its HSPICE mode
# reads the kit's models and the extracted driver in about 3 s, where
# ngspice's own mode takes about 19 s with the DAC in place.
START_UP = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            "set ngbehavior=hsa")


def write_start_up(folder):
    """Write START_UP as the .spiceinit of a run folder, which ngspice reads there."""
    path = Path(folder) / ".spiceinit"
    path.write_text("* generated by schivo/deck.py write_start_up()\n" + "\n".join(START_UP) + "\n")
    return path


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


# =========================== seeded operating points =================

# A .nodeset holds each net at its value through the first iterations and
# then lets go, so Newton starts inside the loops' narrow basin and the
# direct solve converges (design notes, section 13.1). Newton stops at
# the first iteration within reltol, which at the default of 1e-3 left
# the RF gain up to 0.09 dB from the solution that gmin stepping reaches;
# at 1e-5 it is within 0.001 dB.
SEEDED_OPTIONS = ".option noopiter=0 reltol=1e-5"

# every seeded bench starts from mid-range VCTRL in the high range
SEED_POINT = ("alter vctrl dc = 0.6",)

CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n?", re.MULTILINE | re.DOTALL | re.IGNORECASE)
SOURCES = "vieh"


def _source_nets(text, folder=None):
    """Nets that a source at the deck's top level touches.

    With folder, a top-level include of a file in that folder (a relative
    path) counts as top level too.
    """
    nets, depth = set(), 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and head == ".include" and folder is not None and len(words) > 1:
            target = Path(words[1].strip("'\""))
            if not target.is_absolute() and (Path(folder) / target).is_file():
                nets |= _source_nets((Path(folder) / target).read_text(), folder)
        elif depth == 0 and head[0] in SOURCES and len(words) >= 3:
            nets.update(word.lower() for word in words[1:3])
    return nets


def read_print(path):
    """The values of a `print all` of one operating point, {name: value}."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"{path}: unread line {line.strip()!r}")
        values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def seed(deck, setup=SEED_POINT):
    """Give a written deck a .nodeset of its nets from one operating point.

    The seed is the deck with its control section replaced by setup (the
    control lines that set the seed point) and one op, which is solved
    without any nodeset, by gmin stepping as every operating point was
    before. Every net of that solution goes into nodeset.inc, except the
    inner nodes of devices and the nets that a source of the top level
    touches: the source sets those, and KLU cannot place a nodeset on a
    net without a diagonal element. The deck then includes it, with the
    direct solve allowed again and reltol tightened (SEEDED_OPTIONS).
    Returns the number of nets set.
    """
    deck = Path(deck)
    text = deck.read_text()
    if len(CONTROL.findall(text)) != 1:
        raise ValueError(f"{deck}: no single control section to seed from")
    seed_deck = deck.with_name("seed_" + deck.name)
    control = ".control\n" + "\n".join(setup) + "\nop\nprint all > seed_op.txt\n.endc\n"
    seed_deck.write_text(CONTROL.sub(lambda match: control, text))
    (deck.parent / "seed_op.txt").unlink(missing_ok=True)
    ngspice(seed_deck)
    values = read_print(deck.parent / "seed_op.txt")
    skip = _source_nets(text, deck.parent) | {"0", "gnd"}
    nets = {name: value for name, value in values.items() if "#" not in name and name not in skip}
    if not nets:
        raise ValueError(f"{seed_deck}: the seed holds no net to set")
    (deck.parent / "nodeset.inc").write_text(
        f"* generated by schivo/deck.py seed() from {seed_deck.name}\n"
        + "".join(f".nodeset v({name})={value:.9g}\n" for name, value in sorted(nets.items())))
    deck.write_text(CONTROL.sub(lambda match: f".include nodeset.inc\n{SEEDED_OPTIONS}\n\n"
                                + match.group(0), text))
    return len(nets)


FIGURE = re.compile(r"^[a-z_][a-z0-9_]* = [-+0-9.eE]+$", re.MULTILINE)


def run_seeded(source, folder, setup=SEED_POINT):
    """Write a bench deck into folder, seed it (seed) and run it.

    Returns the figures (lines "name = number") that the deck printed,
    which the command passes on as a deck bench's log would.
    """
    deck = write_deck(source, folder)
    seed(deck, setup)
    return FIGURE.findall(ngspice(deck))
