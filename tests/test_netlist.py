# ---------------------------------------------------------------------
# test_netlist.py  flat cells and loops opened at a gate
# ---------------------------------------------------------------------

from pathlib import Path

import pytest

from schivo.deck import top_level
from schivo.netlist import (expose_nets, flatten, nets, number, open_loop, read_subckts,
                            replace_subckt, same_devices, write_subckt)

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def schematic():
    return flatten(read_subckts(CASES / "loop_cells.spice"), "cell")


@pytest.fixture
def extracted():
    return flatten(read_subckts(CASES / "loop_cells_extracted.spice"), "cell")


def test_numbers_with_suffixes():
    assert number("2.5u") == pytest.approx(2.5e-6)
    assert number("3meg") == pytest.approx(3e6)
    assert number("1.2e-15") == pytest.approx(1.2e-15)
    assert number("40f") == pytest.approx(40e-15)
    with pytest.raises(ValueError):
        number("w")


# ---------------------------------------------------------------------
# Flattening
# ---------------------------------------------------------------------

def test_flat_names_follow_the_extraction(schematic, extracted):
    assert nets(schematic) == nets(extracted)
    assert {"xa_n0", "xa_tail", "gate", "pd"} <= nets(schematic)
    names = {element.name for element in schematic.elements}
    assert "x_xa_xmp1" in names and "c_xa_cw_n0" in names


def test_schematic_and_extraction_are_told_apart(schematic, extracted):
    again = flatten(read_subckts(CASES / "loop_cells.spice"), "cell")
    assert same_devices(schematic, again)
    assert not same_devices(schematic, extracted)


def test_parameters_are_refused():
    with pytest.raises(ValueError, match="parameters"):
        flatten(read_subckts(CASES / "loop_cells.spice"), "user")
    with pytest.raises(ValueError):
        flatten(read_subckts(CASES / "loop_cells.spice"), "nocell")


# ---------------------------------------------------------------------
# Opening
# ---------------------------------------------------------------------

def test_open_moves_the_follower_gates_only(schematic, extracted):
    for cell, count in ((schematic, 2), (extracted, 4)):
        opened, cut = open_loop(cell, "fol", "gate", "out")
        assert len(cut.gates) == count
        assert cut.width_um == pytest.approx(20.0)
        assert cut.probe_node == "gate_fol"
        moved = [e for e in opened.elements if e.name[0] == "x" and e.nodes[1] == "gate_fol"]
        assert len(moved) == count
        # the amplifier's drains and the power-down clamp stay on the net
        assert sum("gate" in e.nodes for e in opened.elements if e.name.startswith("x")) == 3
        probes = {e.name: e.nodes for e in opened.elements if e.name[0] in "vi"}
        assert probes == {"vpr_fol": ["gate", "gate_fol"], "ipr_fol": ["0", "gate"]}


def test_open_fails_where_the_break_is_missing(schematic):
    with pytest.raises(ValueError, match="not in"):
        open_loop(schematic, "fol", "gatex", "out")
    with pytest.raises(ValueError, match="no gate"):
        open_loop(schematic, "fol", "gate", "in")
    opened, _ = open_loop(schematic, "fol", "gate", "out")
    with pytest.raises(ValueError, match="already"):
        open_loop(opened, "fol", "gate", "out")


def test_opened_cell_replaces_its_own_definition(schematic):
    opened, _ = open_loop(schematic, "fol", "gate", "out")
    text = (CASES / "loop_cells.spice").read_text()
    swapped = replace_subckt(text, "cell", write_subckt(opened, "cell, loops opened"))
    assert "vpr_fol gate gate_fol dc 0 ac 0" in swapped
    assert ".subckt amp" in swapped and "XA  VDD VSS IN OUT GATE amp" not in swapped
    with pytest.raises(ValueError):
        replace_subckt(text, "nocell", "")


def test_top_level_keeps_the_coil(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".subckt {name} A\n.ends {name}\n"
                             for name in ("ref", "bias_core", "rf_stage")))
    includes = [line for line in top_level(cells).splitlines() if line.startswith(".include")]
    assert len(includes) == 1 and includes[0].endswith("ip/coil.spice")


# ---------------------------------------------------------------------
# Inner nets brought out
# ---------------------------------------------------------------------

STAGE = CASES / "netlist_stage.spice"


def test_expose_adds_the_net_after_the_ports():
    copy = expose_nets(STAGE, "stage", ["VCAS"], "stage_probe")
    lines = [line for line in copy.splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt stage_probe vdd vss in out bias vcas"
    assert lines[-1] == ".ends stage_probe"
    assert len(lines) == 6
    assert "w=0.35 l=9" in lines[2]


def test_expose_finds_a_net_in_any_case():
    copy = expose_nets(STAGE, "STAGE", ["MID"], "stage_mid")
    assert [line for line in copy.splitlines() if line.startswith(".subckt")][0].endswith(" mid")


@pytest.mark.parametrize("cell, inner, reason", [
    ("stage", ["nowhere"], "not in subcircuit"),
    ("stage", ["BIAS"], "already a port"),
    ("missing", ["VCAS"], "no subcircuit"),
    ("stage", ["w"], "not in subcircuit"),
])
def test_expose_rejects_what_it_cannot_copy(cell, inner, reason):
    with pytest.raises(ValueError, match=reason):
        expose_nets(STAGE, cell, inner, "copy")
