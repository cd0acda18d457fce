# ---------------------------------------------------------------------
# netlist.py  copies of subcircuits from a SPICE netlist
# ---------------------------------------------------------------------

def _nodes(line):
    """Lower-case words of a device line after its name, parameters left out."""
    return {word.lower() for word in line.split()[1:] if "=" not in word}


def _logical_lines(text):
    """Lines with SPICE continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(netlist, cell):
    """Ports and body lines of one subcircuit, as the netlist gives them."""
    if not isinstance(netlist, str) or not netlist.strip():
        raise ValueError("netlist is empty")
    lines = _logical_lines(netlist)
    start = None
    for k, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if start is not None:
                raise ValueError(f"subcircuit {cell} is defined more than once")
            start = k
    if start is None:
        raise ValueError(f"subcircuit {cell} is not in the netlist")

    header = lines[start].split()
    ports = [word for word in header[2:] if "=" not in word]
    body = []
    for line in lines[start + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            return ports, body
        if words[0].lower() == ".subckt":
            raise ValueError(f"subcircuit {cell} holds a nested .subckt")
        body.append(line)
    raise ValueError(f"subcircuit {cell} has no .ends")


def expose_nets(netlist, cell, nets, name):
    """A copy of a subcircuit, renamed, with inner nets added as ports.

    The copy keeps every device and net of the original, so a bench can
    drive or probe a net that the block does not bring out. Names compare
    without regard to case, as in SPICE.
    """
    ports, body = subckt(netlist, cell)
    known = {port.lower() for port in ports}
    for net in nets:
        if net.lower() in known:
            raise ValueError(f"{net} is already a port of {cell}")
        if not any(net.lower() in _nodes(line) for line in body):
            raise ValueError(f"net {net} is not in subcircuit {cell}")
    header = " ".join([".subckt", name] + ports + list(nets))
    return "\n".join([header] + body + [f".ends {name}"]) + "\n"
