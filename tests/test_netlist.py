# ---------------------------------------------------------------------
# test_netlist.py  subcircuit copies with inner nets as ports
# ---------------------------------------------------------------------

from pathlib import Path

import pytest

from schivo.netlist import expose_nets, subckt

CASE = (Path(__file__).parent / "cases" / "netlist_stage.spice").read_text()


def test_subckt_joins_continuations():
    ports, body = subckt(CASE, "stage")
    assert ports == ["VDD", "VSS", "IN", "OUT", "BIAS"]
    assert len(body) == 4
    assert body[1].endswith("w=0.35 l=9")


def test_expose_adds_the_net_after_the_ports():
    copy = expose_nets(CASE, "stage", ["VCAS"], "stage_probe")
    lines = copy.splitlines()
    assert lines[0] == ".subckt stage_probe VDD VSS IN OUT BIAS VCAS"
    assert lines[-1] == ".ends stage_probe"
    assert sum(line.startswith("X") for line in lines) == 4


def test_expose_finds_a_net_in_any_case():
    copy = expose_nets(CASE, "STAGE", ["mid"], "stage_mid")
    assert copy.splitlines()[0].endswith(" mid")


@pytest.mark.parametrize("cell, nets, reason", [
    ("stage", ["nowhere"], "not in subcircuit"),
    ("stage", ["BIAS"], "already a port"),
    ("missing", ["VCAS"], "not in the netlist"),
    ("stage", ["w"], "not in subcircuit"),
])
def test_expose_rejects_what_it_cannot_copy(cell, nets, reason):
    with pytest.raises(ValueError, match=reason):
        expose_nets(CASE, cell, nets, "copy")


@pytest.mark.parametrize("text", ["", "   \n", CASE.replace(".ends stage", ""),
                                  "+ continued\n.subckt stage A\n.ends stage\n"])
def test_garbled_netlists_raise(text):
    with pytest.raises(ValueError):
        subckt(text, "stage")
