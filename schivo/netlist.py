# ---------------------------------------------------------------------
# netlist.py  flat SPICE cells and loops opened at a gate
# ---------------------------------------------------------------------

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

# nodes of each element letter; X takes every positional word but its last
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

MOSFET = re.compile(r"__[np]fet", re.IGNORECASE)


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: list = field(default_factory=list)

    @property
    def letter(self):
        return self.name[0]

    def param(self, key, default=None):
        for word in self.params:
            name, _, value = word.partition("=")
            if value and name.lower() == key:
                return number(value)
        return default

    def line(self):
        words = [self.name, *self.nodes]
        if self.model:
            words.append(self.model)
        return " ".join(words + self.params)


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list
    params: list = field(default_factory=list)


def number(text):
    """A SPICE number with an optional scale suffix (1.5u, 2meg, 10f)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value, suffix = match.groups()
    for key in ("meg", *SUFFIXES):
        if suffix.startswith(key):
            return float(value) * SUFFIXES[key]
    return float(value)


# =========================== reading =================================

def _logical_lines(text, source):
    lines = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = re.sub(r"\s[$;].*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{source}:{number_}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line.strip()))
    return lines


def _element(words, where):
    name = words[0].lower()
    letter = name[0]
    if letter == "x":
        positional = []
        for word in words[1:]:
            if "=" in word or word.lower() == "params:":
                break
            positional.append(word)
        if len(positional) < 2:
            raise ValueError(f"{where}: {words[0]} has no nodes or no subcircuit")
        rest = words[1 + len(positional):]
        return Element(name, [n.lower() for n in positional[:-1]], positional[-1].lower(), rest)
    if letter not in NODE_COUNT:
        raise ValueError(f"{where}: element {words[0]} of a kind this reader does not handle")
    count = NODE_COUNT[letter]
    if len(words) < count + 1:
        raise ValueError(f"{where}: {words[0]} has fewer than {count} nodes")
    return Element(name, [n.lower() for n in words[1:count + 1]], "", words[count + 1:])


def read_subckts(path, follow=True):
    """Every .subckt of a file and, with follow, of the files it includes.

    Keys are lower-case names.
    """
    path = Path(path)
    subckts = {}
    current = None
    for number_, line in _logical_lines(path.read_text(), path):
        where = f"{path}:{number_}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            if not follow:
                continue
            target = (path.parent / words[1].strip("'\"")).resolve()
            for name, subckt in read_subckts(target).items():
                if name in subckts:
                    raise ValueError(f"{where}: subcircuit {name} is defined twice")
                subckts[name] = subckt
        elif keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{where}: .subckt inside .subckt {current.name}")
            ports = [word.lower() for word in words[2:]]
            params = [word for word in ports if "=" in word or word == "params:"]
            ports = ports[:len(ports) - len(params)]
            current = Subckt(words[1].lower(), ports, [], params)
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"{where}: .ends with no .subckt")
            if current.name in subckts:
                raise ValueError(f"{where}: subcircuit {current.name} is defined twice")
            subckts[current.name] = current
            current = None
        elif current is not None:
            if keyword.startswith("."):
                raise ValueError(f"{where}: {words[0]} inside a subcircuit is not handled")
            current.elements.append(_element(words, where))
    if current is not None:
        raise ValueError(f"{path}: .subckt {current.name} has no .ends")
    return subckts


# =========================== flattening ==============================

def flatten(subckts, name):
    """The cell as one flat subcircuit of kit devices and passives.

    Inner nets are named as an extraction names them, x1_n for x1/n, so a
    net is found by the same name whether the cell is a schematic or
    extracted. Subcircuits that are not in subckts (the kit's) are kept.
    """
    name = name.lower()
    if name not in subckts:
        raise ValueError(f"no subcircuit {name}")
    top = subckts[name]
    elements = []
    _expand(subckts, top, {port: port for port in top.ports}, [], elements, [name])
    return Subckt(top.name, list(top.ports), elements)


def _expand(subckts, subckt, mapping, path, out, stack):
    def net(node):
        if node == "0":
            return node
        if node in mapping:
            return mapping[node]
        return "_".join(path + [node])

    for element in subckt.elements:
        nodes = [net(node) for node in element.nodes]
        child = subckts.get(element.model) if element.letter == "x" else None
        if child is None:
            name = element.name if not path else f"{element.letter}_{'_'.join(path)}_{element.name}"
            out.append(replace(element, name=name, nodes=nodes))
            continue
        if child.name in stack:
            raise ValueError(f"subcircuit {child.name} instantiates itself")
        if element.params or child.params:
            raise ValueError(f"{element.name}: parameters of {child.name} are not handled")
        if len(nodes) != len(child.ports):
            raise ValueError(f"{element.name} gives {len(nodes)} nodes to {child.name}, "
                             f"which has {len(child.ports)} ports")
        _expand(subckts, child, dict(zip(child.ports, nodes)), path + [element.name],
                out, stack + [child.name])


def nets(subckt):
    return {node for element in subckt.elements for node in element.nodes} | set(subckt.ports)


# =========================== opening =================================

@dataclass
class Break:
    net: str
    probe_node: str
    gates: list
    width_um: float


def gates_at(subckt, net, channel):
    """MOSFETs whose gate is on net and whose drain or source is on channel."""
    net, channel = net.lower(), channel.lower()
    return [element for element in subckt.elements
            if element.letter == "x" and MOSFET.search(element.model)
            and element.nodes[1] == net and channel in (element.nodes[0], element.nodes[2])]


def gate_width_um(gates):
    total = 0.0
    for element in gates:
        width = element.param("w")
        if width is None:
            raise ValueError(f"{element.name} has no width")
        total += width * element.param("m", 1.0)
    return total


def open_loop(subckt, probe, net, channel):
    """Break a loop at the gates on net whose channel touches channel.

    Those gates move to a new node, and the Tian probe of a 0 V source in
    series and a 0 A source into the driven side is placed between the
    two: v<probe> from net to the new node and i<probe> from ground into
    net, both with AC magnitude 0. Returns the opened subcircuit and the
    break. A net or gate that is not there raises, so no loop is skipped.
    """
    net, channel = net.lower(), channel.lower()
    present = nets(subckt)
    for name in (net, channel):
        if name not in present:
            raise ValueError(f"loop {probe}: net {name} is not in {subckt.name}")
    probe_node = f"{net}_{probe}"
    if probe_node in present:
        raise ValueError(f"loop {probe}: node {probe_node} is already in {subckt.name}")
    gates = gates_at(subckt, net, channel)
    if not gates:
        raise ValueError(f"loop {probe}: no gate on {net} has its channel on {channel} "
                         f"in {subckt.name}")

    moved = {id(element) for element in gates}
    elements = []
    for element in subckt.elements:
        if id(element) in moved:
            nodes = list(element.nodes)
            nodes[1] = probe_node
            element = replace(element, nodes=nodes)
        elements.append(element)
    elements.append(Element(f"vpr_{probe}", [net, probe_node], "", ["dc", "0", "ac", "0"]))
    elements.append(Element(f"ipr_{probe}", ["0", net], "", ["dc", "0", "ac", "0"]))
    opened = Subckt(subckt.name, list(subckt.ports), elements)
    return opened, Break(net, probe_node, gates, gate_width_um(gates))


def write_subckt(subckt, title):
    lines = [f"* {title}", f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    lines += [element.line() for element in subckt.elements]
    lines.append(f".ends {subckt.name}")
    return "\n".join(lines) + "\n"


def same_devices(first, second):
    """True when two flat cells hold the same elements on the same nets."""
    def key(subckt):
        return sorted((element.letter, element.model, tuple(element.nodes),
                       tuple(word.lower() for word in element.params))
                      for element in subckt.elements)
    return key(first) == key(second)


def expose_nets(path, cell, inner, name):
    """A copy of a cell, renamed, with inner nets added as its last ports.

    The copy keeps every element of the original, so a bench can drive or
    probe a net that the block does not bring out. A net that is missing
    or already a port raises.
    """
    subckts = read_subckts(path)
    if cell.lower() not in subckts:
        raise ValueError(f"{path}: no subcircuit {cell}")
    original = subckts[cell.lower()]
    present = nets(original)
    added = [net.lower() for net in inner]
    for net in added:
        if net in original.ports:
            raise ValueError(f"{net} is already a port of {cell}")
        if net not in present:
            raise ValueError(f"net {net} is not in subcircuit {cell}")
    copy = Subckt(name.lower(), original.ports + added, original.elements)
    return write_subckt(copy, f"{cell} with {', '.join(added)} brought out")


def replace_subckt(text, name, block):
    """text with its one .subckt name ... .ends replaced by block."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?",
                         re.MULTILINE | re.DOTALL | re.IGNORECASE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one .subckt {name}, found {len(found)}")
    return pattern.sub(lambda match: block, text)


# =========================== DC paths ================================

def _conducting(element):
    """Nodes between which an element carries DC current, or None."""
    model = element.model.lower()
    if element.letter == "r" or (element.letter == "x" and "res_" in model):
        return element.nodes[:2]
    if element.letter == "x" and MOSFET.search(model):
        return [element.nodes[0], element.nodes[2]]
    return None


def dc_part(subckt, roots, stops, name):
    """The part of a flat cell that carries DC current to or from roots.

    Resistor bodies and MOSFET channels are followed from roots, never
    through a net of stops, and the channels that drive the gates of
    every MOSFET kept are followed the same way. Capacitors and gates
    carry no DC current and are not followed. The copy, named name, has
    roots and stops as its ports, in that order. A root that nothing
    conducts from raises.
    """
    roots = [net.lower() for net in roots]
    stops = {net.lower() for net in stops}
    kept, taken, reached, frontier = [], set(), set(), list(roots)
    while frontier:
        net = frontier.pop()
        if net in reached or net in stops or net == "0":
            continue
        reached.add(net)
        for element in subckt.elements:
            nodes = _conducting(element)
            if nodes is None or net not in nodes or id(element) in taken:
                continue
            kept.append(element)
            taken.add(id(element))
            frontier += [node for node in nodes if node != net]
            if element.letter == "x" and MOSFET.search(element.model):
                frontier.append(element.nodes[1])
    for root in roots:
        if not any(root in (_conducting(element) or []) for element in kept):
            raise ValueError(f"{subckt.name}: nothing carries DC current from {root}")
    return Subckt(name.lower(), roots + sorted(stops), kept)
